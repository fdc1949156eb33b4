gm_noise: gm-stage input-referred noise at 42 kHz, from .noise
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLI ib_int ib_int vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* source noiseless: the thermopile's own noise is not counted
Vin inp vcmi dc 0 ac 1
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
* ideal virtual ground, the CMFB setting its common mode
Vop outp vx 0
Von outn vx 0
Cx vx 0 48p
* CH1 static in state 0
Vch chs 0 dc 0
Rch chs ch1 1k
* differential output current as a voltage for .noise
Bout o 0 V = 1e4 * (i(Von) - i(Vop))
.control
* three points, the middle one at 42 kHz (meas does not read noise plots)
noise v(o) Vin lin 3 41e3 43e3
setplot noise1
let vn_nv = inoise_spectrum[1] * 1e9
let f_khz = frequency[1] / 1e3
echo "vn_nv = $&vn_nv"
echo "f_noise_khz = $&f_khz"
.endc
.end

gm_noise_curve: gm-stage input-referred noise against frequency, from .noise
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLI ib_int ib_int vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* source noiseless, as in gm_noise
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
* Sweep 100 Hz to 10 MHz
noise v(o) Vin dec 10 100 10meg
setplot noise1
let vn = inoise_spectrum * 1e9
wrdata gm_noise_curve.dat vn

* Print the density at 42 kHz
let k = 0
while frequency[k] lt 42e3
  let k = k + 1
end
let x = (log(42e3) - log(frequency[k-1])) / (log(frequency[k]) - log(frequency[k-1]))
let vn_42k_nv = vn[k-1] + x * (vn[k] - vn[k-1])
echo "vn_42k_nv = $&vn_42k_nv"
.endc
.end

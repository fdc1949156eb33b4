gm_offset: gm-stage input offset and its unchopped residual
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
* the integrator's bias input (a diode on ib_int) loads the bias cell as in use
XMLI ib_int ib_int vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* thermopile input shorted through its 20 kOhm
Vin vs vcmi dc 0
Rtp vs inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
* ideal virtual ground, the CMFB setting its common mode
Vop outp vx 0
Von outn vx 0
Cx vx 0 48p
* CH1 static, state 0 then state 1
Vch chs 0 dc 0
Rch chs ch1 1k
.options method=gear reltol=1e-4
.control
* Measure both CH1 states
* output current into outn minus into outp, and gm from a 1 mV step
op
let di00 = i(Von) - i(Vop)
alter Vin dc = 1e-3
op
let g0 = ((i(Von) - i(Vop)) - op1.di00) / 1e-3
alter Vin dc = 0
alter Vch dc = $&vddv
op
let di10 = i(Von) - i(Vop)
alter Vin dc = 1e-3
op
let g1 = ((i(Von) - i(Vop)) - op3.di10) / 1e-3
* input-referred offset: the input that cancels state 0's output current
let vos0 = -op1.di00 / op2.g0
let vos_mv = vos0 * 1e3
* unchopped residual: the output current that keeps its sign in both states
* (half the sum), referred to the input through state 0's transconductance
let vres_uv = -(op1.di00 + op3.di10) / 2 / op2.g0 * 1e6
let g1_us = g1 * 1e6
let gm_us = op2.g0 * 1e6
echo "vos_mv = $&vos_mv"
echo "vres_uv = $&vres_uv"
echo "gm_us = $&gm_us"
echo "gm1_us = $&g1_us"
.endc
.end

gm_offset: gm-stage input offset and its unchopped residual
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile input shorted through its 20 kOhm
Vin vs vcmi dc 0
Rtp vs inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm

* ammeters into the integrator's virtual grounds
Vmp outp vgp 0
Vmn outn vgn 0
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f

* static controls behind 1 kOhm, CH1 in state 0 first
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* DC point of the integrator: a differential servo into the virtual grounds
* 10 uS a side keeps the outputs within 0.1 V of each other for 2 uA of gm-stage output
* current (a 3-sigma offset plus the 1 mV step); at 100 uS the first operating point
* at ss_cold converged only through the transient fallback.
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-5
Gn vgn 0 df 0 1e-5
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
.options method=gear reltol=1e-4

.control
* Measure both CH1 states
* output current into outn minus into outp at zero input and at a 1 mV step; a dc
* sweep steps from the solution before, where each op starts afresh
dc Vin 0 1e-3 1e-3
let di00 = i(Vmn)[0] - i(Vmp)[0]
let g0 = ((i(Vmn)[1] - i(Vmp)[1]) - di00) / 1e-3
let vdiff00 = v(vop)[0] - v(von)[0]
alter Vch dc = $&vddv
dc Vin 0 1e-3 1e-3
let di10 = i(Vmn)[0] - i(Vmp)[0]
let g1 = ((i(Vmn)[1] - i(Vmp)[1]) - di10) / 1e-3
let vdiff10 = v(vop)[0] - v(von)[0]

* Refer to the input
* offset: the input that cancels state 0's output current
let vos_mv = -dc1.di00 / dc1.g0 * 1e3
* unchopped residual: the output current that keeps its sign in both states
* (half the sum), referred to the input through state 0's transconductance
let vres_uv = -(dc1.di00 + di10) / 2 / dc1.g0 * 1e6
let gm_us = dc1.g0 * 1e6
let g1_us = g1 * 1e6
let vout_mv = 1e3 * abs(dc1.vdiff00)
if abs(vdiff10) gt abs(dc1.vdiff00)
  let vout_mv = 1e3 * abs(vdiff10)
end
echo "vos_mv = $&vos_mv"
echo "vres_uv = $&vres_uv"
echo "gm_us = $&gm_us"
echo "gm1_us = $&g1_us"
echo "vout_diff_mv = $&vout_mv"
.endc
.end

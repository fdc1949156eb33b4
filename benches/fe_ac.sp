fe_ac: front-end phase at 42 kHz with the 20 kOhm thermopile
* Bias cell, gm-stage and integrator (C_int, loaded by CH2 and the comparator) as in
* pdsm_top; CH1 static in state 0. The EMF (ac 1) drives inp through the thermopile's
* 20 kOhm; inn is vcmi. The output current is read between the gm-stage and the
* integrator's virtual ground (0 V ammeters), as inn-side minus inp-side current: the
* sign that a positive EMF gives in state 0. phase_deg is its phase against the EMF at
* 42 kHz: a small lag, negative.
* The integrator needs a DC operating point: a bench feedback, purely differential and
* only at DC (a 1e9 s low-pass), returns current into the virtual grounds in proportion
* to vop - von; it is open at 42 kHz.
.param vdd=1.2
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
Vemf e vcmi dc 0 ac 1
Rtp e inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
Vmp outp vgp 0
Vmn outn vgn 0
XCW1 vgp 0 cparasitic c=15f
XCW2 vgn 0 cparasitic c=15f
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k
* DC operating point of the integrator (bench): a feedback, purely differential and
* only at DC (a 1e9 s low-pass), returns current into the virtual grounds in
* proportion to vop - von (1e-7 S: 0.1 V for 10 nA of gm-stage output offset or leakage); it is
* open at every frequency that the figures use.
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-7
Gn vgn 0 df 0 1e-7
* operating-point hints (initial guesses only) for the bias cell and the loops
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
.control
ac lin 3 41e3 43e3
let idiff = i(Vmn) - i(Vmp)
let ph = 180 / pi * cph(idiff / v(e))
meas ac phase_deg find ph at=42e3
let g = abs(idiff / v(e)) * 1e6
meas ac gm_eff_us find g at=42e3
.endc
.end

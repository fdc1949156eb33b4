fe_ac: front-end phase at 42 kHz with the 20 kOhm thermopile
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile: EMF across the source's two terminals, 20 kOhm in series
Vemf e vcmi dc 0 ac 1
Rtp e inp 20k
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

* static controls behind 1 kOhm, CH1 in state 0
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* DC point of the integrator: a differential feedback low-passed at 1e9 s, open at 42 kHz
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-7
Gn vgn 0 df 0 1e-7
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

.control
ac lin 3 41e3 43e3

* output current (inn side minus inp side) against the EMF
let emf = v(e) - v(vcmi)
let vin = v(inp) - v(vcmi)
let idiff = i(Vmn) - i(Vmp)
let ph = 180 / pi * cph(idiff / emf)
meas ac phase_deg find ph at=42e3

* its two parts: the input pole and the gm-stage itself
let ph_in = 180 / pi * cph(vin / emf)
meas ac phase_in_deg find ph_in at=42e3
let ph_gm = 180 / pi * cph(idiff / vin)
meas ac phase_gm_deg find ph_gm at=42e3

* differential input capacitance and transconductance
let cin = imag((emf - vin) / 20e3 / vin) / (2 * pi * frequency) * 1e12
meas ac c_in_pf find cin at=42e3
let g = abs(idiff / vin) * 1e6
meas ac gm_us find g at=42e3
.endc
.end

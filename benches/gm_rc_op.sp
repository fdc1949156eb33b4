gm_rc_op: supply drop across the core's rc extraction
* make rc writes the corner's models, .temp and vdd into build/rc/corner.inc
.include ../build/rc/corner.inc
.include ../spice/pdsm_bias.spice
.include ../build/rc/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile input shorted through its 20 kOhm, outputs into the integrator held in reset
Vin vs vcmi dc 0
Rtp vs inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
Xint vdd 0 outp outn vop von rst ib_int pdsm_integ
Vch ch1 0 dc 0
Vrst rst 0 dc {vdd}
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4

.control
* Write every node's voltage in CH1 state 0
op
print all > op.txt
.endc
.end

* pdsm_top: analog front end

* Loop sign: with ch1 = 1 a positive EMF draws current out of vgn, so vop - von follows
* -EMF*sgn(ch1), and with ch2 = 0 the comparator decides q = 1 (phi1) when the integral
* is negative.
.subckt pdsm_top vdd vss inp inn vcmi ch1 int_rst ch2 cmp_clk q
Xbias vdd vss ib_gm ib_int vcmi pdsm_bias
Xgm vdd vss inp inn vgp vgn ch1 ib_gm pdsm_gm
Xint vdd vss vgp vgn vop von int_rst ib_int pdsm_integ
Xch2 vdd vss vop von cp cn ch2 pdsm_ch2
Xcmp vdd vss cp cn cmp_clk q pdsm_comp

* Wire loads
* from the drawn blocks' floorplan at ~0.1 fF/um: the integrator (361 x 488 um, its pins
* at the bottom) above the gm-stage core (235 x 326 um, outputs at mid-height), CH2 and
* the comparator beside the core under the integrator's outputs, the bias cell on the
* core's other side. Virtual grounds 200 um, integrator outputs 200 um, ib_gm 200 um,
* ib_int 430 um, vcmi 250 um.
XCW1 vgp vss cparasitic c=20f
XCW2 vgn vss cparasitic c=20f
XCW3 vop vss cparasitic c=20f
XCW4 von vss cparasitic c=20f
XCW5 ib_gm vss cparasitic c=20f
XCW6 ib_int vss cparasitic c=43f
XCW7 vcmi vss cparasitic c=25f
.ends pdsm_top

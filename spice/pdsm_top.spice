* pdsm_top: the analog front end, wiring the five leaf blocks (a level above them;
* benches include it, it is never a [library] cell).
*
*   thermopile inp/inn -> pdsm_gm (CH1 inside) -> outp/outn = vgp/vgn (integrator's
*   virtual ground) -> pdsm_integ -> vop/von -> pdsm_ch2 -> cp/cn -> pdsm_comp -> q
*   pdsm_bias feeds ib_gm, ib_int and vcmi (the thermopile's common mode).
*
* Loop sign: with ch1 = 1 a positive EMF (inp - inn) draws current out of vgn, so
* vop - von follows -EMF*sgn(ch1); with ch2 = 0 the comparator sees cp = vop and
* decides q = 1 (phi1, positive demodulated signal) when the integral is negative.
* Digital controls (ch1, int_rst, ch2, cmp_clk) drive only the blocks' own inverters.
*
* Wire loads between blocks, from a floorplan of about 400 x 300 um: the virtual
* ground runs (gm-stage to integrator) 150 um, the integrator outputs to CH2 and
* the comparator 100 um, the bias lines 200 um (about 0.1 fF/um on Metal2-3).
.subckt pdsm_top vdd vss inp inn vcmi ch1 int_rst ch2 cmp_clk q
Xbias vdd vss ib_gm ib_int vcmi pdsm_bias
Xgm vdd vss inp inn vgp vgn ch1 ib_gm pdsm_gm
Xint vdd vss vgp vgn vop von int_rst ib_int pdsm_integ
Xch2 vdd vss vop von cp cn ch2 pdsm_ch2
Xcmp vdd vss cp cn cmp_clk q pdsm_comp
XCW1 vgp vss cparasitic c=15f
XCW2 vgn vss cparasitic c=15f
XCW3 vop vss cparasitic c=10f
XCW4 von vss cparasitic c=10f
XCW5 ib_gm vss cparasitic c=20f
XCW6 ib_int vss cparasitic c=20f
XCW7 vcmi vss cparasitic c=20f
.ends pdsm_top

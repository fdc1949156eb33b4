* pdsm_bias: constant-gm bias cell

.subckt pdsm_bias vdd vss ib_gm ib_int vcmi

* PMOS mirror
* 2.5 uA at gm/ID ~10; L = 4 um for gds/ID ~0.1/V, because M3's drain (ng) is the only
* core drain that moves with vdd; Vsg 0.52 V (tt) to 0.58 V (ss_cold) leaves pg >= 0.5 V at 1.08 V
XM3 ng pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM4 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* third copy, for the cascode bias
XM5 ncas pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* NMOS core, beta multiplier with K = 8
* weak inversion, 0.13 uA/um (gm/ID ~22); L = 4 um cuts the DIBL part of the output
* mirror's error (M1 at Vds = Vgs, the outputs at 2*VR): ratio 3.56..4.29 over the
* corners, 3.41..4.26 at L = 2 um
* unit diode, 2 fingers of 10 um
XM1 ng ng vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6p ad=6p ps=41u pd=41u
* K = 8 device, 16 fingers
XM2 nd2 ng ns vss sg13_lv_nmos w=160u l=4u ng=16 as=48p ad=48p ps=321u pd=321u
* M2 cascode: 4x Mcb's width (a quarter of its current density), so its Vgs is n*U_T*ln4
* lower and M2 keeps Vds ~1.5*VR (~4 U_T) at every corner, whatever vdd
XM2c pg ncas nd2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u
* R, 3400 squares of rsil (~24 kOhm): its TC1 of +3100 ppm/K cancels most of U_T's, so the
* outputs give 12.1 uA at tt and stay within 9.0 to 17.5 uA over the corners and crossings
* (rppd gave 6 / 10 / 18 uA over the corners and moved the front-end phase by 70 mdeg);
* 20% over 10 uA at tt for the noise row
XR1 ns vss vss rsil w=0.5u l=1700u

* Cascode bias
* ncas = Vgs(Mcb) + I*2R: the output sinks sit at Vds ~2*VR (0.11 V cold, 0.18 V hot, PTAT
* like the 4 U_T that weak inversion needs), leaving about 0.3 V of output compliance
XMcb ncas ncas nrc vss sg13_lv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XRc1 nrc nrc2 vss rsil w=0.5u l=1700u
XRc2 nrc2 vss vss rsil w=0.5u l=1700u

* Outputs
* 4x the unit M1 (2.5 uA to 10 uA), cascoded at Mcb's current density (4x Mcb) so that
* Vds(Mo) = I*Rc; within 1% of the flat current from 0.3 V up at every corner
XMo1 no1 ng vss vss sg13_lv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=161u pd=161u
XMoc1 ib_gm ncas no1 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u
XMo2 no2 ng vss vss sg13_lv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=161u pd=161u
XMoc2 ib_int ncas no2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u

* Start-up
* weak pull-up on sx: 28 / 35 / 39 nA at ss_cold / tt / ff_hot (L = 40 um gave 142 nA,
* and sx never fell)
XMpu sx vss vdd vdd sg13_lv_pmos w=0.15u l=160u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
* detector, M1 at W/10: sinks I1/12 to I1/18 (narrow-width effect), so sx falls once the
* core passes about 0.5 uA; at the working point 3.4x (ss_cold) to 5x the pull-up
XMdet sx ng vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* injector: ~10 uA from pg into ng while sx is high, under 1 nA once sx is low
XMsu pg sx ng vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* vcmi divider
* 6/19 of vdd (0.38 V at 1.2 V) from 19 equal rhigh units of ~21 kOhm (~3 uA): a ratio,
* so no corner moves it; ~87 kOhm Thevenin, into MOS gates only
XRv1 vdd rv1 vss rhigh w=1u l=15u
XRv2 rv1 rv2 vss rhigh w=1u l=15u
XRv3 rv2 rv3 vss rhigh w=1u l=15u
XRv4 rv3 rv4 vss rhigh w=1u l=15u
XRv5 rv4 rv5 vss rhigh w=1u l=15u
XRv6 rv5 rv6 vss rhigh w=1u l=15u
XRv7 rv6 rv7 vss rhigh w=1u l=15u
XRv8 rv7 rv8 vss rhigh w=1u l=15u
XRv9 rv8 rv9 vss rhigh w=1u l=15u
XRv10 rv9 rv10 vss rhigh w=1u l=15u
XRv11 rv10 rv11 vss rhigh w=1u l=15u
XRv12 rv11 rv12 vss rhigh w=1u l=15u
XRv13 rv12 vcmi vss rhigh w=1u l=15u
XRv14 vcmi rv14 vss rhigh w=1u l=15u
XRv15 rv14 rv15 vss rhigh w=1u l=15u
XRv16 rv15 rv16 vss rhigh w=1u l=15u
XRv17 rv16 rv17 vss rhigh w=1u l=15u
XRv18 rv17 rv18 vss rhigh w=1u l=15u
XRv19 rv18 vss vss rhigh w=1u l=15u
* vcmi decoupling, 3 pF: the ~1 pF gate kickback moves vcmi by at most a quarter of
* the gate step; RC = 0.26 us
XCv vcmi vss cap_cmim w=45u l=45u

* Wire loads
* floorplan estimate: a 120 x 80 um cell, outputs and vcmi routed ~300 um
XCW1 ng vss cparasitic c=20f
XCW2 pg vss cparasitic c=20f
XCW3 ncas vss cparasitic c=20f
XCW4 ib_gm vss cparasitic c=50f
XCW5 ib_int vss cparasitic c=50f
XCW6 vcmi vss cparasitic c=50f
.ends pdsm_bias

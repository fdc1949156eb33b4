* pdsm_bias: constant-gm bias cell of the phase-domain delta-sigma front end.
* Weak-inversion beta multiplier: I = n*U_T*ln(K)/R, K = 8, R on rppd
* (TC1 +170 ppm/K), so gm/ID of weak-inversion devices biased from it tracks
* 1/R. Core 2.5 uA per branch at tt. Outputs: two cascoded NMOS sinks of
* 10 uA (tt), ib_gm and ib_int. vcmi: 6/19 of vdd (0.38 V at 1.2 V) from an
* rhigh divider, decoupled by cap_cmim.
*
* Nets: pg   PMOS mirror gate (diode M4)
*       ng   NMOS mirror gate (diode M1)
*       ns   source of the K-device M2, top of R
*       nd2  drain of M2 (held by cascode M2c)
*       ncas NMOS cascode gate = Vgs(Mcb) + 2*I*R (tracks 2*VR, PTAT)
*       nrc  source of Mcb
*       sx   start-up gate (high only while the core is off)
*
* Junction areas: as = ad = W*0.3u, ps = pd = 2*(W + 0.3u) per device
* (0.3 um diffusion beyond the gate; fingers share drains, kept simple).

.subckt pdsm_bias vdd vss ib_gm ib_int vcmi

* ---- PMOS mirror: long L (4 um) so gds/ID ~ 0.1/V at gm/ID ~ 10; M3 sees
* vdd - Vgs(M1) (its drain is ng), the only core drain that moves with
* vdd. W = 8 um puts 2.5 uA at gm/ID ~ 10: Vsg ~ 0.52 V (tt), 0.58 V (ss_cold), leaving
* pg >= 0.5 V at 1.08 V for the cascoded M2 branch.
XM3 ng pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM4 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* cascode-bias branch: a third copy of the core current
XM5 ncas pg vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* ---- NMOS core: weak inversion, 0.13 uA/um at L = 4 um (gm/ID ~ 22).
* M1 is the diode (unit, 2 fingers of 10 um), M2 the K = 8 device (16
* fingers). L = 4 um (not 2) cuts the DIBL part of the M1-to-output mirror
* error (M1 sits at Vds = Vgs, the outputs at 2*VR): ratio spread over the
* corners 3.41..4.26 at L = 2 um, 3.56..4.29 at L = 4 um.
XM1 ng ng vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6p ad=6p ps=41u pd=41u
XM2 nd2 ng ns vss sg13_lv_nmos w=160u l=4u ng=16 as=48p ad=48p ps=321u pd=321u
* M2 cascode: 4x wider than Mcb (1/4 the current density), so its Vgs is
* n*U_T*ln4 lower and M2 keeps Vds ~ 1.5*VR (~4 U_T) at every corner;
* M2's drain no longer moves with vdd.
XM2c pg ncas nd2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u
* R: sets the current. 3400 squares of rsil (~24 kOhm at 7 Ohm/sq): its TC1
* of +3100 ppm/K cancels most of U_T's, so the outputs stay near 12 uA from
* -40 to 125 C (rppd, +170 ppm/K, gave 6 / 10 / 18 uA over the corners and
* moved the front-end phase by 70 mdeg); +15% over 10 uA for the noise row
XR1 ns vss vss rsil w=0.5u l=1700u

* ---- Cascode bias: ncas = Vgs(Mcb) + I*Rc, Rc = 2R (two copies of R):
* the output mirrors' bottom devices sit at Vds ~ 2*VR (0.11 V cold,
* 0.18 V hot, PTAT like the 4 U_T that weak inversion needs; rsil like R), leaving
* the output compliance at about 0.3 V.
XMcb ncas ncas nrc vss sg13_lv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XRc1 nrc nrc2 vss rsil w=0.5u l=1700u
XRc2 nrc2 vss vss rsil w=0.5u l=1700u

* ---- Outputs: 4x the unit M1 (ratio 4: 2.5 uA -> 10 uA), cascoded by a
* device at Mcb's current density (4x Mcb) so Vds(Mo) = I*Rc. Measured
* compliance: within 1% of the flat current from 0.3 V up, every corner.
XMo1 no1 ng vss vss sg13_lv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=161u pd=161u
XMoc1 ib_gm ncas no1 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u
XMo2 no2 ng vss vss sg13_lv_nmos w=80u l=4u ng=8 as=24p ad=24p ps=161u pd=161u
XMoc2 ib_int ncas no2 vss sg13_lv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u

* ---- Start-up. Mpu: a weak pull-up on sx, W/L = 0.15/160 (28 / 35 / 39 nA
* at ss_cold / tt / ff_hot; L = 40 um gave 142 nA and never let sx fall).
* Mdet: a copy of M1 at W/10 that sinks I1/12 to I1/18 (narrow-width
* effect), so sx falls once the core passes about 0.5 uA; at the working
* point it can sink 3.4x (ss_cold) to 5x the pull-up, sx sits below 20 mV,
* Msu is off (Vgs = V(sx) - V(ng) < 0; <1 nA at ff_hot) and only the
* pull-up's tens of nA remain. Msu: while sx is high, pulls current out of
* pg (turns on M3, M4, M5) and pushes it into ng (turns on M1, M2);
* W/L = 1/1 gives ~10 uA with sx held high, under 1 nA once off.
XMpu sx vss vdd vdd sg13_lv_pmos w=0.15u l=160u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMdet sx ng vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMsu pg sx ng vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- vcmi: 6/19 of vdd (0.342 / 0.379 / 0.418 V at 1.08 / 1.2 / 1.32 V),
* from 19 equal rhigh units (w = 1 um, l = 15 um, ~21 kOhm each, ~3 uA at
* tt; rhigh for area, its TC moves the current, not the ratio):
* the ratio follows no process or temperature corner. Thevenin ~ 87 kOhm;
* it drives only MOS gates through the 20 kOhm thermopile.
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
* Decoupling: 3 pF (45 x 45 um cap_cmim); the ~1 pF gate kickback moves
* vcmi by at most a quarter of the gate step, and RC = 0.26 us.
XCv vcmi vss cap_cmim w=45u l=45u

* ---- Wire loads (floorplan estimate: cell ~ 120 x 80 um, outputs and vcmi
* routed ~300 um to the gm-stage and integrator).
XCW1 ng vss cparasitic c=20f
XCW2 pg vss cparasitic c=20f
XCW3 ncas vss cparasitic c=20f
XCW4 ib_gm vss cparasitic c=50f
XCW5 ib_int vss cparasitic c=50f
XCW6 vcmi vss cparasitic c=50f
.ends pdsm_bias

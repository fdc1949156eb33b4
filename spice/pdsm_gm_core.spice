* pdsm_gm_core: drawn core of the gm-stage

* N-booster: PMOS-input folded cascode, single-ended, chopped by c/cb.
* Holds its cascode source 'in' at 'ref' (vrefn, 0.33 vdd); drives the NMOS cascode gate 'out'
* (0.55-0.8 V: a folded cascode reaches it where a 5-T PMOS-input OTA cannot).
* c = 0: the output-side pair gate gb senses in, ga takes ref; c = 1: swapped at the
* gates and at the folding nodes, so the output keeps its sign while the offset of the
* pair, the sinks and the mirror flips with ch1 (chopped with the signal).
.subckt pdsm_gm_nbst vdd vss in ref out c cb vbp vbn vbnc
* tail 8 uA (0.8 unit)
XMN0 bt vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* input chopper: ref to ga while c = 0 (0.36..0.44 V: NMOS switches)
XMNS1 ga cb ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input chopper: in to gb while c = 0
XMNS2 gb cb in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input chopper: in to ga while c = 1
XMNS3 ga c in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input chopper: ref to gb while c = 1
XMNS4 gb c ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair 4 uA, gm/ID ~20: 80 uS (offset chopped); W/L 32 at L = 1.4 um lowers Vsg by 50 mV
* against 32/2 at the same area, which keeps the tail saturated at ss, 1.08 V, 125 C;
* fingers of 15 um, because the kit's PMOS model reads ~85 mV more Vsg on a 32 um finger
XMNA fa ga bt bt sg13_lv_pmos w=45u l=1.4u ng=3 as=9.56p ad=7.65p ps=57.68u pd=32.88u
* pair 4 uA
XMNB fb gb bt bt sg13_lv_pmos w=45u l=1.4u ng=3 as=9.56p ad=7.65p ps=57.68u pd=32.88u
* sink 5 uA: two of the unit's 4 um fingers; 1 uA (20%) left for the cascode branch
XMNKA fa vbn vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* sink 5 uA
XMNKB fb vbn vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* folding-node chopper (0.36..0.42 V: NMOS switches)
XMNS5 fa cb ka vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS6 fb cb kb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS7 fa c kb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS8 fb c ka vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode 1 uA; W*L 32 um^2, because it sits after the folding-node chopper
XMNCA da vbnc ka vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* cascode 1 uA
XMNCB out vbnc kb vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* mirror 1 uA, chopped too (MNS9..MNS12 swap its drains between da and out with c):
* its mismatch is modulated like the pair's, so it can be small and fast; W/L 3 keeps da
* high enough for the cascode MNCA at ss, 1.08 V
* mirror device a
XMNMA ma da vdd vdd sg13_lv_pmos w=4.2u l=1.4u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
* mirror device b
XMNMB mb da vdd vdd sg13_lv_pmos w=4.2u l=1.4u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
* mirror chopper (0.55..1 V: PMOS switches): ma-da, mb-out while c = 0
XMNS9 ma c da vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS10 mb c out vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ma-out, mb-da while c = 1
XMNS11 ma cb out vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS12 mb cb da vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 3.7 pF: booster loop crossing 2 to 3 MHz, below the cascode-source pole with the
* extracted wiring and the pair's drains (3 pF left 55.6 deg at ff_hot)
XCC out vss cap_cmim w=50u l=50u
.ends pdsm_gm_nbst

* P-booster: NMOS-input folded cascode, single-ended, chopped by c/cb like the
* N-booster (PMOS switches: its nodes sit near 0.76 vdd). Holds the PMOS cascode
* source 'in' at 'ref' (vrefp, 0.76 vdd); drives the PMOS cascode gate 'out'.
.subckt pdsm_gm_pbst vdd vss in ref out c cb vbp vbn vbpc
* tail 10 uA (one unit, four fingers)
XMP0 bt vbn vss vss sg13_lv_nmos w=16u l=8u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u
* input chopper: ref to ga while c = 0
XMPS1 ga c ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input chopper: in to gb while c = 0
XMPS2 gb c in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input chopper: in to ga while c = 1
XMPS3 ga cb in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input chopper: ref to gb while c = 1
XMPS4 gb cb ref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair 5 uA (offset chopped); L = 0.35 um for its higher Vt (80 mV over L = 1 um at ff,
* 125 C), which holds its source bt low enough for saturation at ff, 1.08 V, 125 C
XMPA ua ga bt vss sg13_lv_nmos w=1.4u l=0.35u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
* pair 5 uA
XMPB ub gb bt vss sg13_lv_nmos w=1.4u l=0.35u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u
* top source 6 uA (chopped); 1 uA (17%) left for the cascode branch
XMPKA ua vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* top source 6 uA
XMPKB ub vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* folding-node chopper (0.7..1 V: PMOS switches)
XMPS5 ua c wa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS6 ub c wb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS7 ua cb wb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS8 ub cb wa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode 1 uA
XMPCA da vbpc wa vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* cascode 1 uA
XMPCB out vbpc wb vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* mirror 1 uA, chopped like the N-boosters' (NMOS switches: 0.25..0.6 V)
* mirror device a
XMPMA ma da vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror device b
XMPMB mb da vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ma-da, mb-out while c = 0
XMPS9 ma cb da vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS10 mb cb out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ma-out, mb-da while c = 1
XMPS11 ma c out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS12 mb c da vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 pF: booster loop crossing ~2 MHz (the PMOS cascode-source pole is lower)
XCC out vss cap_cmim w=36u l=36u
.ends pdsm_gm_pbst

* Local ch1 drivers: the bridge drives only MI1/MI2; c and cb drive the CH1 quads
* and the boosters' choppers (about 0.3 pF of switch gates and wire each).
.subckt pdsm_gm_chdrv vdd vss ch1 c cb
* first inverter, minimum: the bridge's only load
XMI1 n1 ch1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 n1 ch1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* c driver: ~0.3 pF of switch gates and wire in ~0.2 ns
XMI3 c n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI4 c n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cb driver, one inverter (~50 ps) after c: CH1 edge skew << 1 ns
XMI5 cb c vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI6 cb c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends pdsm_gm_chdrv

.subckt pdsm_gm_core vdd vss inp inn outp outn ch1 vbp vbn vbnc vbpc vrefn vrefp vtop
* local ch1 drivers
Xdrv vdd vss ch1 c cb pdsm_gm_chdrv

* pair, folding sources, CH1n, NMOS cascodes, top sources, CH1p, PMOS cascodes
* tail 120 uA: 12 units of the ib diode, same L for an accurate copy
XMT tail vbp vdd vdd sg13_lv_pmos w=180u l=2u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
* pair: 60 uA, deep weak inversion (gm/ID ~24, Gm ~1.4 mS) for thermal noise; W*L 400 um^2
* sets C_in ~1.35 pF, an input lag of 0.41 deg with the 20 kOhm source
XM1 fx inp tail tail sg13_lv_pmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
* pair
XM2 fy inn tail tail sg13_lv_pmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
* folding source 65 uA: 26 fingers of the unit's 4 um, W*L 832 um^2; Vdsat low
* enough for 1.08 V at 125 C
XMF1 fx vbn vss vss sg13_lv_nmos w=104u l=8u ng=26 as=20.96p ad=20.96p ps=122.48u pd=122.48u
* folding source
XMF2 fy vbn vss vss sg13_lv_nmos w=104u l=8u ng=26 as=20.96p ad=20.96p ps=122.48u pd=122.48u
* CH1n: fx-sna while ch1 = 0 (0.33 vdd, 5 uA). Ron ~0.5 kOhm: its mismatch times the
* branch current moves fx differently in the two states, unchopped; 16 um keeps that
* under 0.2 uV at the input
XMS1 fx cb sna vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* CH1n: fy-snb while ch1 = 0
XMS2 fy cb snb vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* CH1n: fx-snb while ch1 = 1
XMS3 fx c snb vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* CH1n: fy-sna while ch1 = 1
XMS4 fy c sna vss sg13_lv_nmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* NMOS cascode 5 uA, gm/ID ~25: its boosted admittance against the folding-node
* conductance sets the gm-stage's own phase, so W/L 64 keeps it flat at hot corners;
* L = 0.25 um for its higher Vt, which lifts gna 70 mV over L = 0.5 um, the room that
* the N-booster's output cascode needs at ff, 1.08 V, 125 C
XMNCA outp gna sna vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=29.12u pd=20.52u
* NMOS cascode
XMNCB outn gnb snb vss sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=29.12u pd=20.52u
* top source 5 uA, gm/ID ~17: Vdsat ~0.12 V inside the 0.25 V left at ss_cold; W*L 192 for 1/f
XMTA ta vtop vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* top source
XMTB tb vtop vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* CH1p: ta-spa while ch1 = 0 (0.76 vdd: PMOS switches)
XMS5 ta c spa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CH1p: tb-spb while ch1 = 0
XMS6 tb c spb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CH1p: ta-spb while ch1 = 1
XMS7 ta cb spb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CH1p: tb-spa while ch1 = 1
XMS8 tb cb spa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS cascode 5 uA, gm/ID ~18
XMPCA outp gpa spa vdd sg13_lv_pmos w=19u l=1u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u
* PMOS cascode
XMPCB outn gpb spb vdd sg13_lv_pmos w=19u l=1u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u

* boosters: N at the folding side, P at the top side
Xnba vdd vss sna vrefn gna c cb vbp vbn vbnc pdsm_gm_nbst
Xnbb vdd vss snb vrefn gnb c cb vbp vbn vbnc pdsm_gm_nbst
Xpba vdd vss spa vrefp gpa c cb vbp vbn vbpc pdsm_gm_pbst
Xpbb vdd vss spb vrefp gpb c cb vbp vbn vbpc pdsm_gm_pbst
.ends pdsm_gm_core

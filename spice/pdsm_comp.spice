* pdsm_comp: dynamic comparator, StrongARM latch + NOR SR latch + output buffer.
*   clk high = evaluate (decision on its rising edge), clk low = precharge.
*   q = 1 when v(inp) > v(inn) at the rising edge of clk; q holds through
*   the whole precharge phase until the next evaluation.
* clk is a logic input (0 / vdd) from a bridge: it drives only the first
* local inverter here. q drives an adc_bridge (a few fF) through an
* inverter pair. No static current: every path is switched or CMOS.
* Input common mode about vdd/2 (0.54 V ss_cold .. 0.66 V ff_hot),
* differential up to +-0.6 V.
*
* Junction areas: drain/source extension 0.34 um (as the kit's std cells):
*   as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

.subckt pdsm_comp vdd vss inp inn clk q
* --- local clock drivers: clk -> ckb (first gate seen by the bridge) -> ck
* ck drives the tail (4 um) and four 1 um precharge gates: ~15 fF with wire
XI1 ckb clk vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
XI2 ck ckb vdd vss pdsm_comp_inv wn=2u wp=4u
XCW1 ck vss cparasitic c=5f

* --- StrongARM latch
* tail: W = 4 um, L = 0.13 um; on-resistance well below the pair's 1/gm
XM0 tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair: L = 0.5 um for the lower Vt (0.34 V ss_cold vs 0.49 V at
* 0.13 um), so the 0.54 V common mode at 1.08 V, -40 C still gives ~0.2 V
* overdrive; W = 4 um (W*L = 2 um^2: ~3.9 mV sigma pair offset from A_VT);
* separate instances, drawn side by side in layout
XM1 xa inp tl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 xb inn tl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled NMOS and PMOS: minimum L for speed, W = 2 um
XM3 oa ob xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ob oa xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 oa ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 ob oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge to vdd while ck is low (outputs and the pair's drains, so no
* charge from the last decision is left to bias the next: no memory)
XM7 oa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 ob ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 xa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 xb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW2 oa vss cparasitic c=2f
XCW3 ob vss cparasitic c=2f
* oa falls when inp > inn.

* --- equal loads on oa and ob: one inverter each, skewed (strong NMOS,
* weak PMOS) so its threshold sits below vdd/2 and the common-mode dip of
* oa and ob before regeneration does not trip both
XI3 na oa vdd vss pdsm_comp_inv wn=1u wp=0.5u
XI4 nb ob vdd vss pdsm_comp_inv wn=1u wp=0.5u

* --- NOR SR latch: na = 1 sets qi = 1, nb = 1 resets; both 0 in precharge: hold
XG1 qi nb qbi vdd vss pdsm_comp_nor2
XG2 qbi na qi vdd vss pdsm_comp_nor2
* --- output buffer: two inverters; a dummy inverter on qbi keeps the latch's loads equal
XI5 q1 qi vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
XI6 q q1 vdd vss pdsm_comp_inv wn=1.5u wp=2.24u
XI7 qdum qbi vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
.ends pdsm_comp

* Static CMOS inverter: y = not a.
.subckt pdsm_comp_inv y a vdd vss wn=0.74u wp=1.12u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pdsm_comp_inv

* Static CMOS NOR2: y = not (a or b); series PMOS twice as wide.
.subckt pdsm_comp_nor2 y a b vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMNB y b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMPA m a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMPB y b m vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
.ends pdsm_comp_nor2

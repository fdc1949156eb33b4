* pdsm_comp: StrongARM comparator

.subckt pdsm_comp vdd vss inp inn clk q
* Local clock drivers
* small first inverter, the bridge's only load; ck drives the tail and four precharge
* gates, ~15 fF with wire
XI1 ckb clk vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
XI2 ck ckb vdd vss pdsm_comp_inv wn=2u wp=4u
XCW1 ck vss cparasitic c=5f

* StrongARM latch, evaluating while clk is high
* tail: on-resistance well below the pair's 1/gm
XM0 tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair: L = 0.5 um for the lower Vt (0.34 V at ss_cold against 0.49 V at 0.13 um),
* so the 0.54 V common mode at 1.08 V, -40 C still gives ~0.2 V of overdrive;
* W*L = 2 um^2 for ~3.9 mV sigma of offset; separate devices, drawn side by side
XM1 xa inp tl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 xb inn tl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled pairs: minimum L for speed
XM3 oa ob xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ob oa xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 oa ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 ob oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge to vdd while ck is low: the pair's drains too, so that no charge of the
* last decision biases the next
XM7 oa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 ob ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 xa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 xb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW2 oa vss cparasitic c=2f
XCW3 ob vss cparasitic c=2f

* Output inverters, oa falling when inp > inn
* equal loads on oa and ob; strong NMOS and weak PMOS put the threshold below vdd/2, so the
* common-mode dip of oa and ob before regeneration does not trip both
XI3 na oa vdd vss pdsm_comp_inv wn=1u wp=0.5u
XI4 nb ob vdd vss pdsm_comp_inv wn=1u wp=0.5u

* SR latch, holding q through precharge
XG1 qi nb qbi vdd vss pdsm_comp_nor2
XG2 qbi na qi vdd vss pdsm_comp_nor2

* Output buffer
* dummy inverter on qbi for equal latch loads
XI5 q1 qi vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
XI6 q q1 vdd vss pdsm_comp_inv wn=1.5u wp=2.24u
XI7 qdum qbi vdd vss pdsm_comp_inv wn=0.74u wp=1.12u
.ends pdsm_comp

* Local inverter
.subckt pdsm_comp_inv y a vdd vss wn=0.74u wp=1.12u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pdsm_comp_inv

* NOR2, series PMOS twice as wide
.subckt pdsm_comp_nor2 y a b vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMNB y b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMPA m a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMPB y b m vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
.ends pdsm_comp_nor2

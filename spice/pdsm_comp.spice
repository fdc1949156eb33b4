* pdsm_comp: StrongARM comparator

.subckt pdsm_comp vdd vss inp inn clk q
* Local clock drivers
* small first inverter, the bridge's only load
XMCN1 ckb clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMCP1 ckb clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* ck drives the tail and four precharge gates, ~15 fF with wire
XMCN2 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP2 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* StrongARM latch, evaluating while clk is high
* tail: on-resistance well below the pair's 1/gm; one finger, since with two the model's
* comparator deck stopped with 'timestep too small' at a clock fall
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

* Output inverters, oa falling when inp > inn
* equal loads on oa and ob; strong NMOS and weak PMOS put the threshold below vdd/2, so the
* common-mode dip of oa and ob before regeneration does not trip both
XMAN na oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAP na oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN nb ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP nb ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch of two NOR2, holding q through precharge
* series PMOS twice as wide as the NMOS
XMSN1 qi nb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMSN2 qi qbi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMSP1 sm nb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMSP2 qi qbi sm vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMRN1 qbi na vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMRN2 qbi qi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMRP1 rm na vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMRP2 qbi qi rm vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u

* Output buffer
XMQN1 q1 qi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMQP1 q1 qi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMQN2 q q1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQP2 q q1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
* dummy inverter on qbi for equal latch loads
XMDN qdum qbi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMDP qdum qbi vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends pdsm_comp

* pdsm_gm_aux: references, booster bias and CMFB of the gm-stage

.subckt pdsm_gm_aux vdd vss vbp vbn vbnc vbpc vrefn vrefp vtop outp outn

* Booster bias
* PMOS unit diode: 10 uA at gm/ID ~10, L = 2 um for mirror accuracy
XMB0 vbp vbp vdd vdd sg13_lv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
* 10 uA copy into the NMOS unit diode
XMB1 vbn vbp vdd vdd sg13_lv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
* NMOS unit diode: 10 uA, same L and density as the folding sources; half the
* density of the first cut, so every vbn sink keeps 50 mV of Vds - Vdsat at 1.08 V, 125 C
XMB2 vbn vbn vss vss sg13_lv_nmos w=16u l=8u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u
* 2 uA into the N-booster cascode-gate stack
XMB3 vbnc vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* replica of the N-boosters' NMOS cascodes, same size at twice their current:
* about 25 mV more Vgs
XMB4 vbnc vbnc xnc vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* sets the N-boosters' folding nodes at 0.35 to 0.40 V: their sinks keep 60 mV (ff, 125 C)
* to 240 mV (ss, -40 C) over Vdsat
XMB5 xnc xnc vss vss sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* vdd - ypc = 2.4 uA x 100 kOhm = 0.24 V: the P-boosters' top sources' Vsd, which
* leaves them and the input pairs saturated from ss, 1.08 V, 125 C to ff, 1.08 V, 125 C
XRB4 vdd ypc vss rppd w=0.5u l=193u
* replica of the P-boosters' PMOS cascodes
XMB7 vbpc vbpc ypc vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2 uA sink for the P-booster stack (unit density)
XMB8 vbpc vbn vss vss sg13_lv_nmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.76u pd=7.76u
* Reference ladder
* rhigh ratios, 300 kOhm, 4 uA at 1.2 V; fractions of vdd hold the stack at 1.08 V and
* 1.32 V alike and ignore the bias current's spread over the corners. The split is set
* at ff, 1.08 V, 125 C, where the folding sources, NMOS cascodes, PMOS cascodes and top
* sources all keep 59 to 70 mV over their Vdsat.
* vrefp 0.76 vdd, the P-boosters' target: top sources' Vsd 0.24 vdd
XRL1 vdd vrefp vss rhigh w=0.5u l=26.49u
* vcm 0.555 vdd, the virtual grounds' target
XRL2 vrefp vcm vss rhigh w=0.5u l=22.62u
* vrefn 0.33 vdd, the N-boosters' target and the folding sources' Vds
XRL3 vcm vrefn vss rhigh w=0.5u l=24.83u
XRL4 vrefn vss vss rhigh w=0.5u l=36.4u
* decoupling
XCB1 vrefn vss cap_cmim w=10u l=10u
XCB2 vcm vss cap_cmim w=10u l=10u
XCB3 vdd vrefp cap_cmim w=10u l=10u

* CMFB
* a low-gain differential difference pair, so the CM loop has one integrating pole on
* C_int and one far pole here
* tail 5 uA (unit density)
XMC0 t1 vbn vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* tail 5 uA
XMC1 t2 vbn vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* senses outp; weak inversion keeps t1 0.3 V up at ss_cold
XMCA vdd outp t1 vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* reference side
XMCR1 vtop vcm t1 vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* senses outn
XMCB vdd outn t2 vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* reference side
XMCR2 vtop vcm t2 vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* diode: 5 uA at balance = one top source (same size); range 0..10 uA
XMCD vtop vtop vdd vdd sg13_lv_pmos w=48u l=4u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
.ends pdsm_gm_aux

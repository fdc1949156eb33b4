* pdsm_integ: two-stage Miller integrator

.subckt pdsm_integ vdd vss vgp vgn vop von int_rst ib

* Bias
* NMOS sources in units of 2.5 uA, 5.2 um / 4 um: gm/ID ~15 and Vdsat ~0.13 V keep the tail
* and the CMFB tail saturated at 0.15 V, L = 4 um for output resistance
* PMOS mirrors: 4 um / 2 um per 2.5 uA (gm/ID ~10)
XMPB ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u   $ diode, 10 uA from the bias cell
XMPN bn ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ 5 uA into the NMOS diode
XMNB bn bn vss vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.12p ad=3.12p ps=21.4u pd=21.4u $ 2 units: NMOS gate bias

* Op-amp core, vop = -A (vgp - vgn)
* stage 1: NMOS pair, PMOS loads on the CMFB's cmc; stage 2: PMOS common source into a
* cascoded NMOS sink
* Stage 1 has no cascode: at 1.08 V and 125 C a pair, a cascode and a load do not fit
* between the virtual ground and the stage-2 gate with 50 mV over Vdsat each. The gain
* that the cascode gave comes from the stage-2 sink, whose drain sits at vdd/2.
* Stage 1
XMT   tail bn vss vss sg13_lv_nmos w=15.6u l=4u ng=3 as=4.68p ad=4.68p ps=31.8u pd=31.8u   $ 3 units, 7.5 uA
XM1A  x1a vgp tail vss sg13_lv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u     $ 3.75 uA, gm/ID ~21: gm1 ~80 uS; 160 mV over Vdsat at 1.08 V, 125 C
XM1B  x1b vgn tail vss sg13_lv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XM3A  x1a cmc vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u     $ load, 1.5 x the CMFB diode; L = 4 um: gds 0.2 uS beside the pair's 3.4 uS
XM3B  x1b cmc vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* Stage 2
XM2A  von x1a vdd vdd sg13_lv_pmos w=96u l=2u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u  $ 20 uA, gm/ID ~15: gm2 ~300 uS; L = 2 um, gds ~1 uS
XM2B  vop x1b vdd vdd sg13_lv_pmos w=96u l=2u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u
XMPS  bs ib vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u          $ 2.5 uA into XMNS
XMNS  bs bs vss vss sg13_lv_nmos w=10.4u l=2u ng=2 as=3.12p ad=3.12p ps=21.4u pd=21.4u    $ diode at a quarter of bn's density, so the sinks' Vdsat is low
XM4A  y4a bs vss vss sg13_lv_nmos w=83.2u l=2u ng=16 as=24.96p ad=24.96p ps=167u pd=167u   $ 8 x XMNS, 20 uA
XM4B  y4b bs vss vss sg13_lv_nmos w=83.2u l=2u ng=16 as=24.96p ad=24.96p ps=167u pd=167u
XM4CA von vbc y4a vss sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=160.6u pd=160.6u       $ cascode, gm/ID ~25: Vdsat 0.09 to 0.16 V
XM4CB vop vbc y4b vss sg13_lv_nmos w=80u l=1u ng=8 as=24p ad=24p ps=160.6u pd=160.6u
* cascode gate: a short narrow diode at 20x the cascode's density puts the sinks 75 to
* 100 mV over their Vdsat at every corner
XMB   vbc vbc vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPC  vbc ib vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u          $ 2.5 uA into XMB

* Miller Cc and Rz: GBW = gm1 / (2 pi Cc) ~4 MHz; Rz > 1/gm2 puts the zero in the left half plane
XRZA  x1a nza vss rppd w=1u l=20u
XRZB  x1b nzb vss rppd w=1u l=20u
XCCA  nza von cap_cmim w=49u l=49u
XCCB  nzb vop cap_cmim w=49u l=49u

* Reset also shorts the stage-1 outputs: without it stage 2 held ~25 mV (22 uA x Ron) across
* the output short, and with it the C_int charge. Ron << 4 MOhm is enough: small devices.
XMSXN x1a rst x1b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMSXP x1a rstb x1b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CMFB
* sense: 3.7 MOhm each, 7x the stage-2 output resistance, so the DM gain loses ~1 dB;
* 150 fF across each against the sense pole
XRS1 vop vs vss rhigh w=0.5u l=1352u
XRS2 von vs vss rhigh w=0.5u l=1352u
XCS1 vop vs cap_cmim w=10u l=10u
XCS2 von vs cap_cmim w=10u l=10u
* vdd/2 reference
XRR1 vdd vr vss rhigh w=0.5u l=169u   $ 500 kOhm: 1.2 uA at 1.2 V
XRR2 vr vss vss rhigh w=0.5u l=169u
* error amplifier: a high output CM pulls cmc down, which pulls the outputs down
XMCT ct bn vss vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.12p ad=3.12p ps=21.4u pd=21.4u   $ 2 units, 5 uA
XMC1 cmc vs ct vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMC2 cd2 vr ct vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMCD1 cmc cmc vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u      $ diode, mirrors 1.5x into the stage-1 loads
XMCD2 cd2 cd2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Reset, int_rst high
* local inverters
XMI1N rstb int_rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI1P rstb int_rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMI2N rst rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI2P rst rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* Differential shorts of vop-von and vgp-vgn, symmetric so that their injection is common
* mode. At ss_cold Ron is 3.0 kOhm at mid-rail and 1.1 kOhm at the virtual grounds, so
* tau = (Ron,o + Ron,g) x 32 pF = 0.13 us: 0.8 V of state falls below 10 mV in 0.6 us of
* the 23.8 us that int_rst lasts.
XMSON vop rst von vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMSOP vop rstb von vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u
XMSGN vgp rst vgn vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMSGP vgp rstb vgn vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* C_int, 64 pF a side: a current into vgp makes vop fall
* eight 8 pF units, the PCell's largest (72.9 um: 7.98 pF), so the common centroid stays
* 4 x 4 for both sides; 64 pF (57.5 pF with the passives at bcs) keeps the chopped 1.5 mV
* offset's triangle, 0.56 V p-p at Gm 1.75 mS (ss, 1.08 V, -40 C, bcs), and the signal
* over 150 mV inside the rails in both signs; top plate on the virtual ground
XCP1 vgp vop cap_cmim w=72.9u l=72.9u
XCP2 vgp vop cap_cmim w=72.9u l=72.9u
XCP3 vgp vop cap_cmim w=72.9u l=72.9u
XCP4 vgp vop cap_cmim w=72.9u l=72.9u
XCP5 vgp vop cap_cmim w=72.9u l=72.9u
XCP6 vgp vop cap_cmim w=72.9u l=72.9u
XCP7 vgp vop cap_cmim w=72.9u l=72.9u
XCP8 vgp vop cap_cmim w=72.9u l=72.9u
XCN1 vgn von cap_cmim w=72.9u l=72.9u
XCN2 vgn von cap_cmim w=72.9u l=72.9u
XCN3 vgn von cap_cmim w=72.9u l=72.9u
XCN4 vgn von cap_cmim w=72.9u l=72.9u
XCN5 vgn von cap_cmim w=72.9u l=72.9u
XCN6 vgn von cap_cmim w=72.9u l=72.9u
XCN7 vgn von cap_cmim w=72.9u l=72.9u
XCN8 vgn von cap_cmim w=72.9u l=72.9u

.ends pdsm_integ

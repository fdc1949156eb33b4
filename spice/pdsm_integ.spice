* pdsm_integ: two-stage Miller integrator

.subckt pdsm_integ vdd vss vgp vgn vop von int_rst ib
* sub-blocks, which the loop benches wire apart
xbias vdd vss ib bn pdsm_integ_bias
xota  vdd vss vgp vgn vop von cmc ib bn rst rstb pdsm_integ_ota
xcmfb vdd vss vop von cmc bn pdsm_integ_cmfb
xrst  vdd vss int_rst vgp vgn vop von rst rstb pdsm_integ_rst
* C_int, 48 pF a side: a current into vgp makes vop fall
xcp vgp vop pdsm_integ_cint
xcn vgn von pdsm_integ_cint
* wire loads: array routing on the virtual grounds, the Metal5 bottom plates on the outputs
XCWGP vgp vss cparasitic c=40f
XCWGN vgn vss cparasitic c=40f
XCWOP vop vss cparasitic c=240f
XCWON von vss cparasitic c=240f
.ends pdsm_integ

* Bias
* NMOS sources in units of 2.5 uA, 5.2 um / 4 um: gm/ID ~15 and Vdsat ~0.13 V keep the tail
* and output sinks saturated at 0.15 V, L = 4 um for output resistance
* PMOS mirrors: 4 um / 2 um per 2.5 uA (gm/ID ~10)
.subckt pdsm_integ_bias vdd vss ib bn
XMPB ib ib vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u   $ diode, 10 uA from the bias cell
XMPN bn ib vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u    $ 5 uA into the NMOS diode
XMNB bn bn vss vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.12p ad=3.12p ps=21.4u pd=21.4u $ 2 units: NMOS gate bias
XCWBN bn vss cparasitic c=20f
.ends pdsm_integ_bias

* Op-amp core, vop = -A (vgp - vgn)
* stage 1: cascoded NMOS pair, PMOS loads on the CMFB's cmc; stage 2: PMOS common source
.subckt pdsm_integ_ota vdd vss vgp vgn vop von cmc bp bn rst rstb
XMT   tail bn vss vss sg13_lv_nmos w=20.8u l=4u ng=4 as=6.24p ad=6.24p ps=42.2u pd=42.2u   $ 4 units, 10 uA: 7.5 pair + 2.5 cascode bias
XM1A  c1a vgp tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u     $ 3.75 uA, gm/ID ~ 20: gm1 ~ 75 uS, low Vgs for the tail's headroom
XM1B  c1b vgn tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM1CA x1a vbc c1a vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3u pd=3u      $ cascode, gm/ID ~ 15: removes the pair's gds from stage 1
XM1CB x1b vbc c1b vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
* cascode gate = tail + Vgs(MB): long narrow diode, ~0.2 V above the cascode's Vgs, so the
* pair keeps ~0.2 V of Vds at every corner while the tail node moves with the kit's Vth
XMB   vbc vbc tail vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPC  vbc bp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u          $ 2.5 uA into MB
XM3A  x1a cmc vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u       $ load, 3.75 uA, 1.5 x the CMFB diode; L = 2 sets stage-1 gain
XM3B  x1b cmc vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XM2A  von x1a vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=7.2p ad=7.2p ps=48.6u pd=48.6u   $ 20 uA, gm/ID ~ 15: gm2 ~ 300 uS, Vsd down to 0.15 V
XM2B  vop x1b vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=7.2p ad=7.2p ps=48.6u pd=48.6u
XM4A  von bn vss vss sg13_lv_nmos w=41.6u l=4u ng=8 as=12.5p ad=12.5p ps=84u pd=84u        $ 8 units, 20 uA: sinks up to 20 uA of input current
XM4B  vop bn vss vss sg13_lv_nmos w=41.6u l=4u ng=8 as=12.5p ad=12.5p ps=84u pd=84u
* Miller Cc and Rz: GBW = gm1 / (2 pi Cc) ~3 MHz; Rz > 1/gm2 puts the zero in the left half plane
XRZA  x1a nza vss rppd w=1u l=20u
XRZB  x1b nzb vss rppd w=1u l=20u
XCCA  nza von cap_cmim w=49u l=49u
XCCB  nzb vop cap_cmim w=49u l=49u
* Reset also shorts the stage-1 outputs: without it stage 2 held ~25 mV (22 uA x Ron) across
* the output short, and with it the C_int charge. Ron << 4 MOhm is enough: small devices.
XMSXN x1a rst x1b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMSXP x1a rstb x1b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCWX1A x1a vss cparasitic c=10f
XCWX1B x1b vss cparasitic c=10f
XCWCMC cmc vss cparasitic c=10f
.ends pdsm_integ_ota

* CMFB
.subckt pdsm_integ_cmfb vdd vss vop von cmc bn
* sense: 2 MOhm each, 20x the stage-2 output resistance, so the DM gain loses < 0.5 dB;
* 150 fF across each against the sense pole
XRS1 vop vs vss rhigh w=0.5u l=676u
XRS2 von vs vss rhigh w=0.5u l=676u
XCS1 vop vs cap_cmim w=10u l=10u
XCS2 von vs cap_cmim w=10u l=10u
* vdd/2 reference
XRR1 vdd vr vss rhigh w=0.5u l=169u   $ 500 kOhm: 1.2 uA at 1.2 V
XRR2 vr vss vss rhigh w=0.5u l=169u
* error amplifier: a high output CM pulls cmc down, which pulls the outputs down
XMCT ct bn vss vss sg13_lv_nmos w=10.4u l=4u ng=2 as=3.12p ad=3.12p ps=21.4u pd=21.4u   $ 2 units, 5 uA
XMC1 cmc vs ct vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMC2 cd2 vr ct vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMCD1 cmc cmc vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u      $ diode, mirrors 1.5x into the stage-1 loads
XMCD2 cd2 cd2 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCWVS vs vss cparasitic c=10f
.ends pdsm_integ_cmfb

* Reset, int_rst high
.subckt pdsm_integ_rst vdd vss int_rst vgp vgn vop von rst rstb
* local inverters
XMI1N rstb int_rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI1P rstb int_rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMI2N rst rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMI2P rst rstb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* Differential shorts of vop-von and vgp-vgn, symmetric so that their injection is common
* mode. 0.8 V of state must fall below 10 mV in 744 ns with tau = (Ron,o + Ron,g) x 12 pF,
* and at ss_cold mid-rail both devices sit near threshold: hence 32 / 64 um (16 / 32 um
* left 35 mV at ss_cold).
XMSON vop rst von vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMSOP vop rstb von vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u
XMSGN vgp rst vgn vss sg13_lv_nmos w=32u l=0.13u ng=16 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMSGP vgp rstb vgn vdd sg13_lv_pmos w=64u l=0.13u ng=32 as=19.2p ad=19.2p ps=128.6u pd=128.6u
XCWR rst vss cparasitic c=15f
XCWRB rstb vss cparasitic c=15f
.ends pdsm_integ_rst

* C_int of one side
* eight 6 pF units, because the PCell allows at most 8 pF a unit; 48 pF keeps the swing
* 150 mV from the rails where Gm over C_int peaks (1.75 mS and 32 pF at ss, 1.08 V,
* -40 C with the passives at bcs); top plate on the virtual ground
.subckt pdsm_integ_cint vg vo
XC1 vg vo cap_cmim w=63.2u l=63.2u
XC2 vg vo cap_cmim w=63.2u l=63.2u
XC3 vg vo cap_cmim w=63.2u l=63.2u
XC4 vg vo cap_cmim w=63.2u l=63.2u
XC5 vg vo cap_cmim w=63.2u l=63.2u
XC6 vg vo cap_cmim w=63.2u l=63.2u
XC7 vg vo cap_cmim w=63.2u l=63.2u
XC8 vg vo cap_cmim w=63.2u l=63.2u
.ends pdsm_integ_cint

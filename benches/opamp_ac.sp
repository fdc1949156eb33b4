opamp_ac: open-loop gain of the integrator op-amp, loaded as in use
.include ../spice/pdsm_integ.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
* bias cell model: sinks its tt output, 12 uA, from ib
Iib ib 0 DC 12u
* int_rst from a bridge held low, through its output resistance
Vrst rsts 0 0
Rrst rsts int_rst 1k
Xbias vdd vss ib bn pdsm_integ_bias
Xota  vdd vss vgp vgn vop von cmc ib bn rst rstb pdsm_integ_ota
Xcmfb vdd vss vop von cmc bn pdsm_integ_cmfb
Xrst  vdd vss int_rst vgp vgn vop von rst rstb pdsm_integ_rst
* C_int of each side, to the virtual ground (AC ground)
Xcp vcm vop pdsm_integ_cint
Xcn vcm von pdsm_integ_cint
XCWGP vgp vss cparasitic c=20f
XCWGN vgn vss cparasitic c=20f
XCWOP vop vss cparasitic c=120f
XCWON von vss cparasitic c=120f
* loads: CH2 and a StrongARM input device
XCH2P vop vss cparasitic c=10f
XCH2N von vss cparasitic c=10f
XMLP vss vop vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMLN vss von vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Input CM, AC drive and DC feedback
* A 1 GH inductor from a 1/1000 divider of each output holds the balance at DC and moves
* the input CM by < 0.1 mV; above 0.01 Hz it is open and 1 F ties each input to the
* source, so A = -(v(vop) - v(von)) / (v(vgp) - v(vgn)) is the open loop.
Vcm vcm 0 {0.55*vdd}
Vacp acp vcm DC 0 AC 0.5
Vacn acn vcm DC 0 AC 0.5 180
Cbp acp vgp 1
Cbn acn vgn 1
Lfp fbp vgp 1G
Lfn fbn vgn 1G
Rfap vop fbp 1G
Rfan von fbn 1G
Rfbp fbp vcm 1Meg
Rfbn fbn vcm 1Meg
.control
op
let vocm = (v(vop) + v(von)) / 2
let vicm = (v(vgp) + v(vgn)) / 2
let idd = -i(Vdd) * 1e6
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
echo "idd_ua = $&idd"
ac dec 20 0.01 1G
let a = -(v(vop) - v(von)) / (v(vgp) - v(vgn))
let adb = db(a)
let g0 = adb[0]
echo "gain_db = $&g0"
meas ac ugf_hz when adb=0 fall=last
let ugf = ugf_hz / 1e6
echo "ugf_mhz = $&ugf"
.endc
.end

opamp_ac: open-loop gain of the integrator op-amp, loaded as in use
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_integ.spice
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice
Vdd vdd 0 {vdd}

* bias cell, ib_gm into a copy of the gm-stage's bias diode (pdsm_gm_aux XMB0)
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLG ib_gm ib_gm vdd vdd sg13_lv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* whole integrator, int_rst from a bridge held low through its output resistance
Xint vdd 0 vgp vgn vop von int_rst ib_int pdsm_integ
Vrst rsts 0 0
Rrst rsts int_rst 1k
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f

* loads: CH2 and the comparator, controls held low
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f
Vc2 c2s 0 0
Rc2 c2s ch2 1k
Vck cks 0 0
Rck cks clk 1k

* Input CM, AC drive and DC feedback
* A 1 GH inductor from a 1/1000 divider of each output holds the balance at DC and moves
* the input CM by < 0.1 mV; above 0.01 Hz it is open and 1 F ties each input to the
* source, so A = -(v(vop) - v(von)) / (v(vgp) - v(vgn)) is the open loop. C_int then
* only loads the outputs, because the source holds the virtual grounds.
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
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14

.control
op
let vocm = (v(vop) + v(von)) / 2
let vicm = (v(vgp) + v(vgn)) / 2
let idd = -i(Vdd) * 1e6
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
echo "idd_ua = $&idd"

* Gain at 0.01 Hz
* no unity-gain frequency: above a few MHz the source reaches vop through C_int
ac dec 10 0.01 1
let a = -(v(vop) - v(von)) / (v(vgp) - v(vgn))
let adb = db(a)
let g0 = adb[0]
echo "gain_db = $&g0"
.endc
.end

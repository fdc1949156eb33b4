gm_noise_curve: gm-stage input-referred noise against frequency, from .noise
.param vdd=1.2
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile: EMF across the source's two terminals, 20 kOhm in series, kept noiseless
* because the thermopile's own noise is not counted
Vin e vcmi dc 0 ac 1
Rtp e inp 20k noisy=0
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm

* ammeters into the integrator's virtual grounds
Vmp outp vgp 0
Vmn outn vgn 0
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f

* static controls behind 1 kOhm, CH1 in state 0
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* DC point of the integrator: a differential servo low-passed at 1e9 s, open at 42 kHz
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-5
Gn vgn 0 df 0 1e-5
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}

* differential output current as a voltage for .noise
Bout o 0 V = 1e4 * (i(Vmn) - i(Vmp))

.control
* Sweep 100 Hz to 10 MHz
noise v(o) Vin dec 10 100 10meg
setplot noise1
let vn = inoise_spectrum * 1e9
wrdata gm_noise_curve.dat vn

* Print the density at 42 kHz
let k = 0
while frequency[k] lt 42e3
  let k = k + 1
end
let x = (log(42e3) - log(frequency[k-1])) / (log(frequency[k]) - log(frequency[k-1]))
let vn_42k_nv = vn[k-1] + x * (vn[k] - vn[k-1])
echo "vn_42k_nv = $&vn_42k_nv"
.endc
.end

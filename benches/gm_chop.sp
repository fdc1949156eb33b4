gm_chop: unchopped residual of the gm-stage with ch1 running
.param vdd=1.2
* Timing
* 32 ticks a period, ch1 high from tick 14 to 30 (theta0 = 14); the integrator reset
* releases at the boundary of period 2, and the state is read one tick into each period
* after it, away from every ch1 edge
.param tck = {1/(42e3*32)}
.param trel = {64*tck}
.param periods = 4
.param tfirst = {trel + tck}
.param tlast = {tfirst + periods*32*tck}
.param tstop = {tlast + tck}
.param cint = 64p
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tstop={tstop}
.csparam cint={cint}
.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice
* Supply ramp
* The run starts from 0 V (tran uic) as the whole-circuit decks do, because from the DC
* point the chopper nodes around the P-boosters have no DC path (singular at xpba_wb).
Vdd vdd 0 dc {vdd} PWL(0 0 {2*tck} {vdd})
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile input shorted through its 20 kOhm
Vin vs vcmi dc 0
Rtp vs inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm

* ammeters into the integrator's virtual grounds
Vmp outp vgp 0
Vmn outn vgn 0
XCW1 vgp 0 cparasitic c=15f
XCW2 vgn 0 cparasitic c=15f
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f

* ch1 and the reset as the logic drives them: 2 ns edges behind 500 Ohm
* Every ch1 edge is listed: PULSE's repeated edges stopped three of twenty seeded samples
* at tt with 'timestep too small' at the second rising edge. The list reaches tick 190, past
* the end of four periods.
Vch chs 0 PWL(0 0
+ {14*tck} 0 {14*tck+2n} {vdd} {30*tck} {vdd} {30*tck+2n} 0
+ {46*tck} 0 {46*tck+2n} {vdd} {62*tck} {vdd} {62*tck+2n} 0
+ {78*tck} 0 {78*tck+2n} {vdd} {94*tck} {vdd} {94*tck+2n} 0
+ {110*tck} 0 {110*tck+2n} {vdd} {126*tck} {vdd} {126*tck+2n} 0
+ {142*tck} 0 {142*tck+2n} {vdd} {158*tck} {vdd} {158*tck+2n} 0
+ {174*tck} 0 {174*tck+2n} {vdd} {190*tck} {vdd} {190*tck+2n} 0)
Rch chs ch1 500
Vrst rsts 0 dc {vdd} PWL(0 0 {2*tck} {vdd} {trel} {vdd} {trel+2n} 0)
Rrst rsts rst 500
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* c and cb set for Gm's DC point: without them it failed every stepping in two of twenty
* seeded samples, which read Gm with the wrong sign
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(xgm.xcore.c)=0 v(xgm.xcore.cb)={vdd}
.options method=gear reltol=1e-4 klu
* 1 TOhm from every node to ground, as in the whole-circuit decks: without it the DC point
* of one seeded sample stopped at the bias cell's xbias.ng
.options rshunt=1e12
.save v(vop) v(von) i(Vmp) i(Vmn) v(ch1) v(rst)

.control
* Measure Gm in CH1 state 0, the integrator held in reset
* output current into outn minus into outp at zero input and at 100 uV
dc Vin 0 1e-4 1e-4
let gm = ((i(Vmn)[1] - i(Vmp)[1]) - (i(Vmn)[0] - i(Vmp)[0])) / 1e-4

* Run ch1 through the reset release and whole periods after it
* step capped at 100 ns, as the whole-circuit decks do
tran 20n $&tstop 0 100n uic
let time_points = length(time)
echo "time_points = $&time_points"
rusage time tranpoints

* Take the residual from the state at the first and last period boundaries
* a current into outn minus outp makes vop - von rise on C_int of each side
let vdiff = v(vop) - v(von)
meas tran vfirst find vdiff at=$&tfirst
meas tran vlast find vdiff at=$&tlast
let ires = $&cint * (vlast - vfirst) / ($&tlast - $&tfirst)
let ires_na = ires * 1e9
let vres_uv = -ires / dc1.gm * 1e6
let gm_us = dc1.gm * 1e6
let swing_mv = 1000 * vecmax(abs(vdiff))
echo "ires_na = $&ires_na"
echo "vres_uv = $&vres_uv"
echo "gm_us = $&gm_us"
echo "swing_mv = $&swing_mv"
.endc
.end

loops: loop gains by Tian's method
* cells with the booster loops opened, written by benches/loops.py
.include loops_cells.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
Vemf e vcmi dc 0
Rtp e inp 20k
Vch chs 0 dc 0
Rch chs ch1 1k

* gm-stage, as pdsm_gm, probes on the booster loops and on vtop
Xcore vdd 0 inp vcmi vgp vgn ch1 ib_gm vbn vbnc vbpc vrefn vrefp vtop xgna gna xgnb gnb xgpa gpa xgpb gpb pdsm_gm_core
Xaux vdd 0 ib_gm vbn vbnc vbpc vrefn vrefp xvtop vgp vgn pdsm_gm_aux
V1 xgna gna dc 0 ac 0
I1 0 xgna dc 0 ac 0
V2 xgnb gnb dc 0 ac 0
I2 0 xgnb dc 0 ac 0
V3 xgpa gpa dc 0 ac 0
I3 0 xgpa dc 0 ac 0
V4 xgpb gpb dc 0 ac 0
I4 0 xgpb dc 0 ac 0
V5 xvtop vtop dc 0 ac 0
I5 0 xvtop dc 0 ac 0
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f

* integrator, the whole cell, probes at the op-amp's input gates and on the loads' cmc
Xint vdd 0 vgp vgn vop von irst ib_int gpg gng xcmc cmco pdsm_integ
V6 vgp gpg dc 0 ac 0
I6 0 vgp dc 0 ac 0
V7 vgn gng dc 0 ac 0
I7 0 vgn dc 0 ac 0
V8 xcmc cmco dc 0 ac 0
I8 0 xcmc dc 0 ac 0
Vrs rsts 0 dc 0
Rrs rsts irst 1k

* loads: CH2 and comparator
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* DC point of the integrator: a differential feedback low-passed at 1e9 s, open in band
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-7
Gn vgn 0 df 0 1e-7
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
.options method=gear reltol=1e-4

* Tian: run 1 voltage injection, run 2 current injection,
* D = 2 (i1 v2 - v1 i2) + v1 + i2, T = -1 / (1 - 1/D); PM from the last 0 dB crossing
.control
save all
op
* @saturation: stack devices' Vds - Vdsat and folding-node conductance (written by loops.py)

* boost_na
alter V1 acmag=1
ac dec 20 10 1g
let vv = v(xgna)
let ii = i(V1)
alter V1 acmag=0
alter I1 acmag=1
ac dec 20 10 1g
let dd = 2*(ac1.ii*v(xgna) - ac1.vv*i(V1)) + ac1.vv + i(V1)
alter I1 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "boost_na: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* boost_nb
alter V2 acmag=1
ac dec 20 10 1g
let vv = v(xgnb)
let ii = i(V2)
alter V2 acmag=0
alter I2 acmag=1
ac dec 20 10 1g
let dd = 2*(ac3.ii*v(xgnb) - ac3.vv*i(V2)) + ac3.vv + i(V2)
alter I2 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "boost_nb: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* boost_pa
alter V3 acmag=1
ac dec 20 10 1g
let vv = v(xgpa)
let ii = i(V3)
alter V3 acmag=0
alter I3 acmag=1
ac dec 20 10 1g
let dd = 2*(ac5.ii*v(xgpa) - ac5.vv*i(V3)) + ac5.vv + i(V3)
alter I3 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "boost_pa: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* boost_pb
alter V4 acmag=1
ac dec 20 10 1g
let vv = v(xgpb)
let ii = i(V4)
alter V4 acmag=0
alter I4 acmag=1
ac dec 20 10 1g
let dd = 2*(ac7.ii*v(xgpb) - ac7.vv*i(V4)) + ac7.vv + i(V4)
alter I4 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "boost_pb: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* cm_gm
alter V5 acmag=1
ac dec 20 10 1g
let vv = v(xvtop)
let ii = i(V5)
alter V5 acmag=0
alter I5 acmag=1
ac dec 20 10 1g
let dd = 2*(ac9.ii*v(xvtop) - ac9.vv*i(V5)) + ac9.vv + i(V5)
alter I5 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "cm_gm: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* integ
alter V6 acmag=1
alter V7 acmag=1
alter V7 acphase=180
ac dec 20 10 1g
let vv = (v(vgp) - v(vgn))/2
let ii = (i(V6) - i(V7))/2
alter V6 acmag=0
alter V7 acmag=0
alter I6 acmag=1
alter I7 acmag=1
alter I7 acphase=180
ac dec 20 10 1g
let dd = 2*(ac11.ii*(v(vgp) - v(vgn))/2 - ac11.vv*(i(V6) - i(V7))/2) + ac11.vv + (i(V6) - i(V7))/2
alter I6 acmag=0
alter I7 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "integ: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* cm_integ
alter V8 acmag=1
ac dec 20 10 1g
let vv = v(xcmc)
let ii = i(V8)
alter V8 acmag=0
alter I8 acmag=1
ac dec 20 10 1g
let dd = 2*(ac13.ii*v(xcmc) - ac13.vv*i(V8)) + ac13.vv + i(V8)
alter I8 acmag=0
let tt = -1/(1 - 1/dd)
let tdb = db(tt)
let tph = 180/pi*cph(tt)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pmk = 180 + phc - 360*ceil(phc/360)
let tdc = tdb[0]
let fcm = fc/1e6
echo "cm_integ: T(10 Hz) $&tdc dB, crossing $&fcm MHz, PM $&pmk deg"
* the worst of each kind
let pm_boost_deg = ac2.pmk
if ac4.pmk lt pm_boost_deg
  let pm_boost_deg = ac4.pmk
end
if ac6.pmk lt pm_boost_deg
  let pm_boost_deg = ac6.pmk
end
if ac8.pmk lt pm_boost_deg
  let pm_boost_deg = ac8.pmk
end
let pm_cm_deg = ac10.pmk
if ac14.pmk lt pm_cm_deg
  let pm_cm_deg = ac14.pmk
end
let pm_integ_deg = ac12.pmk
echo "pm_boost_deg = $&pm_boost_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_integ_deg = $&pm_integ_deg"
.endc
.end

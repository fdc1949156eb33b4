headroom: integrator outputs against the rails through a CH2 toggle, -1.5 mV input offset
.param vdd=1.2 etf_deg=-43.8
* Timing
* bench clock of 32 ticks a period; the integrator reset releases at tstart, and CH2
* toggles 32 periods later
.param tck = {1/(42e3*32)}
.param tstart = {34*tck}
.param tend = {tstart + 64*32*tck}
.param tstop = {tend + tck}
.csparam tstop={tstop}
.csparam tperiod={32*tck}
.csparam vhalf={vdd/2}
.csparam vddv={vdd}
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_top.spice
.include etf.inc

* 3-sigma gm-stage offset in series with the thermopile; the project's row
* int_headroom_positive runs +1.5 mV
.param vos_in=-1.5m noise_scale=1
* long geometry
.param etf_vpp=400u theta0=14 theta1=9
* logic build with CH2 toggling every 32 periods
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim_ch2.vvp"]
.include whole.inc

* reltol is tighter than the block benches' 1e-4: at 1e-4 the +1.5 mV run at ss_cold
* stopped with 'timestep too small' at a comparator strobe, 477 us in
.options method=gear reltol=5e-5
.save v(xtop.vop) v(xtop.von) v(intrst) v(ch2)

.control
* keep ngspice's default trtol of 7, which the XSPICE parts would cut to 1
set xtrtol=7
* Cap the step at 100 ns. Where Newton fails at a clock edge the step is cut eightfold down
* to the least step, 1e-11 of the cap; with a 1 us cap the run at ss_cold_bcs and +1.5 mV
* stopped there with "timestep too small".
tran 20n $&tstop 0 100n uic

* cost of the run
let time_points = length(time)
echo "time_points = $&time_points"
rusage time tranpoints

* Window and toggle
* 64 periods from reset release; CH2 must be low before period 32 and high after it
meas tran trel when v(intrst)=$&vhalf fall=1
let ttoggle = trel + 32*tperiod
let tlast = trel + 64*tperiod
let tbefore = ttoggle - tperiod/2
let tafter = ttoggle + tperiod/2
meas tran ch2_before find v(ch2) at=$&tbefore
meas tran ch2_after find v(ch2) at=$&tafter
let toggled = (ch2_before lt vhalf) * (ch2_after gt vhalf)

* Smallest distance from a rail
* elementwise over both outputs and both rails, then the worst point of each half
let vop = v(xtop.vop)
let von = v(xtop.von)
let low = (vop lt von)*vop + (vop ge von)*von
let high = (vop gt von)*vop + (vop le von)*von
let dist = (low lt vddv - high)*low + (low ge vddv - high)*(vddv - high)
let inside0 = (time ge trel)*(time lt ttoggle)
let inside1 = (time ge ttoggle)*(time le tlast)
let dist0 = dist + (1 - inside0)*10
let dist1 = dist + (1 - inside1)*10
let margin_ch2_0_mv = vecmin(dist0) * 1000
let margin_ch2_1_mv = vecmin(dist1) * 1000
let distall = dist + (1 - inside0 - inside1)*10
let worst = vecmin(distall)
let tworst = vecmax((distall le worst)*time)
let worst_period = floor((tworst - trel)/tperiod)
let margin_mv = worst * 1000
if toggled
  echo "margin_ch2_0_mv = $&margin_ch2_0_mv"
  echo "margin_ch2_1_mv = $&margin_ch2_1_mv"
  echo "worst_period = $&worst_period"
  if worst_period ge 32
    echo "headroom: the worst point lies after the CH2 toggle, in period $&worst_period"
  else
    echo "headroom: the worst point lies before the CH2 toggle, in period $&worst_period"
  end
  echo "margin_mv = $&margin_mv"
else
  echo "headroom: CH2 did not toggle at period 32, so no margin is given"
end
.endc
.end

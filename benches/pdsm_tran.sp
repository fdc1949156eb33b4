pdsm_tran: the whole front end on transistors, 64 periods after reset
.param vdd=1.2 etf_deg=-43.8
* Timing
* bench clock of 32 ticks a period; the integrator reset releases at tstart, and period k
* of the bitstream starts 32 k ticks later
.param tck = {1/(42e3*32)}
.param tstart = {34*tck}
.param tend = {tstart + 64*32*tck}
.param tstop = {tend + tck}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}
.csparam vddv={vdd}
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_top.spice
.include etf.inc

* bench noise on; noise_scale = 0 runs it noise-free
.param vos_in=0 noise_scale=1
* long geometry
.param etf_vpp=400u theta0=14 theta1=9
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"]
.include whole.inc

* reltol is looser than the block benches' 1e-4 to take 8 % fewer time points, with the
* same bits. At 5e-4 the run stopped at ss_cold with 'timestep too small'.
.options method=gear reltol=1.5e-4
.save v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst) v(xtop.vop) v(xtop.von) i(vdd)

.control
* keep ngspice's default trtol of 7, which the XSPICE parts would cut to 1
set xtrtol=7
* Cap the step at 100 ns, as headroom does. Where Newton fails at a clock edge the step is
* cut eightfold down to the least step, 1e-11 of the cap; with a 1 us cap short_agree at
* ss_cold stopped there with "timestep too small".
tran 20n $&tstop 0 100n uic

* cost of the run
let time_points = length(time)
echo "time_points = $&time_points"
rusage time tranpoints

* Reset state and power
* power over the 64 periods, the bench's heater excluded
meas tran trel when v(intrst)=$&vhalf fall=1
let vdiff = v(xtop.vop) - v(xtop.von)
meas tran vrel find vdiff at=trel
meas tran iavg avg i(vdd) from=$&tstart to=$&tend
let reset_diff_mv = vrel * 1000
let power_mw = -iavg * vddv * 1000
echo "reset_diff_mv = $&reset_diff_mv"
echo "power_mw = $&power_mw"
* Record for the bench's measurements
linearize v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst)
wrdata pdsm_tran.dat v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst)
.endc
.end

pdsm_tran: the whole front end on transistors, 64 periods after reset, bench ETF with noise
* Clock 1.344 MHz (32 ticks a 42 kHz period), a digital source; rst_n released at 2.5
* ticks. The logic (rtl/pdsm_ctrl.sv) runs in ngspice through d_cosim (Icarus); its
* bridge outputs have 2 ns edges and drive only the blocks' own inverters (ch1,
* int_rst, ch2, cmp_clk) and the bench's heater (drive). The integrator reset releases
* at 34 ticks (tstart); period k of the bitstream spans tstart + 32*k ticks.
* The post script (benches/pdsm_tran_post.py) takes the bitstream r_0..r_63 at each
* period's middle, mu* from the bench's ideal demodulation of the noise-free EMF with
* the same two references, and prints err_deg = 56.25 * (mu_64 - mu*) and the ETF
* phase of the fundamental. This deck prints the power over the 64 periods (heater
* excluded: it is a bench element) and the differential integrator state at release.
* --at noise_scale=0 runs it noise-free.
.param vdd=1.2 etf_deg=-43.8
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

.param vos_in=0 noise_scale=1
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"]
.include whole.inc

.options method=gear reltol=1e-4
.save v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst) v(xtop.vop) v(xtop.von) i(vdd)

.control
tran 20n $&tstop 0 1u

* cost of the run
let time_points = length(time)
echo "time_points = $&time_points"
rusage time tranpoints

meas tran trel when v(intrst)=$&vhalf fall=1
let vdiff = v(xtop.vop) - v(xtop.von)
meas tran vrel find vdiff at=trel
meas tran iavg avg i(vdd) from=$&tstart to=$&tend
let reset_diff_mv = vrel * 1000
let power_mw = -iavg * vddv * 1000
echo "reset_diff_mv = $&reset_diff_mv"
echo "power_mw = $&power_mw"
linearize v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst)
wrdata pdsm_tran.dat v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst)
.endc
.end

pdsm_ch2: the whole front end in both CH2 states, 32 periods each
.param vdd=1.2 etf_deg=-43.8
* Timing
* bench clock of 32 ticks a period; the integrator reset releases at tstart, and period k
* of the bitstream starts 32 k ticks later
.param tck = {1/(42e3*32)}
.param tstart = {34*tck}
.param tend = {tstart + 64*32*tck}
.param tstop = {tend + tck}
.csparam tstop={tstop}
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_top.spice
.include etf.inc

.param vos_in=0 noise_scale=0
* long geometry
.param etf_vpp=400u theta0=14 theta1=9
* logic build with CH2 toggling every 32 periods
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim_ch2.vvp"]
.include whole.inc

.options method=gear reltol=1e-4
.save v(bs) v(d0) v(d1) v(intrst) v(ch2)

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

* Record for benches/pdsm_ch2_post.py
linearize v(bs) v(d0) v(d1) v(intrst) v(ch2)
wrdata pdsm_ch2.dat v(bs) v(d0) v(d1) v(intrst) v(ch2)
.endc
.end

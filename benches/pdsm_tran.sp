pdsm_tran: the whole front end on transistors, 64 periods after reset, bench ETF with noise
* Clock 1.344 MHz (32 ticks a 42 kHz period) with 1 ns edges; rst_n released at 2.5
* ticks. The logic (rtl/pdsm_ctrl.sv) runs in ngspice through d_cosim (Icarus); its
* bridge outputs have 2 ns edges and drive only the blocks' own inverters (ch1,
* int_rst, ch2, cmp_clk) and the bench's heater (drive). The integrator reset releases
* at 34 ticks (tstart); period k of the bitstream spans tstart + 32*k ticks.
* The post script (benches/pdsm_tran_post.py) takes the bitstream r_0..r_63 at each
* period's middle, mu* from the bench's ideal demodulation of the noise-free EMF with
* the same two references, and prints err_deg = 56.25 * (mu_64 - mu*) and the ETF
* phase of the fundamental. This deck prints the power over the 64 periods (heater
* excluded: it is a bench element) and the differential integrator state at release.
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
.include ../spice/pdsm_top.spice
.include etf.inc

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n {tck/2-1n} {tck})
Vrst rstn 0 PWL(0 0 {2.5*tck} 0 {2.5*tck+1n} {vdd})

* logic: d_cosim takes its vectors most significant bit first
Aadc [q rstn clk] [dq drst dclk] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Actl [dq drst dclk] [dpend dbs dch2 dirst dcmp dch1 ddrive] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"]
Adac [dpend dbs dch2 dirst dcmp dch1 ddrive] [pend bs ch2 intrst cmpclk ch1 drive] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

Xtop vdd 0 inp vcmi vcmi ch1 intrst ch2 cmpclk q pdsm_top
* the comparator's output drives the bridge input and a short wire
Cq q 0 5f
Xetf drive inp vcmi emf0 bench_etf vdd={vdd} phi={etf_deg}

* ideal demodulation (bench): the two references, +1 while the ideal ch1 of
* theta0 = 14 and theta1 = 9 ticks is high; tick 0 of every period starts at 2 ticks
Vs0 s0 0 PULSE(-1 1 {16*tck} 1n 1n {16*tck-1n} {32*tck})
Vs1 s1 0 PULSE(-1 1 {11*tck} 1n 1n {16*tck-1n} {32*tck})
* d = 1e6 * integral of emf0 * s dt (V, from 1 pF), zero at the operating point
Bd0 0 d0 I = 1e-6*v(emf0)*v(s0)
Cd0 d0 0 1p
Rd0 d0 0 1e15
Bd1 0 d1 I = 1e-6*v(emf0)*v(s1)
Cd1 d1 0 1p
Rd1 d1 0 1e15
.ic v(d0)=0 v(d1)=0

.options method=gear reltol=1e-4
.save v(bs) v(d0) v(d1) v(emf0) v(drive) v(intrst) v(xtop.vop) v(xtop.von) i(vdd)

.control
tran 20n $&tstop 0 100n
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

* Whole-circuit bench of pdsm_tran, headroom and pdsm_ch2

* The including deck sets vdd, tck, vos_in, noise_scale, the geometry's etf_deg, etf_vpp,
* theta0 and theta1, and the logic as .model ctl.

* Supply ramp
* The run starts from 0 V (tran uic), because ngspice finds no DC operating point of the
* whole circuit at every corner. The supply is full 0.37 us before rst_n is released at
* 2.5 ticks. The logic asserts int_rst at its first event, and while the supply rises the
* bridges drive only int_rst (into gates) and the bench's drive high, at the full vdd.
.param tramp = {2*tck}
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* rst_n released at 2.5 ticks
Vrst rstn 0 PWL(0 0 {2.5*tck} 0 {2.5*tck+1n} {vdd})

* KLU gives the same solution as the default solver and factors it faster
.options klu
* 1 TOhm from every node to ground: without it the run at tt in the short geometry
* stopped with "timestep too small" at a CH1 edge once the integrator and the comparator
* were extracted. It draws 1.3 pA at most, three orders under the residual budget.
.options rshunt=1e12

* Bench clock, rising at every tick boundary
* The clock stays digital, because an analog clock's edges would set most of the run's
* time points; the blocks see only the logic's own edges.
Vclkc clkc 0 1
Aclk clkc dclk clkosc
.model clkosc d_osc cntl_array=[0 2] freq_array=[{1/tck} {1/tck}] duty_cycle=0.5
+ init_phase=180 rise_delay=10p fall_delay=10p

* logic: d_cosim takes its vectors most significant bit first
Aadc [q rstn] [dq drst] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Actl [dq drst dclk] [dpend dbs dch2 dirst dcmp dch1 ddrive] ctl
Adac [dpend dbs dch2 dirst dcmp dch1 ddrive] [pend bs ch2b intrstb cmpclkb ch1b drive] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* the logic's output drivers: 2 ns edges behind 500 Ohm
Rch1 ch1b ch1 500
Rirst intrstb intrst 500
Rch2 ch2b ch2 500
Rcmp cmpclkb cmpclk 500
Xtop vdd 0 inp vcmi vcmi ch1 intrst ch2 cmpclk q pdsm_top
* the comparator's output drives the bridge input and a short wire
Cq q 0 5f
* noise steps of one tick: CH1 switches only between steps
Xetf drive inp vcmi emf0 bench_etf vdd={vdd} phi={etf_deg} vpp={etf_vpp} vos={vos_in}
+ noise={noise_scale} tsn={tck}

* ideal demodulation (bench): the two references, +1 while the ideal ch1 of
* theta0 and theta1 is high; tick 0 of every period starts at 2 ticks
* The references are divided from the bench clock, so that their edges fall on the
* clock's own events. PULSE edges fell femtoseconds after those events, and each one
* restarted the time step from a femtosecond.
Aref0 dclk dref0 refdiv0
.model refdiv0 d_fdiv div_factor=32 high_cycles=16 i_count={31-theta0}
+ rise_delay=10p fall_delay=10p
Aref1 dclk dref1 refdiv1
.model refdiv1 d_fdiv div_factor=32 high_cycles=16 i_count={31-theta1}
+ rise_delay=10p fall_delay=10p
Aref [dref0 dref1] [s0 s1] refb
.model refb dac_bridge out_low=-1 out_high=1 t_rise=1n t_fall=1n
* d = 1e6 * integral of emf0 * s dt (V, from 1 pF), zero at the operating point
Bd0 0 d0 I = 1e-6*v(emf0)*v(s0)
Cd0 d0 0 1p
Rd0 d0 0 1e15
Bd1 0 d1 I = 1e-6*v(emf0)*v(s1)
Cd1 d1 0 1p
Rd1 d1 0 1e15
* ETF poles at the drive's low level, demodulation integrals at zero
.ic v(d0)=0 v(d1)=0 v(xetf.t1)=-1 v(xetf.t2)=-1


Whole-circuit runs
==================

The whole-circuit benches (pdsm_tran, headroom and pdsm_ch2) simulate every block on
transistors with the logic (rtl/pdsm_ctrl.sv) in Icarus through d_cosim, and the bench
ETF of benches/etf.inc. They share benches/whole.inc, which holds the bench side: the
supply, the clock and reset, the logic and its bridges, the ETF and the ideal
demodulation. A run is one transient of the whole circuit, and device evaluation takes
most of its CPU time, so its cost follows the number of time points.

Cost of a run
-------------

Most of a run's time points came from the bench side, so the benches were cut back
there, and the circuit and its accuracy were left alone. Every edge that the blocks see
is kept. The logic's outputs still leave the dac_bridge with 2 ns edges and drive the
blocks behind 500 Ohm, and the bridges keep their delays. Three things changed in
benches/whole.inc, benches/etf.inc and the decks.

- The clock is a digital source (``d_osc`` at 1.344 MHz, rising at every tick
  boundary) that feeds d_cosim directly. The analog PULSE clock before it passed
  through an adc_bridge and set four breakpoints a tick, 128 a period, each followed by
  a run of short steps, although no block sees the clock.
- The noise source holds each value for one tick (744 ns) instead of 100 ns, and its
  sigma follows the step (sigma = e / sqrt(2 ts), 18.8 uV at tt instead of 51.3 uV), so
  the density stays e up to 672 kHz. At 42 kHz the density is 0.3% lower in power, from
  the hold. The steps start on tick boundaries, where CH1 switches, so CH1 never
  switches inside a step, and the noise integrated over every CH1 half-period has
  exactly the variance that white noise of density e gives.
- The maximum step is 1 us instead of 100 ns. The clock's events, every half tick
  (372 ns), bound the step anyway.

A profile of this round found the rest of the cost on the bench side too: the PULSE
edges of the ideal demodulation references fell femtoseconds after the clock's events
and restarted the step each time, and the XSPICE devices cut trtol from 7 to 1. The
references are now divided from the bench clock (``d_fdiv``), the decks set
``xtrtol=7``, and whole.inc selects KLU. A 64-period run takes 570 to 600 CPU-s
instead of 900 to 1030, with the same bits at the three corners (failure log,
item 43).

Since then four things changed, none of them in the circuit's function. The drawn core
is simulated from its reduced extraction (``make reduced``: Magic's netlist with every
set of parallel fingers merged into one instance), 111 MOS instances instead of 286.
Every run starts from a supply ramp with ``uic``, 0 to vdd in two ticks, because the
whole circuit has no DC operating point (failure log, item 57). The step is capped at
100 ns again, because a 1 us cap leaves a least step of 1e-17 s, which a Newton failure
at a clock edge ran under (item 54). And pdsm_tran's deck takes reltol 1.5e-4 in place
of 1e-4 (item 52). pdsm_tran at tt took 390.2 CPU-s (32,180 points) on the reduced
core against 601.1 CPU-s (31,108 points) on Magic's netlist, and 305 CPU-s (29,663
points) with the ramp and reltol 1.5e-4, before the cap; each was one run on a machine
that ran three to seven other simulations. The CPU-s of every
whole-circuit run of the last CI run stand in the README.

The tables below were made on earlier circuits, each named in its section, and were not
run again on this round's circuit. Since this round the logic holds the integrator in
reset through the first period after each CH2 toggle, so pdsm_ch2's second half now
starts with one period in reset.

pdsm_tran runs with the bench noise and short_agree without it; pdsm_ch2 runs
noise-free by default, and ``--at noise_scale=1`` adds the noise. pdsm_tran's
bitstream_tt row sweeps etf_deg, so give the corner's own value to get one run, for
example::

    signoff sim signoff/pdsm.toml pdsm_tran --corner ss_cold --at etf_deg=-60

The runs below were made in a copy of the tree with the circuit of commit 08e456c
(schematic), the old benches against the new, one thread each, at most four at once.
The decks print ngspice's ``rusage time tranpoints``. On this build the analysis time
that it gives is wall-clock time, so the CPU time (user and system) was read from the
ngspice process as it ran. Time points are all transient time points, rejected ones
included.

.. list-table:: Cost of pdsm_tran, tt, 64 periods, bench noise on
   :header-rows: 1

   * - benches
     - CPU time
     - analysis time
     - time points
     - accepted points
   * - before
     - 1,069 s
     - 1,205 s
     - 175,403
     - 162,337
   * - after
     - 487 s
     - 524 s
     - 66,489
     - 53,108

A run now takes 54% less CPU time and 62% fewer time points. The same cut on 8-period
copies of the deck (tt, noise-free) shows what each step gave.

.. list-table:: Cost of 8 periods, tt, noise-free
   :header-rows: 1

   * - benches
     - analysis time
     - time points
   * - before (analog clock, 100 ns noise steps, 100 ns maximum step)
     - 163 s
     - 24,135
   * - digital clock and one-tick noise steps
     - 78 s
     - 10,173
   * - and a 1 us maximum step (the benches now)
     - 72 s
     - 9,044

Two thirds of the points that remain lie within 40 ns after the logic's edges, where
CH1 switches the gm-stage and its boosters and the comparator decides (150 to 200 points
for each CH1 edge, about 150 for the strobe). That is the circuit's own switching, so a
further cut must come from the circuit or the number of periods, not from the bench.

The noise-free bitstream did not change in a single bit at any corner, so mu_64 moved by
zero counts of 64. mu* comes from the bench's ideal demodulation, which is integrated
inside the simulator, and moved by at most 0.00024 (0.014 degrees of err_deg). The
power did not change in its printed digits, and the reset state moved by less than
0.3 uV.

.. list-table:: pdsm_tran, noise-free, 64 periods, before and after
   :header-rows: 1

   * - corner
     - mu_64 before
     - mu_64 after
     - mu* before
     - mu* after
     - err_deg before
     - err_deg after
     - time points before
     - time points after
   * - tt
     - 0.40625
     - 0.40625
     - 0.41151
     - 0.41158
     - -0.296
     - -0.300
     - 171,433
     - 63,470
   * - ss_cold
     - 0.109375
     - 0.109375
     - 0.11469
     - 0.11478
     - -0.299
     - -0.304
     - 166,285
     - 58,951
   * - ff_hot
     - 0.828125
     - 0.828125
     - 0.84025
     - 0.84049
     - -0.682
     - -0.696
     - 172,257
     - 66,087

With noise at tt, mu_64 is 0.40625 before and after (other draws of the noise), and
err_deg is -0.296 and -0.302 degrees. The ETF phase that pdsm_tran_post.py prints
(etf_phase_deg, a check of the bench ETF and no row) reads -43.822 degrees after and
-43.805 before, because emf0 is now interpolated between longer steps in the
linearized record.

The headroom bench (32 periods, ss_cold, +1.5 mV offset) shares whole.inc and the 1 us
maximum step. Noise-free, its margin_mv is 281.01 mV before and 281.16 mV after, and
each output's swing moved by less than 0.15 mV. Its analysis took 655 s and 84,691 time
points before, and 232 s and 30,424 points after.

Both CH2 states in one run
--------------------------

The pdsm_ch2 bench runs the whole circuit as pdsm_tran does, with a build of the logic
whose CH2 toggles every 32 periods (pdsm_ctrl's CONV_LOG2 = 5 through
pdsm_ctrl_cosim, build/rtl/pdsm_ctrl_cosim_ch2.vvp; the product keeps 17). Periods 0
to 31 run with CH2 = 0, and periods 32 to 63 with CH2 = 1 and the drive inverted.
benches/pdsm_ch2_post.py prints mu, mu* and err_deg of each half and their average.
The average is what the sinc\ :sup:`2` filter's windows give, since they weigh both CH2
states equally, so a current that CH1 does not chop moves the two halves in opposite
directions and drops out of the average. The post script checks that CH2 is low in the
first half and high in the second, and that the ideal integrals change sign with the
drive.

With 32 periods a half, one count is 1.76 degrees. The first half starts from the reset,
so its bit count lies within about one count of 32 of its mu*. The second half starts
from the integrator state that the first half left, which CH2 inverts as it toggles, so
its error can reach two counts of 32, and the average of the halves can carry up to
three counts of 64 (2.6 degrees) against one without the toggle. In the product CH2
toggles once in 2^17 periods, where this is negligible. These runs therefore show a die
that sticks at one reference or errs by several counts, but not an unchopped current of
a few microvolts, which needs longer halves.

``make mismatch-whole`` runs 5 mismatch samples at ss_cold and 5 at ff_hot (seeds 1 to
5, the bench noise-free), four at once, and writes the table below, failed runs
included. A pdsm_ch2 run costs as much as a pdsm_tran run (470 to 590 s of analysis
time, 49,000 to 53,000 accepted points), so the ten runs take about 30 minutes.

Mismatch runs in both CH2 states
--------------------------------

.. begin: generated by make mismatch-whole

This section is generated by ``make mismatch-whole`` (benches/mismatch_table.py), so
edit the script rather than the text. It holds 10 runs of bench pdsm_ch2 on the
schematic netlists, with pdsm_gm_core extracted (kept in build/mismatch_whole/netlists),
made by ``signoff sim sweeps/pdsm_mismatch.toml pdsm_ch2 --corner ss_cold,ff_hot
--samples 5 -j 4 --out build/mismatch_whole``, and 0 of them failed. Periods 0 to 31 run
with CH2 = 0 and periods 32 to 63 with CH2 = 1, noise-free. err_deg is in degrees of ETF
phase, and one count of 32 is 1.76 degrees. The tree was at commit 2caf8d4 when the
table was written.

=======  ====  ===========  ================  ===========  ================  ===========  ================  ====
corner   seed  mu, CH2 = 0  err_deg, CH2 = 0  mu, CH2 = 1  err_deg, CH2 = 1  mu, average  err_deg, average  note
=======  ====  ===========  ================  ===========  ================  ===========  ================  ====
ss_cold  1     0.12500      +0.58             0.15625      +1.17             0.14062      +0.87
ss_cold  2     0.09375      -1.18             0.15625      +1.17             0.12500      -0.01
ss_cold  3     0.12500      +0.57             0.15625      +1.17             0.14062      +0.87
ss_cold  4     0.12500      +0.58             0.15625      +1.17             0.14062      +0.87
ss_cold  5     0.12500      +0.57             0.18750      +2.93             0.15625      +1.75
ff_hot   1     0.81250      -1.57             0.81250      -1.89             0.81250      -1.73
ff_hot   2     0.81250      -1.57             0.81250      -1.89             0.81250      -1.73
ff_hot   3     0.81250      -1.57             0.81250      -1.89             0.81250      -1.73
ff_hot   4     0.81250      -1.57             0.78125      -3.65             0.79688      -2.61
ff_hot   5     0.81250      -1.57             0.81250      -1.89             0.81250      -1.73
=======  ====  ===========  ================  ===========  ================  ===========  ================  ====

.. end: generated by make mismatch-whole

nunatak-phase datasheet
=======================

nunatak-phase is a phase-domain delta-sigma front end for an electrothermal-filter
(ETF) temperature sensor on IHP SG13G2, built from sg13_lv devices. It drives the
ETF's heater at 42 kHz, demodulates the thermopile's EMF with two phase references,
and gives one bit a drive period. The mean of the bitstream is the ETF's phase, which
moves from about -60 deg at -40 C to about -20 deg at 125 C for the long ETF
geometry, and from about -30 deg to about -10 deg for the short one. The logic counts
the periods and a sinc-squared decimator turns the bitstream into a reading every 2^17
periods.

Every figure below names the bench that made it and the netlist it ran on. The
gm-stage core, the integrator and the comparator are simulated from their extracted
layouts (capacitance only) and the other blocks from their schematics. Rows marked "model" come from the
real-number model (model/), with its parameters taken from block simulations of the
same corner, and rows marked "RTL" from the logic's testbench and flow.

Function
--------

The gm-stage turns the thermopile's EMF into a current, and the demodulating chopper
CH1 sits at the virtual grounds of its boosting amplifiers. In period k CH1 is high
for 16 of the 32 ticks, from tick 14 when the bit r_k is 0 (reference phi0 = -67.5 deg)
or from tick 9 when it is 1 (phi1 = -11.25 deg). The integrator sums the demodulated
current, and at the end of each period the comparator sets the next bit from the sign
of the integral. The loop drives the integral towards zero, so the
bitstream mean mu gives the ETF's phase. For a sinusoidal EMF the loop balances where

    mu = sin(phi - phi0) / (sin(phi - phi0) + sin(phi1 - phi))

The line phi = -67.5 deg + 56.25 deg * mu, the chord through the two references, only
approximates it: on a sine it reads 0.82 deg high at -60 deg, 0.87 deg low at -20 deg
and up to 0.91 deg off between (the benches' mu*, ideal_mu of benches/pdsm_meas.py, on
a sampled sine in 0.05 deg steps). One count of 64 periods is 0.879 deg, the mean
step. The bench ETF's EMF (two equal thermal poles driven by a square wave) carries
harmonics, so its ideal mean mu*(phi), from an ideal demodulation with the same two
references, departs from the line by up to 1 deg. You
should decode mu through mu*(phi) of your ETF, as the bitstream rows do, and subtract
the front end's lag as the loop demodulates it (0.413 deg at tt, 0.393 to 0.434 deg
over the corners; the ac phase with CH1 held reads 0.47 to 0.49 deg). The slow chopper CH2 swaps the integrator's
outputs at the comparator and inverts the heater drive once every 2^17 periods, so
that the decimator's window weighs both CH2 states equally and the comparator's
offset and the gm-stage's unchopped residual cancel.

Short geometry
--------------

The sensor chip also carries an ETF with a smaller heater-to-thermopile spacing. Its
phase moves from about -30 deg at -40 C to about -10 deg at 125 C, and its EMF is
about 1 mVpp at the long geometry's heater power, or about 330 uVpp at a third of
it, which is how it is used. The thermopile is the same 20 kOhm. The same analog
blocks serve it. You select it with the static input ``etf_short`` of pdsm_digital,
which sets the short reference pair on the drive's 11.25 deg grid:

.. list-table::
   :header-rows: 1

   * - geometry
     - etf_short
     - CH1 from tick (r = 0 / r = 1)
     - references phi0 / phi1
     - ETF line, -40 to 125 C
     - one count of 64
   * - long
     - 0
     - 14 / 9
     - -67.5 / -11.25 deg
     - -60 to -20 deg
     - 0.879 deg
   * - short
     - 1
     - 11 / 8
     - -33.75 / 0 deg
     - -30 to -10 deg
     - 0.527 deg

The short pair leaves 3.75 deg to spare below -30 deg and 10 deg above -10 deg. Decode
a short-geometry reading as a long one, through mu*(phi) of the short pair and the
same lag. A change of ``etf_short`` while the loop runs restarts the conversion: the
integrator is held in reset from the tick after the synchroniser sees the change
through one whole period, the decimator starts a new window, and valid stays low
until that window is full, as after reset.

Loop gain and C_int
-------------------

The gm-stage's transconductance is about 1.4 mS at 42 kHz, higher than a first
estimate of 600 uS. The input pair runs in deep weak inversion so that its small
gate area (a low input capacitance, hence a small lag with the 20 kOhm source) still
meets the input noise row. The loop's currents and C_int scale with it
(doc/error_budget.rst). C_int is 64 pF a side, eight 8 pF MIM units, so that the
chopped 3-sigma offset of 1.5 mV, whose triangle of 0.56 V p-p hangs on one side of the
decision level, and the signal keep both outputs over 240 mV inside the rails at the
worst crossing (ss, 1.08 V, -40 C, passives bcs).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - bench clock
     - 1.344 MHz, 32 ticks a 42 kHz period
   * - thermopile
     - 20 kOhm, about 400 uVpp EMF

The corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and
ff_hot (ff, 1.32 V, 125 C, passives bcs). Each corner's bench ETF has the phase of its
temperature, -43.8, -60 and -20 deg.

Ports
-----

The analog front end is spice/pdsm_top.spice.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog in
     - thermopile, with inn on vcmi
   * - vcmi
     - analog out
     - thermopile common mode, 6/19 of vdd (0.38 V at 1.2 V)
   * - ch1, int_rst, ch2, cmp_clk
     - logic in
     - CH1, integrator reset, CH2 and comparator strobe, each into a local inverter
   * - q
     - logic out
     - comparator decision

The logic is pdsm_digital (rtl/pdsm_digital.sv), which holds the controller
pdsm_ctrl and the decimator pdsm_sinc2.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - bench clock, 1.344 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - etf_short
     - in
     - geometry: 0 long, 1 short; static, synchronised inside
   * - cmp_q
     - in
     - the front end's q
   * - drive
     - out
     - heater drive, 42 kHz, inverted while ch2 is high
   * - ch1, cmp_clk, int_rst, ch2
     - out
     - the front end's controls
   * - bitstream, period_end
     - out
     - one bit a period, and a one-clock strobe at the end of each period
   * - reading[34:0]
     - out
     - sinc-squared sum of 2^17 periods, full scale 2^34
   * - reading_ready
     - out
     - one clock wide when reading changes
   * - valid
     - out
     - low until the first full window after reset

Timing
------

.. list-table::
   :header-rows: 1

   * - event
     - time
   * - drive period
     - 32 ticks (23.8 us), 11.25 deg a tick
   * - CH1 high, r = 0
     - 16 ticks from tick 14 (short geometry: 11)
   * - CH1 high, r = 1
     - 16 ticks from tick 9 (short geometry: 8)
   * - comparator strobe
     - tick 31
   * - integrator reset release
     - at a period boundary (tick 34 of the benches' runs)
   * - CH2 toggle
     - every 2^17 periods (3.1 s); the integrator is held in reset through the
       first period after it
   * - reading
     - every 2^17 periods, aligned to the CH2 toggles

Every output that clocks the analog blocks (drive, ch1, cmp_clk, int_rst and ch2)
comes from a flip-flop, decoded from the next tick, so none of them can glitch while
the tick counter's carries ripple.

A CH2 toggle inverts the drive, so the heater stays low or high for 32 ticks and the
ETF's EMF carries one period of transient. The integrator is held in reset through
that period, which costs the loop's state at the toggle and moves a reading by at
most two counts in 2^17.

You must discard readings until valid is high. The first reading after reset holds
only half a window, all in one CH2 state, and at tt it decodes about 49 C low.

Characteristics
---------------

The figures are from the CI's ``signoff run`` of commit 7bf8317 (README), unless the
run column names another. "Extracted" means the drawn blocks (the gm-stage core, the
integrator and the comparator) from their reduced extractions, with parallel fingers
merged, and the bias cell, the gm-stage's auxiliary cell and CH2 as schematics;
"schematic" marks a bench that uses no drawn block.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - run
   * - bitstream error over 64 periods, err_deg (limit 1.5 deg)
     - -0.305 deg (etf -60), -0.305 deg (etf -43.8), -0.694 deg (etf -20)
     - -0.306 deg (etf -60)
     - -0.694 deg (etf -20)
     - pdsm_tran, extracted
   * - short geometry: bitstream error over 64 periods, 1 mVpp, noise-free (limit 1.5 deg)
     - -0.505 deg (etf -21.9)
     - -0.005 deg (etf -30)
     - -0.497 deg (etf -10)
     - short_agree, extracted
   * - supply power, heater excluded
     - 0.431 mW
     -
     -
     - pdsm_tran, extracted
   * - reset state at release, differential
     - 0.059 mV
     - -0.230 mV
     - 0.067 mV
     - pdsm_tran, extracted
   * - integrator headroom, 64 periods, -1.5 / +1.5 mV input offset, CH2 toggling at
       period 32
     -
     - 345.4 / 346.4 mV
     -
     - headroom, extracted
   * - integrator headroom, both offset signs, both CH2 states, 1024 toggles, long / short
     - 396.4 / 419.6 mV
     - 351.5 / 380.4 mV
     - 412.0 / 434.9 mV
     - model_swing, model
   * - model against transistors, mean of 64 samples, the model fed the run's input,
       long (bench noise) / short (noise-free)
     - 0 / 1 counts
     - 0 / 0 counts
     - 0 / 0 counts
     - pdsm_tran and short_agree, model and extracted
   * - model against transistors, strobe states (rms difference over rms), long
     - 0.62 %
     - 2.36 %
     - 0.38 %
     - pdsm_tran, model and extracted
   * - resolution in 0.16 Hz, noise from .noise (estimate), long at 400 uVpp / short at
       330 uVpp
     - 21.2 / 53.1 mK rms
     - 20.2 / 48.4 mK rms
     - 23.9 / 51.6 mK rms
     - model_res, model (16 readings)
   * - front-end phase at 42 kHz against the EMF, 20 kOhm source, CH1 held
     - -0.472 deg (-0.491 on Magic's netlist)
     - -0.470 deg (-0.490)
     - -0.489 deg (-0.508)
     - fe_ac, extracted (spread 17.8 mdeg; 17.6 mdeg on Magic's netlist)
   * - front-end lag as the loop demodulates it (model parameter)
     - 0.413 deg
     - 0.393 deg
     - 0.434 deg
     - pdsm_tran's block runs, extracted
   * - input noise at 42 kHz and 125 C, source noiseless
     - 12.7 nV/rtHz
     - 13.3 nV/rtHz
     - 12.1 nV/rtHz
     - gm_noise, extracted, .noise estimate
   * - input offset sigma before chopping, 40 samples
     - 0.224 mV
     -
     -
     - gm_offset, extracted
   * - unchopped residual sigma, input-referred, 40 samples, CH1 static
     - 0.44 uV
     -
     -
     - gm_offset, extracted
   * - unchopped residual sigma, input-referred, 20 samples, ch1 running
     - 0.58 uV
     -
     -
     - gm_chop, extracted
   * - op-amp DC gain, biased by pdsm_bias
     - 74.0 dB
     - 75.7 dB
     - 71.3 dB
     - opamp_ac, extracted (the same on Magic's netlist, pdsm_integ.toml)
   * - C_int a side, from the slope of the state under a known current
     - 64.0 pF
     - 70.4 pF
     - 57.7 pF
     - pdsm_tran's block runs, extracted
   * - comparator trip point through CH2
     - 0.223 mV
     - 0.126 mV
     - 0.126 mV
     - pdsm_tran's block runs, extracted
   * - op-amp stage-1 Vds - Vdsat at 1.08 V and 125 C
     -
     - 132.7 mV
     - 109.8 mV
     - loops, extracted
   * - phase margins, integrator / boosters / CM loops (worst)
     - 84 / 63 / 74 deg
     - 86 / 64 / 75 deg
     - 82 / 61 / 74 deg
     - loops, extracted
   * - smallest Vds - Vdsat of the gm-stage's stacks (at 1.08 V and 125 C)
     - 95.9 mV
     - 67.0 (65.6) mV
     - 72.4 (59.5) mV
     - loops, extracted
   * - bias start-up after the supply, 1 us ramp
     - 0.42 us
     - 0.59 us
     - 0 us
     - startup, schematic, with its real consumers
   * - bias outputs, ib_gm and ib_int
     - 12.1 uA
     - 9.0 uA
     - 17.5 uA
     - startup, schematic
   * - logic bench failures and unknown outputs after reset (both geometries, changes)
     - 0 and 0
     -
     -
     - logic, RTL (Icarus and Verilator)
   * - setup and hold slack (slow and fast corners, 5% derate), routing violations,
       clocking outputs on a flip-flop
     - 591.8 ns, 0.127 ns, 0 violations, 5 of 5
     -
     -
     - flow, OpenROAD

The crossings of the ranges (ss and ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, the
passives' corners against the devices') ran on the circuit of commit d0fd589, with the three
drawn blocks extracted (doc/crossings.rst): each block's shortest bench and
model_swing at every crossing, and the whole circuit at the two worst. Every row held.
At ss, 1.08 V, -40 C with the passives at bcs, headroom keeps 244.1 mV (-1.5 mV) and
246.1 mV (+1.5 mV) from a rail, pdsm_tran reads -0.306 deg and short_agree -0.005 deg;
at ff, 1.08 V, 125 C they read -0.694 and -0.497 deg, with the model 0 counts from the
transistors in all four runs. The front-end phase moves 39.9 mdeg at most from
typical there. The offset and residual at ss_cold and ff_hot, 40 samples each, and the
residual with ch1 running, 20 samples each, are in doc/mismatch.rst (0.219 / 0.239 mV,
0.76 / 0.63 uV and 0.80 / 0.89 uV).

Curves
------

.. image:: noise.png

Input-referred noise of the gm-stage against frequency at tt, ss_cold and ff_hot, all
at 125 C as in the input noise row, from .noise with the source noiseless. ngspice's
devices are silent in transient, so this is the estimate for a clocked circuit. It is
made by ``python doc/plots.py noise doc/noise.png``, which runs the bench
gm_noise_curve of sweeps/pdsm_curves.toml on the extracted core (this round's redrawn
core). The generator needs
matplotlib (doc/requirements.txt).

.. image:: bitstream.png

Bitstream mean against the bench ETF's phase (left) and its error 56.25 deg * (mu -
mu*) against the ideal demodulation mu* of the same ETF (right, limits 1.5 deg). The
model's curves are 21 runs from -60 to -20 deg, each noise-free from reset, with the
mean of the first 64 periods (crosses) and of 4096 periods (dashed line). The model
takes the block parameters that a model bench writes to its run folder (model.params,
on the drawn blocks' extractions); the PNG was made by ``make curves`` from
model_swing's block runs at tt on the circuit of commit 7557fc4. Its 4096-period error
is -0.45 to -0.41 deg over the range, which is the front end's lag in those parameters
(0.413 deg), and its 64-period error is -1.00 to +0.30 deg. The points are the five
pdsm_tran runs of the CI's ``signoff run signoff/pdsm.toml`` of commit 7557fc4 on the
drawn blocks' extractions,
with the bench noise, at tt (-60, -43.8 and -20 deg), ss_cold (-60 deg) and ff_hot
(-20 deg). It is made by ``python doc/plots.py bitstream doc/bitstream.png --params
PARAMS RUN...``, where
PARAMS is the model_swing folder and each RUN a pdsm_tran folder.

.. image:: reading.png

Decoded temperature error of the model's reading against the temperature of the bench
ETF, for the long geometry (left, 400 uVpp, -60 to -20 deg) and the short one (right,
1 mVpp, -30 to -10 deg), with the block parameters of tt, ss_cold and ff_hot. Each of
the 12 points a curve is the first valid sinc-squared reading of a noise-free run, made
by the real pdsm_digital around the model (Verilator), with the block parameters of
model_swing runs (``make curves``) at the three corners on the circuit of commit
7557fc4. Each reading is decoded as you are told to above: mu = reading / 2^34, the
ETF phase through mu*(phi) of the geometry's pair, the typical lag (tt's) taken off,
and the ETF's line back to temperature. What is left is the front end's own untrimmed
error: with tt's parameters -0.004 to +0.052 C (long) and +0.027 to +0.140 C (short),
with ss_cold's +0.081 to +0.133 C and +0.194 to +0.302 C, and with ff_hot's -0.087 to
-0.030 C and -0.139 to -0.021 C. Most of it is the lag's spread over the corners (0.393
to 0.434 deg), which weighs twice as much in the short geometry. It is
made by ``python doc/plots.py reading doc/reading.png --params PARAMS``, where PARAMS
is a model_swing folder with the three corners.

``make curves`` makes every PNG of this section. It runs model_swing at the three
corners afresh and reads the pdsm_tran runs from build/signoff/pdsm (``CURVES_TRAN=``
names another signoff run's pdsm_tran folder).

Layout
------

Three blocks are drawn, each by its own script in layout/ with the kit's PCells, and
each passes DRC and LVS in its own configuration of kind analog. The whole front end
is simulated with all three extracted (capacitance only, parallel fingers merged).
``make layout`` draws them, and ``python layout/CELL.py build/layout/CELL.gds --png
doc/CELL.png`` makes each picture.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area (signoff's LVS figure, CI run of 7bf8317)
     - wiring capacitance (pex, the same run)
     - configuration
   * - pdsm_gm_core
     - 234.6 x 325.9 um
     - 76,436 um^2
     - 2836 fF
     - signoff/pdsm_gm.toml
   * - pdsm_integ
     - 360.6 x 488.0 um
     - 175,960 um^2
     - 2718 fF
     - signoff/pdsm_integ.toml
   * - pdsm_comp
     - 42.6 x 26.4 um
     - 1,124 um^2
     - 65 fF
     - signoff/pdsm_comp.toml

.. image:: pdsm_gm_core.png

The gm-stage core. Every device of the A half is mirrored about the vertical axis by
its B twin. The tail is at the bottom, with the input pair above it in a two-row
common centroid, then the folding sources in common centroid, each array with dummies
at both ends and its ties outside them. The ch1 driver sits on the axis below the four
MIM compensation capacitors at the top, and c and cb run as a pair between vss
shields at the bottom of every channel and up the axis. The supplies run on 4 um rails
of Metal3 and Metal4 at both edges.

.. image:: pdsm_integ.png

The integrator. C_int fills the top: sixteen 72.9 um cap_cmim units of both sides in
one 4 x 4 checkerboard, a common centroid that is its own mirror with the sides
swapped, edged by 3 um MIM strips on vss. The op-amp is below it, its rows mirrored
about the central gutter that carries vgp, vgn, vop and von: the input pair in an ABBA
centroid with end dummies, then the loads, the stage-2 devices, Rz and Cc, and the
reset switches beside the nets they short. The CMFB's sense resistors run as
straight segments at both sides.

.. image:: pdsm_comp.png

The comparator. The StrongARM's input pair, latch and precharge devices are mirrored
about one axis, with the inputs entering at the bottom edge, which faces CH2 and the
integrator's outputs. oa and ob run between two vss shields with the clock beyond
them, and the output inverters and the SR latch's two NOR2 are mirror images about the
same axis, with the output buffer at the right.

Error budget
============

The budget converts phase spread, residual offset and noise into degrees Celsius, with
the specification's scale: the ETF's phase moves 40 deg over 165 C, 0.2424 deg/C, so
1 mdeg = 4.1 mK. One count of 64 bitstream samples is 56.25 deg / 64 = 0.879 deg.
Figures name their bench and corner. The gm-stage core (pdsm_gm_core) is simulated
from its extracted layout (capacitance only) and the other blocks from their
schematics, unless a figure says otherwise. A hand estimate is marked as such.

Transconductance of the gm-stage
--------------------------------

The gm-stage's transconductance Gm is the differential output current (into outn
minus into outp, CH1 in state 0) over the differential input voltage (inp - inn), at
42 kHz. fe_ac prints it as gm_us: 1436 / 1386 / 1528 uS at tt / ss_cold / ff_hot. At
the crossings it spans 1078 uS (ss, 1.08 V, 125 C) to 1928 uS (ff, 1.32 V, -40 C),
because the pair runs in deep weak inversion, where gm follows the bias current over
the temperature.

The specification names 600 uS. The circuit runs at about 1.4 mS because the input
pair is small for a small lag (below) and must still meet the input noise row: most of
the noise of the pair, the folding sources, the top sources and the N-boosters is
referred to the input through Gm. Every current-domain figure of the loop scales with
Gm, so the plan's numbers at 600 uS are scaled here by Gm / 600 uS (2.39 at tt).
Input-referred figures do not change.

* Loop margin against a current that CH1 does not chop: the bench ETF's D0 = -7.2 nA
  and D1 = +12 nA at 600 uS become -17.2 nA and +28.7 nA at tt. Input-referred they
  stay 12 uV and 20 uV.
* The unchopped residual row (gm_residual_sigma, 1.7 uV at the input) is 3 nA at
  3 sigma at 600 uS and 7.2 nA at tt.
* The integrator's swing from a chopped input offset grows with Gm, and C_int follows
  it (below).

Phase spread of the front end
-----------------------------

fe_ac takes the phase of the output current against the thermopile's EMF, across the
source's two terminals (20 kOhm source, CH1 static): -0.491 / -0.490 / -0.508 deg at
tt / ss_cold / ff_hot on Magic's netlist of the core (pdsm_gm.toml) and -0.472 /
-0.470 / -0.489 deg on its reduced extraction (pdsm.toml), the CI run of 7557fc4. The
spread from typical is 17.6 and 17.8 mdeg (goal 50 mdeg), 0.07 C, and at the crossings
of the ranges 39.9 mdeg at most, at ff, 1.08 V, 125 C (doc/crossings.rst, on the reduced
core). It has two parts, which the bench prints:

* the input pole, 20 kOhm times the input capacitance: -0.406 / -0.398 / -0.423 deg,
  C_in 1.34 / 1.32 / 1.40 pF on Magic's netlist. The reduced extraction reads C_in
  1.28 / 1.25 / 1.34 pF, about 60 fF less; the merge of the pair's fingers is where
  the two netlists differ, and the cause within the model's finger terms was not
  found. The pair (400/1 um, 400 um^2) is the smallest that
  meets the noise row. Its gate capacitance grows with its current, so the bias
  current must stay nearly flat over the corners. The bias cell's resistor is rsil
  (+3100 ppm/K), which cancels most of the temperature rise of its PTAT voltage: its
  outputs are 9.0 / 12.1 / 17.5 uA (startup, three corners);
* the gm-stage itself, -0.084 / -0.093 / -0.085 deg: the folding-node conductance
  (22 to 34 uS, loops) against the boosted cascode, whose source admittance falls
  above the boosters' crossing (1.8 to 2.6 MHz). The NMOS cascodes (32/0.5 um, gm/ID
  about 25) keep it small, and the folding sources keep at least 50 mV of saturation
  margin over the whole range (rows fold_saturation and fold_saturation_low_hot).

The attempts that led here are items 5, 21, 29 and 32 of the failure log.

Residual (unchopped) offset
---------------------------

gm_offset, 40 seeded samples, extracted core, with the integrator and a slow
differential servo at its outputs: input offset sigma before chopping 0.225 mV at tt
(row gm_offset_sigma, limit 0.5 mV; the CI run of 7557fc4, on the redrawn core's
reduced extraction, whose merged fingers take one length draw an instance; on the
previous core's Magic netlist the same samples read 0.150 mV, failure log item 59).
The part that keeps its sign when CH1 changes state, referred to the input, has a
sigma of 0.46 uV at tt (project row gm_residual_sigma, limit 1.7 uV at every corner). signoff samples
mismatch at tt only; ``make mismatch-corners`` gives 0.76 / 0.63 uV at ss_cold /
ff_hot, and an offset sigma of 0.219 / 0.239 mV, on this round's circuit
(doc/mismatch.rst). Its largest
sources, found by shifting each device's threshold by 1 mV in turn, are the CH1n
switches (their on-resistance mismatch times the 5 uA branch current moves the folding
node differently in the two states) and the N-boosters' cascodes, which sit after their
own folding-node chopper (item 22 of the failure log).

At 3 sigma and the worst corner the static residual is 2.3 uV, against the 12 uV loop
margin at -60 deg. Within one CH2 state it shifts the 64-period mean by 2.3 / 104 of
the 56.25 deg range, 1.2 deg at 3 sigma; the sinc-squared window over both CH2 states
cancels it.

Residual with CH1 running
-------------------------

gm_offset takes the residual from the two static CH1 states, so it cannot see the
charge that the CH1 switches inject at each edge or the clock's coupling into the
boosters' nodes. gm_chop runs ch1 at its real timing on the extracted core, with the
input shorted through the thermopile's 20 kOhm and the outputs into the whole
integrator, and takes the residual from the integrator's drift over four whole
periods (C_int 64 pF a side), referred to the input through the Gm that the same deck
measures. Without mismatch it reads -0.056 / -0.026 / -0.095 nA (0.039 / 0.019 /
0.062 uV) at tt / ss_cold / ff_hot (gm_chop on commit 342e4bd, integrator as a
schematic), so the drawn core's own injection and coupling are small. With 20 seeded
samples at tt its sigma is 0.61 uV (project row gm_chop_residual_sigma, limit
1.7 uV, the CI run of 7557fc4), close to the static figure, so the spread comes from the
devices' mismatch. At 3 sigma that is more than a third of the residual budget (5 uV
at the input), which is why it is a row. signoff samples at tt only; run by hand at
the other corners (doc/mismatch.rst) the sigma is 0.80 uV at ss_cold and 0.89 uV at
ff_hot, 2.7 uV at 3 sigma, within the row and against the 12 uV loop margin at
-60 deg.

The supply drop inside the core, from one extraction with wire resistance (``make
rc``, on commit 342e4bd and again on the final circuit of this round, which has the same
core, recorded and not gated): 1.05 mV (tt) and 1.53 mV (ff_hot)
between the vdd port and the P-boosters' devices, and a vss rise of 0.75 and 1.09 mV at
the N-boosters.

Noise
-----

gm_noise at 125 C, input-referred at 42 kHz, source noiseless: 12.7 (tt), 13.3 (ss),
12.0 (ff) nV/rtHz (limit 14). A breakdown of ngspice's per-device totals at ss_cold and
125 C (earlier pair 320/2 um) gave the pair 46% of the noise power, the folding sources
24%, the N-boosters 17% and the top sources 11%. With the thermopile's noise the model
takes 21.1 / 18.6 / 24.2 nV/rtHz at the input (model_res prints it; the thermopile at
the temperature of the corner's phase). model_res runs the model and the decimator
with that noise as one seeded Gaussian until 16 valid readings have come, in each
geometry. The readings' spread lies in the sinc-squared filter's own noise bandwidth:
its triangular weights over two conversions of N = 2^17 periods give 1/(3 N T) =
0.107 Hz, so the spread is scaled by sqrt(0.16 / 0.107) to the 0.16 Hz of the
specification. It reads 22.2 / 20.2 / 21.1 mK rms for the long geometry at 400 uVpp
(stretch row resolution, 50 mK) and 50.8 / 48.4 / 51.6 mK rms for the short geometry
at 330 uVpp (stretch row resolution_short, 50 mK: missed at tt and ff_hot; the CI run
of 7557fc4). The short geometry's
phase moves half as far a degree Celsius (0.121 deg/C) and its EMF is 0.83 times the
long one's, so the same noise weighs 2.4 times as much in Celsius. With 16 readings
the spread itself is uncertain by about 18 %. This is an estimate: ngspice has no
periodic noise analysis, so the chopped circuit's noise is taken from .noise of the
static circuit.

Bitstream error over 64 periods
-------------------------------

The mean of r_0..r_63 from reset reads up to 0.84 count low at the -20 deg end and up
to 0.89 count high at the -60 deg end, against the ideal demodulation mu* of the same
ETF. The front-end lag as the loop demodulates it, 0.393 to 0.434 deg (0.45 to 0.49
count), adds to it low at every phase, and the bench noise about 0.23 deg rms. pdsm_tran
reads -0.305 / -0.305 / -0.694 deg at etf -60 / -43.8 / -20 deg (tt), -0.306 deg at
ss_cold and -0.694 deg at ff_hot, within the 1.5 deg limit (the CI run of 7557fc4).
With the earlier lag of 0.84 to 0.87 deg the -20 deg end read -1.575 deg (failure log,
items 28 and 29). The short geometry's pair spans 33.75 deg, so a count is 0.53 deg;
short_agree reads -0.505 / -0.005 / -0.497 deg at tt / ss_cold / ff_hot (the CI run of
7557fc4; +0.022 deg at tt in the previous round, one count apart, failure log item 70).

Integrating capacitor
---------------------

C_int is 64 pF a side (cap_cmim, eight 8 pF units, the largest unit that the PCell
draws), so the two arrays fill one 4 x 4 common centroid. model_swing measures
64.0 / 70.4 / 57.7 pF at tt / ss_cold / ff_hot on the drawn integrator, from the slope
of vop - von under a known differential current with the real bias. The specification's 3-sigma offset of
1.5 mV gives Gm * 1.5 mV, chopped by CH1, and with the signal and the delta-sigma state
the outputs must stay 150 mV inside the rails. Gm over C_int peaks at the crossing ss, 1.08 V, -40 C
with the passives at bcs (1.75 mS over 57.5 pF). The sizing went 24, 36 and 48 pF as
the model found the worst case (failure log, items 31 and 39), and then 64 pF when the
headroom deck at that crossing read 146.3 mV with +1.5 mV.

The chopped offset integrates to a triangle on the differential state whose corners
fall on the CH1 edges. The comparator decides at tick 31, one tick after the CH1 edge
of the reference that the loop selects most at -60 deg (theta0 = 14), so the triangle
lies on one side of the decision level and costs its whole height: about 0.75 V p-p on
43.2 pF, and 0.56 V on 57.5 pF. Three fixes were weighed, and the larger C_int was
taken:

* A larger C_int scales the whole swing by 48/64. It costs 21,000 um^2 of MIM over
  the sixteen units and nothing in the loop, because a first-order loop with a one-bit
  quantizer does not depend on the integrator's gain.
* A decision instant at the middle of the triangle cannot serve both references,
  because the CH1 edges move with theta (ticks 14 and 30, or 9 and 25), and it would
  move the logic, the flow and the model.
* An auto-zeroed gm-stage removes its own offset, but not the offset in series with
  the thermopile that the headroom rows apply. It adds noise folding against the
  14 nV/rtHz row and a redraw of the core.

A CH2 toggle inverts the drive, so the heater stays low or high for 32 ticks, and the
ETF's transient in that period took the integrator within 140 mV of a rail at the
crossing. The logic holds the integrator in reset through that period, so no swing
figure depends on where the toggle falls. The headroom deck runs 64 periods with
CH2 toggling at period 32, the drawn blocks extracted and the others as schematics
(the core alone drawn before this round's CI), with the bench noise. It prints the smallest distance of either output from a rail in each
CH2 state:

.. list-table::
   :header-rows: 1

   * - run
     - C_int a side
     - corner
     - offset
     - CH2 = 0
     - CH2 = 1
     - headroom
   * - commit ec9e2de
     - 48 pF
     - ss_cold_bcs
     - -1.5 mV
     - 150.75 mV
     - 182.75 mV
     - 150.75 mV
   * - commit ec9e2de, step capped at 100 ns
     - 48 pF
     - ss_cold_bcs
     - +1.5 mV
     - 180.48 mV
     - 146.25 mV
     - 146.25 mV (missed)
   * - commit ec9e2de, step capped at 100 ns
     - 48 pF
     - ss_cold
     - +1.5 mV
     - 303.17 mV
     - 280.18 mV
     - 280.18 mV
   * - commit 0155174
     - 64 pF
     - ss_cold_bcs
     - -1.5 mV
     - 243.76 mV
     - 269.92 mV
     - 243.76 mV
   * - commit 0155174
     - 64 pF
     - ss_cold_bcs
     - +1.5 mV
     - 265.45 mV
     - 242.34 mV
     - 242.34 mV
   * - commit 0155174
     - 64 pF
     - ss_cold
     - -1.5 mV
     - 345.98 mV
     - 361.00 mV
     - 345.98 mV
   * - commit 0155174
     - 64 pF
     - ss_cold
     - +1.5 mV
     - 358.44 mV
     - 342.90 mV
     - 342.90 mV
   * - the CI run of 7557fc4, integrator and comparator drawn
     - 64 pF
     - ss_cold
     - -1.5 mV
     - 345.34 mV
     - 361.77 mV
     - 345.34 mV
   * - the CI run of 7557fc4, integrator and comparator drawn
     - 64 pF
     - ss_cold
     - +1.5 mV
     - 361.79 mV
     - 346.39 mV
     - 346.39 mV

With 48 pF the deck read 282.6 mV at ss_cold with -1.5 mV (the CI run of 58fbae8). The
run of commit ec9e2de at ss_cold_bcs with +1.5 mV and the step capped at 1 us stopped
at 143.6 us with "timestep too small", so the deck now caps the step at 100 ns, which
costs about 28 % more time points (31,302 before, 40,147 to 40,161 after, at
ss_cold_bcs). The runs with the 100 ns cap took 734 to 891 CPU-s and the one with the
1 us cap 827 CPU-s, all on a machine shared with other runs, so these times do not
separate the cap's cost from the load.

model_swing runs both offset signs, a conversion in each CH2 state and 1024 toggles at
as many loop states, in both geometries. With 64 pF it reads 395.8 / 351.1 / 411.2 mV
(long, 400 uVpp) and 419.2 / 380.0 / 434.2 mV (short, 1 mVpp) at tt / ss_cold / ff_hot
(ss_cold on commit 3cdcda4, tt and ff_hot on commit e07edd1, the same circuit). With
48 pF it read 330.0 / 290.2 / 331.1 mV (long) and 361.2 / 328.7 / 361.7 mV (short).
The larger load moves the op-amp's loops little (loops, commit 3cdcda4): the integrator
loop's phase margin is 88.0 / 89.6 / 86.9 deg (89.4 / 91.1 / 88.2 with 48 pF) and the
common-mode loops' worst 71.2 / 73.4 / 67.7 deg (70.6 / 72.8 / 67.0), and opamp_ac's DC gain is unchanged at
74.0 / 75.7 / 71.3 dB.

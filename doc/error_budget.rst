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
42 kHz. fe_ac prints it as gm_us: 1089 / 1046 / 1160 uS at tt / ss_cold / ff_hot.

The specification names 600 uS. The circuit runs at about 1.1 mS because the input
noise row sets it: the pair's drain thermal noise at 125 C falls with its gm, and at
600 uS it alone would use most of the 14 nV/rtHz. Every current-domain figure of the
loop scales with Gm, so the plan's numbers at 600 uS are scaled here by Gm / 600 uS
(1.81 at tt). Input-referred figures do not change.

* Loop margin against a current that CH1 does not chop: the bench ETF's D0 = -7.2 nA
  and D1 = +12 nA at 600 uS become -13.1 nA and +21.8 nA at tt. Input-referred they
  stay 12 uV and 20 uV.
* The unchopped residual row (gm_residual_sigma, 1.7 uV at the input) is 3 nA at
  3 sigma at 600 uS and 5.6 nA at tt.
* The integrator's swing from a chopped input offset grows with Gm (below).

Phase spread of the front end
-----------------------------

fe_ac takes the phase of the output current against the thermopile's EMF, across the
source's two terminals (20 kOhm source, CH1 static): -0.841 / -0.833 / -0.871 deg at
tt / ss_cold / ff_hot. The spread from typical is 31 mdeg (goal 50 mdeg), 0.13 C.
It has two parts, which the bench prints:

* the input pole, 20 kOhm times the input capacitance: -0.716 / -0.699 / -0.744 deg,
  C_in 2.37 / 2.31 / 2.46 pF. The pair's gate capacitance grows with its current, so
  the bias current must stay nearly flat over the corners. The bias cell's resistor is
  rsil (+3100 ppm/K), which cancels most of the temperature rise of its PTAT voltage:
  its outputs are 9.0 / 12.1 / 17.5 uA (startup, three corners), where the first
  cut's rppd gave 6 / 10 / 18 uA and a 70 mdeg spread;
* the gm-stage itself, -0.124 / -0.133 / -0.128 deg: the folding-node conductance
  (20 to 26 uS, loops) against the boosted cascode, whose source impedance is
  inductive above the boosters' crossing (2 to 5 MHz). It grows as the folding
  sources near triode, so they keep at least 50 mV of saturation margin over the
  whole range (rows fold_saturation and fold_saturation_low_hot).

The extracted wiring adds about 9 mdeg at every corner (2.4 pF of wiring in the core,
115 fF on each input) and leaves the spread within 2 mdeg of the schematic's. The
attempts that led here are items 5 and 21 of the failure log.

Residual (unchopped) offset
---------------------------

gm_offset, 40 seeded samples, extracted core: input offset sigma before chopping 0.193 /
0.196 / 0.189 mV (row gm_offset_sigma, limit 0.5 mV; signoff judges tt, the other
corners are from ``make mismatch-corners``). The part that keeps its sign when CH1
changes state, referred to the input, has a sigma of 0.52 / 0.71 / 0.70 uV (project row
gm_residual_sigma, limit 1.7 uV at every corner). Its largest sources, found by
shifting each device's threshold by 1 mV in turn, are the CH1n switches (their
on-resistance mismatch times the 5 uA branch current moves the folding node
differently in the two states) and the N-boosters' cascodes, which sit after their own
folding-node chopper. Both were enlarged (item 22 of the failure log).

At 3 sigma and the worst corner the residual is 2.1 uV, 18% of the 12 uV loop margin
at -60 deg. Within one CH2 state it shifts the 64-period mean by 2.1 uV / 104 uV of a
count range, 1.1 deg (4.7 C) at 3 sigma; the sinc-squared window over both CH2 states
cancels it.

Noise
-----

gm_noise at 125 C, input-referred at 42 kHz, source noiseless: 12.8 (tt), 13.5 (ss),
12.2 (ff) nV/rtHz (limit 14). Largest parts at tt, 125 C (ngspice's per-device
summary of the first cut): the pair's 1/f noise, its drain thermal noise and the
model's 'igig' term, then the folding sources and the top sources. With the
thermopile's 18.2 nV/rtHz (20 kOhm, 300 K) the total is 22 nV/rtHz; chopped by CH1 it
lands at DC: 22 nV/rtHz * sqrt(0.16 Hz) / ((2/pi) * 200 uV * 0.88) = 79 urad =
4.5 mdeg = 19 mK rms (hand estimate of the stretch row; the model that would show it
is not built yet). In the 64-period runs the bench ETF injects 23 nV/rtHz (thermopile
plus the 14 nV/rtHz limit) as one seeded trrandom draw: about 0.23 deg rms on the
mean.

Bitstream error over 64 periods
-------------------------------

The mean of r_0..r_63 from reset reads up to 0.78 deg off at the range ends, always low
at the -20 deg end (up to 0.82 count of 64 there). The front-end lag against the EMF,
0.84 to 0.87 deg, adds about one count low at every phase, and the bench noise about
0.23 deg rms. At -20 deg these leave no room: pdsm_tran at tt and ff_hot with etf -20
deg counts 52 of 64, -1.575 deg against the 1.5 deg limit, and the same tt run
noise-free counts 53, -0.70 deg (failure log, item 28). The budget needs about 0.4 deg
less lag; the rows bitstream and bitstream_tt stand in signoff/pending until then. In
the recorded mismatch runs the residual of one CH2 state adds to this (above).

Integrating capacitor
---------------------

C_int is 24 pF a side (cap_cmim, four 6 pF units). At 1.08 V, slow and cold, Gm is
1.05 mS (fe_ac, ss_cold). The specification's 3-sigma offset of 1.5 mV gives 0.78 uA
a side, chopped: over half a period (11.9 us) a triangle of 0.39 V peak to peak a
side. The signal (200 uV peak) adds 50 mV, the delta-sigma state at most
(D1 - D0) * T / C_int = 33.5 nA * 23.8 us / 24 pF = 33 mV. Each output then spans
about 0.48 V around its common mode of 0.54 V: 0.30 V to 0.78 V, 0.30 V inside the
rails, above the 150 mV row (hand estimate; the headroom bench measures it, README).

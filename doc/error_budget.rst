Error budget
============

The budget converts phase spread, residual offset and noise into degrees Celsius, with
the specification's scale: the ETF's phase moves 40 deg over 165 C, 0.2424 deg/C, so
1 mdeg = 4.1 mK. One count of 64 bitstream samples is 56.25 deg / 64 = 0.879 deg.
Figures are from the schematic netlists, by the bench and corner named; what no run
measured is marked as a hand estimate.

Phase spread of the front end
-----------------------------

fe_ac (schematic, 20 kOhm source, CH1 static): -0.561 deg (tt), -0.443 deg (ss_cold),
-0.708 deg (ff_hot). Spread from typical: 147 mdeg (goal 50 mdeg): 0.60 C.
Its parts, from the same bench with the nodes in between:

* input pole, 20 kOhm times the pair's input capacitance (1.2 to 1.6 pF differential):
  the larger part, and it moves with the pair's inversion level over the corners;
* the folding-node conductance (13 to 28 uS) against the boosted cascode, whose source
  impedance is inductive above the boosters' bandwidth (2.4 to 4.6 MHz): about
  -(g_fold / gm_cascode) * (f / f_booster), tens of mdeg, larger hot;
* integrator virtual ground and CH1 switches: a few mdeg.

The pair's area is set by its 1/f noise (input noise row, below): at W*L 128 um^2 the
lag at tt was 0.10 deg (fe_ac, tt; the other corners were not run then) but the noise
21.8 nV/rtHz. The goal stays open.

Residual (unchopped) offset
---------------------------

gm_offset, tt, 40 seeded samples: input offset sigma 0.232 mV before chopping (row
gm_offset_sigma, limit 0.5 mV); the part that keeps its sign when CH1 changes state,
referred to the input, 1.14 uV sigma (project row gm_residual_sigma, limit 1.7 uV,
which is 3 nA at 3 sigma at 600 uS). At 3 sigma, 3.4 uV. The bench ETF's loop margin
at -60 deg is D0 = -7.2 nA at 600 uS, 12 uV at the input; the residual uses 28% of it,
and shifts one CH2 state by 3.4 uV / 104 uV (D1 - D0 at the input) of a count range,
1.8 deg over 64 periods at 3 sigma (7.6 C); the CH2 pair of conversions cancels it.

Noise
-----

gm_noise at 125 C, input-referred at 42 kHz, source noiseless: 12.4 (tt), 13.1 (ss),
11.9 (ff) nV/rtHz (limit 14). Largest parts at tt, 125 C (the noise bench with ngspice's
per-device summary): the pair, 7.8 nV a device (1/f 5.6, drain thermal 4.8, the
model's 'igig' term 2.6); the folding sources, 3.6 a device; the top sources, 1.7. With the thermopile's
18.2 nV/rtHz (20 kOhm, 300 K) the total is 22 nV/rtHz; chopped by CH1 it lands at DC:
22 nV/rtHz * sqrt(0.16 Hz) / ((2/pi) * 200 uV * 0.88) = 79 urad = 4.5 mdeg = 19 mK rms
(hand estimate of the stretch row; the model that would show it is not built yet).
In the 64-period runs the bench ETF injects 23 nV/rtHz (thermopile plus the 14 nV/rtHz
limit) as one seeded trrandom draw: about 0.23 deg rms on the mean.

Bitstream error over 64 periods
-------------------------------

Quantisation of the mean of r_0..r_63 at most 0.78 deg at the range ends, noise about
0.23 deg rms, the front-end phase 0.44 to 0.71 deg (a lag, so err_deg reads low by it),
the unchopped residual 0 in the transistor runs (no mismatch there). Limit 1.5 deg.

Integrating capacitor
---------------------

C_int is 24 pF a side (cap_cmim, four 6 pF units). At 1.08 V, slow and cold, the
gm-stage's transconductance is 0.80 mS (fe_ac, ss_cold). The specification's 3-sigma
offset of 1.5 mV gives 0.60 uA a side, chopped: over half a period (11.9 us) a
triangle of 0.30 V peak to peak a side. The signal (200 uV peak) adds 40 mV, the
delta-sigma state at most (D1 - D0) * T / C_int = 83 nA * 23.8 us / 24 pF = 82 mV.
Each output then spans 0.42 V about vdd/2 = 0.54 V: 0.33 V to 0.75 V, 0.33 V inside the
rails, above the 150 mV row (hand estimate; the headroom bench measures it, README).
A smaller C_int (16 pF) would leave 0.17 V, too close to the row.

Design failures
===============

Each failure met while designing, with its cause and its fix. Figures name the bench
and corner that showed them (schematic netlists throughout).

gm-stage (pdsm_gm)
------------------

1. **Folding nodes at the rail.** First operating point: the folding nodes sat at 1.09 V,
   the NMOS cascodes cut off. Cause: the tail (W/L 90/1) was mirrored from a 15/2 diode,
   giving 12 units (120 uA) instead of 6. Fix: the tail uses the diode's L (90/2).

2. **Virtual ground stuck low (second operating point).** The CMFB's output CM settled
   at 0.22 V (tt) and 0.27 V (ss_cold) with the NMOS cascodes in triode. Cause: the
   folding sources, drawn with 2 fingers against a 1-finger unit, gave 7% more current
   than their ratio, so the cascode branch needed 7.6 uA where the CMFB could give
   at most about 8 uA; a second equilibrium existed with the CMFB saturated. At ss_cold
   the CMFB's tails went into triode as well. Fix: folding sources drawn as 7 (then 13)
   fingers of the unit's 4 um; CMFB tails at 5 uA with a weak-inversion sense pair
   (tail node 0.3 V up at ss_cold); the top sources' range is twice the branch current.

3. **Unchopped residual 3.4 uV sigma** (gm_offset, tt, 40 samples; row 1.7 uV). Cause:
   the booster offset times the folding-node conductance (about 10 uS; the second review
   of the plan, case 1): on the N side the boosters' own mirror (0.5 uA against 20 uS of
   pair gm), on the P side an unchopped booster offset of 1.4 mV times 0.85 uS. Fix: the
   N-boosters and the P-boosters are chopped by ch1 (input swap and swap at their own
   folding nodes); their mirrors carry 1 uA against 80 uS. Now 1.23 uV (gm_offset, tt).

4. **Input noise 21.8 nV/rtHz at 125 C** (gm_noise, tt; limit 14). Cause: the PMOS
   pair's 1/f noise at 42 kHz in this kit (12 nV/rtHz a device at W*L 128 um^2), ten
   times what the plan assumed, plus a drain thermal noise with gamma near 1 and a
   further 'igig' term of the model. Fix: pair 320/2 um (W*L 640 um^2) at 60 uA a
   device, folding sources 65 uA: 12.4 / 13.1 / 11.9 nV/rtHz (tt / ss / ff at 125 C).

5. **Front-end phase spread above the 50 mdeg goal** (fe_ac, three corners). Cause: the
   pair's input capacitance (1.1 to 2.0 pF differential) moves with its inversion level
   over the corners, and the 20 kOhm source turns that into phase (the input pole is
   -0.47 / -0.33 / -0.60 deg at tt / ss_cold / ff_hot); the folding-node conductance
   against the boosters' finite bandwidth adds about 20 mdeg. Recorded design points:

   a. pair 256/2 um at 30 uA: -0.463 / -0.455 / -0.550 deg, spread 87 mdeg; noise 15.1
      nV/rtHz (row 14): rejected.
   b. pair 320/2 um at 60 uA, chopped boosters, 2 pF compensation (the design now):
      -0.561 / -0.443 / -0.708 deg, spread 147 mdeg (signoff run, CI).
   c. pair 640/1 um at 60 uA (deeper weak inversion, same area): noise 10.4 / 10.9 / 9.9
      nV/rtHz, but -0.296 / -0.135 / -0.516 deg, spread 220 mdeg: not kept.

   Not fixed: the noise row and this goal pull the pair's area in opposite directions
   (see the error budget); open, listed in signoff/pending.

6. **Whole circuit stuck at phi0 at ss_cold** (pdsm_tran, ss_cold: mu_64 = 0, err -6.45 deg).
   Cause: the bias cell gives 0.6 of its typical current at ss_cold; the local
   references were PTAT I*R drops (vdd - vrefp = 0.15 V), so the top sources went into
   triode, the CMFB lost its range, the virtual ground settled at 0.48 V with the NMOS
   cascodes in triode, and about 80 nA of unchopped current ran the integrator into the
   rail. The N-boosters' cascode branch (11% of the sink current) also collapsed there.
   Fix: vrefp, vcm and vrefn from one rhigh ladder (0.78, 0.50, 0.33 of vdd), top sources
   at gm/ID ~17, booster sinks with 20% margin over their pair current.

7. **Booster phase margin 41 to 48 deg** (loops, tt and ss_cold). Cause: the N-booster's
   long mirror (W*L 72 um^2, for matching) has a pole near 1.5 MHz; 1 and 3 pF of
   compensation left the crossing at 1.7 to 3 MHz. First fix, 10 pF on the N-boosters'
   outputs: margins 64 to 68 deg, but the front-end phase fell to -0.82 / -0.75 /
   -1.04 deg (fe_ac, tt / ss_cold / ff_hot): with the boosters crossing at 0.5 to
   0.9 MHz, the folding-node conductance sees an inductive cascode source at 42 kHz.
   Fix kept: the boosters' mirrors are chopped too, so they can be small (2/2 um) and
   fast; 2 pF on every booster output: margins 59 to 63 deg (loops, three corners).

Benches and logic
-----------------

8. **gm_offset: residual equal to the offset.** The first bench averaged the
   input-referred offsets of both CH1 states, which are equal by definition (the gain
   flips with the offset). Fix: the residual is half the sum of the output currents in
   both states, over the transconductance.

9. **pdsm_tran: no balance point.** The ideal-demodulation integrators sat at 2e11 V:
   at the operating point a current source drove 1e15 Ohm. Fix: .ic at zero and a
   1 pF integrator at 1e-6 scale.

10. **loops and fe_ac: integrator railed.** 10 GOhm from each output to its virtual ground
    could not hold the op-amp against nA of gm-stage output offset and leakage (125 C).
    Fix: a purely differential bench feedback low-passed at 1e9 s (open at every
    frequency used), 1e-7 S; at ss_cold Newton also needed initial guesses (.nodeset)
    for the bias cell's nodes ('trouble with node xbias.ng').

11. **pdsm_tran printed no reset state.** `meas ... find v(xtop.vop,xtop.von)` failed:
    the hierarchical nodes are saved as separate vectors. Fix: the difference is a
    vector of its own before the measure.

12. **d_cosim gave no activity.** ngspice's d_cosim maps the first listed input to the
    most significant bit of the vector. Fix: the vectors are listed MSB first.

13. **gm_noise printed nothing.** ngspice's meas does not read a noise plot. Fix: a
    three-point linear sweep whose middle point is 42 kHz.

Bias cell (pdsm_bias, first cut)
--------------------------------

14. **Start-up never turned off.** The first pull-up (0.15/40 um) gave 142 nA, which the
    1/2 um detector could not sink; the injector fed 31 to 316 nA into the core and the
    output moved from 9.3 to 16.1 uA with vdd at ss_cold. Fix: pull-up 160 um long,
    detector 2/4 um; the start-up gate now sits below 20 mV.

15. **Mirror-ratio drift.** With L = 2 um the core-to-output ratio drifted 3.41..4.26 over
    the corners (M1 at Vds = Vgs, the outputs at 2*I*R). L = 4 um: 3.56..4.29. The rest
    stays: the outputs give 6.0 / 10.0 / 18.2 uA at ss_cold / tt / ff_hot.

Integrator (pdsm_integ, first cut)
----------------------------------

16. **Reset held 25 mV (tt), 168 mV (ss_cold).** With vgp-vgn shorted the op-amp still
    held its virtual ground and drove up to its 22 uA sink limit through the output
    short. Fix: a third differential short between the stage-1 outputs during reset.

17. **Reset too slow at ss_cold** (35 mV after one tick with 16/32 um switches). Fix:
    switches 32/64 um: 8.6 mV after one tick.

18. **opamp_ac measured a false crossover** (22 MHz) in the closed integrator. Fix: the
    bench measures the op-amp open loop from its sub-blocks, C_int to an AC ground.

Comparator and CH2 (first cut)
------------------------------

19. **comp_tran: the '1 mV' steps were 0.93 mV**: the inputs had 9 time constants to
    settle after a 300 mV step. Fix: 4 us per decision (13 time constants).

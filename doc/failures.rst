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

5. **Front-end phase spread above the 50 mdeg goal, measured against the wrong
   reference.** The first fe_ac took the phase of the output current against node e, one
   terminal of the thermopile, and printed -0.561 / -0.443 / -0.708 deg (tt / ss_cold /
   ff_hot, spread 147 mdeg). Cause: vcmi, the other terminal, moves 2.7 to 5.7 mV per volt
   of EMF at 42 kHz in quadrature, because the input's capacitive current returns through
   it. Fix: fe_ac takes the phase against the EMF across the source's two terminals and
   prints its parts (input node, gm-stage) and C_in. Against the EMF the first cut read
   -0.790 / -0.767 / -0.860 deg, spread 70 mdeg: input pole -0.694 / -0.655 / -0.748 deg
   (C_in 2.30 / 2.17 / 2.48 pF), gm-stage -0.095 / -0.112 / -0.112 deg. The three design
   points recorded here before this fix (pair 256/2 um at 30 uA, 320/2 um at 60 uA,
   640/1 um at 60 uA) were measured against node e and are withdrawn; see item 21 for
   the attempts against the EMF.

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

Corners, crossings and the drawn core
-------------------------------------

20. **Folding sources out of saturation at 1.08 V and 125 C** (loops at ss and ff with
    1.08 V and 125 C: fold_sat_mv 17 and -17 mV against the 50 mV row). The N-boosters'
    5 uA sinks were in triode as well (-1 mV at ff, 1.08 V, 125 C) and the NMOS cascodes
    kept only 9 to 20 mV. Cause: the bias cell's current rose 1.5x from 27 to 125 C
    (rppd, +170 ppm/K, under a PTAT voltage), so every vbn sink's Vdsat grew while the
    folding nodes sat at 0.33 vdd (0.36 V). Fix: the bias resistor in rsil, whose
    +3100 ppm/K cancels most of U_T's rise (item 21b); every vbn sink at half the current
    density (the unit diode and the folding sources twice as wide); the virtual ground
    raised from 0.50 to 0.58 vdd, the room taken from the PMOS cascodes. Smallest margins
    at the crossings after the fix: folding sources 66 mV, NMOS cascodes 66 mV, booster
    sinks 67 mV (schematic, a copy of fe_ac with operating-point prints); the project row
    fold_saturation_low_hot now holds the crossing.

21. **Front-end phase spread against the EMF, 70 mdeg** (fe_ac, three corners; goal 50 mdeg
    on the extracted core). Cause: the pair's input capacitance grows with its current,
    and the bias current was 0.6x / 1x / 1.8x at ss_cold / tt / ff_hot. A run with the
    gm-stage fed from a bench current held at 10 uA over the corners gave -0.790 / -0.806
    / -0.795 deg (16 mdeg), so the spread follows the bias current. Attempts aimed at the
    spread, each at tt / ss_cold / ff_hot (schematic):

    a. The pair's geometry at the same area, bias unchanged: 640/1 um gave -0.670 / -0.657
       / -0.760 deg (90 mdeg); 160/4 um gave -0.911 / -0.898 / -0.962 deg (51 mdeg) at
       559 uS, which loses the noise row. Not kept.
    b. The bias cell's resistor in rsil (+3100 ppm/K) instead of rppd: outputs 0.73x /
       1x / 1.47x, -0.792 / -0.784 / -0.836 deg (44 mdeg); noise 13.9 nV/rtHz at ss and
       125 C once combined with the changes of item 20.
    c. b with the changes of item 20 and 15% more bias current (for the noise row):
       -0.807 / -0.801 / -0.835 deg, spread 29 mdeg; input node -0.717 / -0.706 / -0.744
       deg (C_in 2.37 / 2.33 / 2.46 pF), gm-stage -0.090 / -0.095 / -0.091 deg; noise
       12.8 / 13.5 / 12.2 nV/rtHz (fe_ac and gm_noise through signoff sim, three corners).
       Kept; the goal is judged on the extracted core.

22. **Unchopped residual 2.06 uV sigma at tt** (gm_offset, 40 samples, schematic, after
    items 20 and 21c; row 1.7 uV; the first cut read 2.39 and 2.56 uV at ss_cold and
    ff_hot). Cause, found by shifting each device's threshold by 1 mV in turn and
    weighting by its own sigma: the CH1n switches (4/0.13 um, 5.4 mV sigma), whose
    on-resistance mismatch times the 5 uA branch current moves the folding node
    differently in the two CH1 states, and the N-boosters' cascodes (8/1 um), which sit
    after the boosters' folding-node chopper. Fix: CH1n switches 16/0.13 um, booster
    cascodes (and their bias replica) 16/2 um. Now 0.52 / 0.71 / 0.70 uV at tt / ss_cold /
    ff_hot (make mismatch-corners, 40 samples, extracted core, doc/mismatch.rst).

23. **Booster phase margin 52 deg at ff_hot on the extracted core** (loops; 59 deg on the
    schematic before the booster cascodes grew). Cause: the 16/2 um cascodes and the
    core's wiring add capacitance at the N-boosters' internal nodes, which lowers their
    second pole. Fix: 3 pF instead of 2 pF on the N-boosters' outputs: 60 / 63 / 60 deg
    (tt / ss_cold / ff_hot, extracted). The gm-stage's own phase grows by 33 mdeg at
    every corner and the spread stays at 31 mdeg.

24. **First drawings of the core failed DRC** (KLayout deck through signoff). Minimum
    area on Metal3 and Metal4 (M3.d, M4.d): single-channel spines and the capacitor via
    pads were too small, so those spines were dropped and the pads enlarged. Spacing
    (M3.b, V2.b): outer spines met risers at the ends of their first and last rows, so
    spines now clear every row they touch. MIM spacing (M5.b): a 1.4 um item gap left
    the capacitor plates 0.20 um apart, so capacitors get their own spacing. Metal2
    minimum area (M2.d): a track with one riser was too short for a 5-finger pair, so
    tracks have a minimum length.

25. **A floating Metal2 track in the extracted core** (net_16_56_185_55_m2 in the
    extraction; LVS still matched, because the track touched no device). Cause: the
    map of twin nets in layout/gm_core.py was one-way, so one half drew a track that
    nothing joined. Fix: the map is symmetric.

26. **LVS refused the core while it held estimated wire loads**: the seven cparasitic
    elements of the schematic are ideal and cannot be drawn. Fix: the drawn core loses
    them; its extraction gives 2.4 pF of wiring (fx and fy 174 and 180 fF, tail 222 fF,
    inp and inn 115 fF each, against 30 to 40 fF estimated).

27. **P-boosters' input pair in triode at ff and 125 C** (a copy of fe_ac with
    operating-point prints: Vds - Vdsat of the P-booster pair -158 mV at ff_hot, 37 mV at
    tt; loops gave the P-boosters 20 to 26 dB of DC loop gain at ff and 125 C, against
    43 dB at ss_cold). Cause: the pair's source sits at 0.78 vdd minus its Vgs, which
    falls at ff and 125 C, while the top sources' I*R drop (2 uA through 150 kOhm of
    rppd) left their folding nodes 0.39 to 0.47 V below vdd there. Fix: the pair 4/1 um
    instead of 16/4 um (same W/L, a higher Vt), and the drop cut to 91 kOhm (0.22 V at
    tt). Margins now 8 to 15 mV at ff, 1.08 V, 125 C and at least 53 mV elsewhere; the
    top sources keep at least 52 mV. No row and no front-end phase moved (fe_ac equal in
    its fourth digit), because the P-boosters' gain reaches the phase only through the
    PMOS cascodes' output resistance.

28. **Bitstream error -1.575 deg at etf -20 deg** (pdsm_tran at tt with etf -20 deg and at
    ff_hot, CI run of this round; limit 1.5 deg; the first landing read -0.68 deg). Both
    runs count 52 of 64 against mu* = 0.8405. The same bench at tt noise-free counts 53
    (-0.70 deg), and the first landing's circuit with this round's bench counts 52 too
    (-1.575 deg), so the seeded noise draw, which changed with the noise source's step,
    moves the count. Cause underneath: at this end of the range the mean of r_0..r_63
    from reset can read up to 0.82 count low, and the front-end lag against the EMF
    (0.84 to 0.87 deg, about one count, where the first landing's budget held 0.44 to
    0.71 deg measured against the wrong reference) takes another count, so a noise
    excursion of a fraction of a count crosses the limit. Fixed in item 29.

Input pair, model and logic
---------------------------

29. **Front-end lag against the bitstream row, three attempts** (item 28). The lag is
    mostly the input pole, 20 kOhm times the pair's 2.35 pF, and the noise row (14
    nV/rtHz at 125 C) holds the pair's area up. A noise breakdown of gm_noise (each
    device's share of .noise, ss_cold at 125 C) gave the pair 46%, the folding sources
    24%, the N-boosters 17% and the top sources 11%, so most of the noise is referred
    through Gm and falls as Gm rises. Attempts, fe_ac and gm_noise on the schematic,
    tt / ss_cold / ff_hot:

    - pair 160/2 um (area halved, Gm 843 uS): lag -0.50 / -0.50 / -0.51 deg, noise 16.9
      / 17.7 / 16.3 nV/rtHz. The noise row fails.
    - pair 320/1 um (area halved, Gm 1360 uS): lag -0.46 deg, noise 13.8 / 14.4 / 13.2.
      The noise row fails at ss_cold.
    - pair 400/1 um (area 400 um^2, deep weak inversion, Gm 1435 uS): lag -0.53 / -0.53
      / -0.56 deg, noise 12.7 / 13.3 / 12.0. With C_int 30 pF the whole circuit at tt
      and ff_hot, etf -20 deg, counts 53 of 64 with the bench noise (-0.70 deg), and
      headroom at ss_cold reads 175 mV (extracted core).

    Fix: the pair 400/1 um, with C_int and the N-boosters' compensation changed as in
    items 30 and 31. On the extracted core the front end reads -0.555 / -0.549 / -0.586
    deg and the spread 30 mdeg.

30. **N-booster phase margin 55.6 deg at ff_hot** with the wider pair (loops, extracted
    core; 59.7 deg before). Cause: the pair's drains add capacitance on the folding
    node, which sets the booster loop's second pole. Fix: 3.7 pF instead of 3 pF on the
    N-boosters' outputs (60.8 deg). Its cost is a slower booster, which raises the
    gm-stage's own phase at hot corners (item 32).

31. **Integrator swing at ff_hot 142.8 mV from the rail** (headroom deck at ff_hot,
    extracted core, C_int 24 pF; the model's model_swing read 146.7 mV). It was found
    by the model, because the locked headroom row runs at ss_cold only. Cause: Gm 1160
    uS against C_int 21.6 pF (cap bcs) takes 61 mV a tick from the 1.5 mV offset, and
    the output common mode sits 20 mV above vdd/2. With the new pair (Gm 1528 uS at
    ff_hot) it would have been worse. Fix: C_int 36 pF a side (six 6 pF units). The
    model then read 209 mV at ff_hot and 239 mV at ss_cold, and the headroom deck 235
    mV at ss_cold. C_int is now 48 pF (item 39).

32. **Front-end phase at ff, 1.08 V, 125 C** (a crossing outside the locked corners, fe_ac
    on the extracted core): 69 mdeg from typical with the new pair and 3.7 pF (-0.624
    against -0.555 deg), 60 mdeg with the new pair and 3 pF, 60 mdeg with the old pair.
    Cause: the gm-stage's own phase is about the folding-node conductance over the
    boosted cascode's admittance, and both the conductance (34 against 25 uS) and the
    booster's slower crossing act there. Attempts on the NMOS cascodes (fe_ac on the
    schematic, tt and ff at 1.08 V, 125 C): 16/1 um 59 mdeg, 32/1 um 54 mdeg, 16/0.5 um
    51 mdeg, 32/0.5 um 48 mdeg. Fix: the NMOS cascodes 32/0.5 um (gm/ID about 25). On
    the extracted core the crossing reads 48 mdeg (-0.558 against -0.510 deg), the
    locked corners' spread 20 mdeg, and the booster margins rise to 62 deg or more,
    because the cascode's larger gm also moves the booster loop's second pole up.

33. **Model too slow in Icarus** (8,000 ticks a second, about 9 minutes a conversion).
    Cause: the noise generator ran every tick even when off, and the ETF's areas were
    function calls in continuous assignments. Fix: noise drawn only when on, and the
    ETF areas as linear weights computed once; 4096 periods take 4.4 s.

34. **Model mu 0.381 against 0.412 at tt.** Cause: a start-up race, where an
    ``always @(delay)`` block missed the delay set at time 0. Fix: ``always_comb`` with
    every input passed as an argument.

35. **Constant noise in Verilator.** A package function with an ``inout`` argument did
    not write its state back, and Icarus rejects such ports. Fix: pure functions on the
    generator's state.

36. **Model test reference flipped a decision.** A Python reference of the loop at 64
    steps a tick flipped one marginal decision. Fix: 256 steps a tick agree bit for bit.

37. **225 hold buffers in the first flow run.** Cause: the 0.2 ns clock uncertainty
    applied to hold as well as setup, and rst_n's removal checks. Fix: uncertainty 0.2
    ns for setup and 0.05 ns for hold, and a two-flop reset synchroniser in
    pdsm_digital: 3 hold buffers.

38. **Logic testbench slow in Icarus** (824 CPU-s for one full-ratio run). Cause:
    automatic function calls on every tick, and the model's arithmetic. Fix: static
    tasks and one vector comparison a tick; the full-ratio runs use Verilator (44 s),
    and the Icarus runs use a ratio of 2^8.

39. **Integrator swing at the crossing ss, 1.08 V, -40 C with the passives at bcs**
    (model_swing, extracted core, C_int 36 pF): 75.5 mV from the rail, and 111.7 mV at
    ff, 1.32 V, -40 C. The crossings had never run the swing, because the headroom
    deck is a whole-circuit run. Cause: cold and with the bias resistor at bcs the bias
    current is high, and the pair in weak inversion gains gm as the temperature falls,
    so Gm reaches 1.75 and 1.93 mS there while C_int is at its bcs low (32.4 pF). The
    specification sizes C_int at 1.08 V, slow and cold, which this crossing is too.
    Fix: C_int 48 pF a side (eight 6 pF units): 191 and 247 mV, and 313 to 331 mV at
    the locked corners. model_swing is now one of the crossings' benches.


Margins, logic and the second geometry
--------------------------------------

40. **Logic outputs behind an inverter after synthesis.** With every clocking output
    registered (design review M4), the stock synthesis put an inverter after ``drive``
    and ``int_rst``, and global placement buffered every output port. Cause: both reset
    to 1 and the library's only set flip-flop is a scan cell, so they were mapped as a
    resetting flip-flop with an inverted output. Fix: ``flow/cells_dff.v`` maps a
    set-on-reset flip-flop to ``sg13g2_dfrbp_1`` with D inverted and Q_N on the port,
    and ``BUFFER_PORTS_ARGS = -inputs`` buffers the inputs alone (flow: flop_outputs 5).

41. **A port behind a buffer after merging.** Yosys merged the ``period_end`` register
    with ``cmp_clk``'s (same D input, keep attributes ignored), so one of the two ports
    was driven through a buffer. Fix: ``period_end`` is ``cmp_clk``, and ``ch2`` is its
    own state flip-flop.

42. **Model strobe states apart from the transistors' by 69 %** (model_agree, tt,
    extracted core, first run of model_state_error). The model's bits split from the
    transistors' at period 32 by one marginal decision, and before that the two
    states drifted apart by 0.120 mV a period, the same sign with either reference.
    With the transistors' references replayed in the model the error was still 18.4 %.
    Cause: the model took the front end's phase from the ac run with CH1 held
    (-0.509 deg), where the loop sees a lag of 0.42 deg; a quadrature run with a sine
    EMF read 0.556 deg, and a DC input read a 48 ns current reversal, so neither
    held-CH1 ac nor a sine stands for the loop. Fix: the model's lag comes from two
    block runs on the bench ETF at the corner's phase with each reference held
    (model_params, the integrator's step a period with each reference gives the
    balance mu, and the lag is the EMF delay at which the ideal mu* equals it):
    0.424 deg at tt, and the replayed states then differ by 0.53 % (same
    whole-circuit run). The state comparison replays the transistors' references,
    so that a marginal decision cannot split the paths.

43. **Whole-circuit run at 800 to 1030 CPU-s** (pdsm_tran, 64 periods, extracted core;
    nine such runs took 230 of CI's 262 CPU-minutes). A profile of an 8-period copy at
    tt: device load 85 % of the time, 2.8 Newton iterations a point, 19 % of the steps
    rejected by the truncation test, and 23 % of the steps under 10 ps. Causes: the
    PULSE edges of the bench's ideal demodulation references fell femtoseconds after
    the bench clock's events, and each restarted the step from about 1 fs (about 20
    points an edge, four edges a period); and with XSPICE devices present ngspice cuts
    trtol from 7 to 1 for the whole circuit. Attempts on the 8-period copy (CPU-s,
    bits against the base): base 152; KLU 139, same bits; trtol 7 (``set xtrtol=7``)
    109, same; references from the bench clock (``d_fdiv``) 146, same; all three 86 to
    97, same, with the strobe states within 0.03 mV; trtol 15 was 75 but goes past
    ngspice's own default, so it was not taken. Fix: the three together. On 64
    periods with noise, run in pairs: tt 1033 to 601 and 902 to 569 CPU-s, ss_cold
    1017 to 582, ff_hot 947 to 578 (37 to 43 % less), 30,000 instead of 52,000
    accepted points, the same bits at the three corners, err_deg within 0.005 deg.
    The goal of 480 CPU-s is not met.

44. **Op-amp stage 1 in triode at 1.08 V and 125 C** (design review M2). Biased by the
    bias cell's 17.3 uA at ff, 1.08 V, 125 C instead of an ideal 12 uA, the stage-1
    cascodes sat 85 mV in triode and the op-amp gave 61.8 dB. Cause: between the
    virtual ground (0.58 vdd) and the stage-2 gate, a pair, a cascode and a load do not
    fit at 1.08 V with 50 mV over Vdsat each. Fix: stage 1 is a plain NMOS pair
    (16/2 um) with long PMOS loads (12/4 um), and the gain the cascode gave comes from
    stage 2: PMOS 96/2 um into a cascoded NMOS sink (83.2/2 um under an 80/1 um cascode
    whose gate is a narrow diode at 20 times its density). opamp_ac now runs on
    pdsm_bias: 74.0 / 75.7 / 71.3 dB, and every stage-1 device keeps 132.7 / 109.8 mV
    over Vdsat at ss and ff, 1.08 V, 125 C (loops; CI run of 58fbae8). The planted
    fault of the earlier stage-1 cascode was planted again on the stage-2 cascode's
    diode.

45. **gm-stage stacks under 50 mV at 1.08 V and 125 C** (design review M3). At ff,
    1.08 V, 125 C the N-booster's output cascode sat at its floor, its sinks kept 61 to
    67 mV, the P-booster pairs 8 mV and the top sources 38.5 mV; no bench measured
    them. Cause: the reference ladder and the booster devices had been set for the
    folding sources alone. Fix: the ladder's split set at that crossing (vrefp 0.76,
    vcm 0.555, vrefn 0.33 of vdd), the P-boosters' top-source drop 0.24 V, the
    P-booster pairs 1.4/0.35 um and the NMOS cascodes 16/0.25 um for their higher Vt,
    the N-booster pairs 45/1.4 um in three fingers and their mirrors 4.2/1.4 um; loops
    measures every device of the stacks. The smallest margin is 95.9 / 67.0 / 72.4 mV
    at the corners and 65.6 / 59.5 mV at ss and ff, 1.08 V, 125 C, and the front-end
    phase spread 17.5 mdeg (CI run of 58fbae8).

46. **Op-amp without a stage-1 cascode lost its gain** (first cut of item 44): 59.3 dB
    at tt and 56.3 dB at ss and ff, 1.08 V, 125 C; 62.3 / 59.1 / 59.1 dB with a 32/4 um
    pair and a 48/1 um stage 2 (opamp_ac, schematic). Cause: the kit's lv NMOS has a
    gds/ID of about 0.6 /V in weak inversion at every L from 0.5 to 8 um, so an
    uncascoded NMOS drain on a high-impedance node holds a stage near 30 dB. Fix: the
    cascoded stage-2 sink, stage 2 at L = 2 um and CMFB sense resistors of 3.7 MOhm.

47. **Stage-2 cascode gate from a long diode.** With 1/4 and 0.7/4 um diodes the gate
    moved 80 mV over the corners, because the diode runs in strong inversion and its Vgs
    follows the mobility: the sinks kept 45 mV at ss, -40 C, or the cascode went 42 mV
    into triode at ff, 1.08 V, 125 C (loops). Fix: the sinks at a quarter of bn's
    density from their own diode, and a 0.5/1 um diode for the cascode gate.

48. **N-booster pair widened to 128/2 um to keep its tail saturated** (item 45):
    pm_boost fell to 45 deg at ff_hot (loops, extracted core). Cause of the tail's
    trouble: the pair was one 32 um finger, and the kit's PMOS model reads about 85 mV
    more Vsg on one 32 um finger than on 16 um fingers at the same W/L. Fix: 45/1.4 um
    in three 15 um fingers at the old area, and 4.2/1.4 um mirrors (pm_boost 60.4 deg
    at ff_hot, 58.0 deg at the worst crossing).

49. **gm_offset's servo at ss_cold.** With a 100 uS differential servo the operating
    point converged only through the transient fallback; the servo's 1 F capacitor then
    held it at zero and the outputs stood 30.7 mV apart. Fix: 10 uS a side, which
    converges through gmin stepping at every corner and crossing, and dc sweeps in
    place of repeated operating points.

One whole-circuit run a corner
------------------------------

50. **Model states 35 % from the transistors' once fed the bench noise** (pdsm_tran at
    tt, extracted core, the model replaying the transistors' references: state_error_pct
    34.6, where the noise-free comparison had read 0.6). Cause: the model's logic
    releases the integrator reset at tick 36 and the transistor bench's at tick 34,
    because the bench clock and the model's clock start two ticks apart; the bits do not
    see it, but a record read by absolute tick fed each tick the noise of two ticks
    later. Trying each shift of -2 to +2 ticks and both signs on the same run gave 0.94 %
    only at two ticks. Fix: the model logs the time of its reset release and the bench
    moves the record by the difference of the two release ticks. The same run then reads
    0.94 % at -43.8 deg, 1.07 % at -60 deg and 0.35 % at -20 deg, 0 counts at all three.
    The record's last tick was first dropped too, because ngspice stops at the stop time
    as it prints it (six digits, 1.2 ns before the tick's end); a tick that ends within
    1 % of the stop time now counts, and the model stops if a strobe follows a tick
    without input.

51. **The reduced core drifts from Magic's netlist over 64 periods** (pdsm_tran's deck at
    tt with its bench noise, run by hand on both netlists: Magic's extraction of the
    core with 286 MOS instances, 601.1 CPU-s and 31,108 points; the reduced one with
    111, 390.2 CPU-s and 32,180 points; one run each, alone, on a machine loaded six to
    eight deep). The strobe states move apart by about 20 uV a period, 1.37 mV at strobe
    63 (noise-free: 2.05 mV), against the 0.2 mV that an 8-period copy had shown. In the
    noisy run bits 22 and 23 traded places, where the state lay 0.8 mV from the decision
    level; the mean is the same. The static offset is the same on both netlists (gm_offset
    at tt: -3.033 and -3.038 uV), and a reltol of 5e-5 moves the states by under 7 uV, so
    the drift is no numerical error: about 1.5 fC a period on C_int comes from the
    switching run. Its cause was not found; the kit's multi-finger junctions of the
    merged instances are the suspect. Kept: the reduced netlist, because the drift is
    60 pA of unchopped current against a loop margin of 7.2 nA, and its bits agree.

52. **Whole-circuit run over its 300 CPU-s goal with the reduced core** (8-period copy of
    pdsm_tran at tt, reduced core, bench noise: 4,594 points, 60.4 CPU-s on the loaded
    machine). The time points fall at the comparator's strobe and the CH1 edges, which are
    the circuit's own, and at the bench noise's step at every tick, about five points a
    quiet tick; the bench clock, the bridges and the references cost none. Attempts:
    reference edges of 2 ns, the unused pend output left digital and maxord 3 changed
    nothing; a ring clock in place of d_osc found no operating point at dclk; a
    noise-free run with no noise steps made Icarus report time reversal and stop with
    "timestep too small", because those steps are the breakpoints that hold the
    co-simulation to the ticks; reltol 1e-3 (tt) and 5e-4 (ss_cold) stopped with
    "timestep too small" in the first 0.5 us; reltol 2e-4 moved a strobe state by
    0.218 mV over 64 periods. Kept: reltol 1.5e-4 in the whole-circuit decks, 7.9 % fewer
    points (64 periods at tt: 29,624 points, 331.7 CPU-s, same bits, strobe states within
    0.105 mV; 8 periods at ss_cold and ff_hot: 5.7 and 6.6 % fewer, same bits). The goal
    of 300 CPU-s is not met.

53. **Integrator 146.25 mV from a rail at the worst crossing** (design review Q7;
    headroom at ss, 1.08 V, -40 C with the passives at bcs, +1.5 mV, 64 periods with
    CH2 toggling at period 32, bench noise on, extracted core; 180.48 mV with CH2 = 0,
    146.25 mV with CH2 = 1; -1.5 mV gave 150.75 mV). Cause: the chopped 1.5 mV offset
    integrates into a 0.75 V p-p differential triangle on 43 pF at Gm 1.75 mS, whose
    corners sit on the CH1 edges; the decision falls at tick 31, one tick after an edge,
    so the loop holds the triangle on one side of the decision level and the outputs
    swing its whole height one way. Three fixes were weighed. A decision instant that
    centres the triangle cannot serve every reference, because the CH1 edges move with
    the reference (ticks 14 and 30 or 9 and 25, and 11 and 27 or 8 and 24 in the short
    geometry). Auto-zeroing the gm-stage removes its own offset but not the bench's
    input offset that the rows place in series with the thermopile, adds noise folding
    against the 14 nV/rtHz row and means redrawing the core. Fix: C_int 64 pF a side,
    eight units of 8 pF (72.9 um, the PCell's largest), which keeps the 4 x 4 common
    centroid of the plan and costs about 21,000 um^2 more MIM; a first-order loop with
    a one-bit quantizer does not depend on the integrator's gain. Now 242.34 mV (+1.5 mV)
    and 243.76 mV (-1.5 mV) at that crossing, 342.90 and 345.98 mV at ss_cold (headroom,
    extracted core, before the supply ramp and the reduced extraction).

54. **headroom stopped with "timestep too small" at 143.6 us** (ss_cold_bcs, +1.5 mV,
    48 pF), at a clock edge of tick 31, with a last step of 1.25e-18 s. The same stop
    came back twice this round: short_agree at ss_cold (191.2 us, tick 257, the reduced
    core) and, under the planted C_int fault, the demodulation deck gm_demod_9 at ff_hot
    ("trouble with node xbias.ng"). Cause: where Newton fails at an edge, ngspice cuts
    the step eightfold until it falls under the least step, 1e-11 of the step cap; with
    a 1 us cap that is 1e-17 s, and 1.25e-18 s is its eighth. Why Newton fails there was
    not found. Fix: the step capped at 100 ns in every whole-circuit deck and in the
    demodulation decks, so the least step is 1e-18 s and the runs get through; every
    run since has finished. It costs about 28 % more time points, most of them cheap
    (pdsm_tran at tt, alone: 305 CPU-s and 29,663 points with a 1 us cap; short_agree
    at ss_cold: 306 CPU-s and 38,416 points with 100 ns).

55. **The planted C_int fault stopped being caught.** With 64 pF a side, C_int of half
    the units (32 pF) keeps model_headroom at 166.6 mV at ss_cold. The fault was planted
    again as every unit drawn at half its side (36.45 um, 16 pF a side): 7.1 mV.

56. **loops' integrator wire loads were those of the 24 pF arrays** (20 and 120 fF).
    They now match the cell (53 and 320 fF): pm_integrator 88.0 / 89.6 / 86.9 deg and
    pm_cm 71.2 / 73.4 / 67.7 deg at tt / ss_cold / ff_hot.

57. **No DC operating point of the whole circuit** (design review Q4; op decks of the
    whole circuit at tt and ss_cold with static controls, blocks left out one at a
    time). Three causes, none of them a fault of the circuit. Before the logic's first
    event every bridge output is 0, so int_rst is low and the integrator is out of reset:
    its virtual grounds are then held apart at DC only by the boosted cascodes' output
    resistance (about 200 MOhm) and the op-amp multiplies their difference by about
    75 dB, where gmin and source stepping fail (with int_rst high and the comparator left
    out, gmin stepping converges at both corners). The comparator's SR latch has three
    equilibria with its clock low; at ss_cold gmin stepping settled on the unstable
    midpoint (qi = qbi = 0.556 V). And the CH1 chopper nodes have no DC path at Newton's
    first guess (item 58). Fix: every whole-circuit run starts from a supply ramp with
    uic, 0 to vdd in two ticks (1.49 us), 0.37 us before rst_n is released; the logic
    raises int_rst within 20 ns, and while the supply rises only int_rst (into gates)
    and the bench's drive are high. The ETF's poles start at the drive's low level, as
    the DC point held them. At tt the run gives the same bits, err_deg, reset state and
    power as from the DC point (pdsm_tran: -0.2999 deg, 0.0031 mV, 0.43093 mW); an
    8-period copy moved the strobe states by 0.9 uV at tt and 2.4 uV at ss_cold, where
    the old start had come from the transient fallback.

58. **Demodulation decks without an operating point at some ETF phases** (design review
    Q8; short_agree at tt, short geometry at -15 deg: "Transient op" and a singular
    matrix at xgm.xcore.xpbb_mb in gm_demod_11). Cause: at the zero first guess the
    local CH1 drivers' c and cb are both 0 V, so every chopper switch around the
    P-boosters' chopped mirror and input nodes (xpbb_mb, xpba_ma, xpbb_gb) is off and
    those nodes have no DC path; the ETF phase only decides, chaotically, where the
    stepping fails. A nodeset of c = 0 and cb = vdd made that operating point converge,
    still only by gmin stepping, with the same states at periods 2 to 4 as a ramp start.
    Fix: the two demodulation decks start from the same supply ramp with uic. The lag
    then reads 0.411 to 0.420 deg at tt over -60 to -20 deg (long geometry) and 0.409
    to 0.414 deg over -30 to -10 deg (short), and 0.390 to 0.399 deg (ss_cold) and
    0.431 to 0.443 deg (ff_hot) at both ends of each range; -15 deg in the short
    geometry at tt, which had failed, reads 0.409 deg.

59. **gm_offset_sigma rose from 0.150 to 0.228 mV on the reduced core** (gm_offset, tt,
    40 seeded samples, CI run of 5a92469; the same run on Magic's netlist of the core,
    in a copy without the extracted key, reads 0.1496 mV, and the residual 0.412 uV on
    both). Likely cause, read from the kit's mismatch model: the threshold and mobility
    draws of an instance scale with 1/sqrt(w l) of the whole instance, but the width and
    length draws (4 nm and 2 nm) are one absolute draw an instance. Magic's netlist gave
    every finger its own length draw, which averages over the fingers; a merged
    instance takes one draw for all of them, as a multi-finger device of a schematic
    does. At L = 1 um a 2 nm draw moves the pair's current by 0.2 %, about 70 uV of
    offset a side in weak inversion, and the top and folding sources add less. Kept: the
    reduced netlist, because it models the fingers as the kit models a multi-finger
    device and reads the higher offset; the row holds with 0.228 mV against 0.5 mV.

60. **The comparator's offset deck stopped at a crossing.** To save 15 to 20 CPU-s in every
    set of the model's block runs, the deck's step was freed from 2 ns to 50 ns, which
    kept the same 41 decisions at tt and at the three corners in CI. At ff, 1.32 V,
    -40 C (make crossings, model_swing) it stopped with "timestep too small" at 38 us,
    with a last step of 6.25e-20 s, an eighth of the least step that a 50 ns cap gives
    (the mechanism of item 54). Fix: the step held at 2 ns again, as in every earlier
    crossing run.

Drawn integrator
----------------

61. **Metal2 pads under the minimum area** (DRC M2.d, 40 places, first draw of
    pdsm_integ). The source and drain straps of one-finger devices were cut 0.15 um past
    the contact (0.3 x 0.3 um) and the resistor heads had 0.3 x 0.3 um via pads, under
    the 0.144 um² that Metal2 needs. Fix: straps reach 0.25 um past their end contacts
    (0.5 x 0.3 um), as in the core, and the heads' pads are 0.4 x 0.4 um.

62. **TopVia1 too close to the edge of TopMetal1 at the vss strips** (DRC TV1.d, 16
    places). The tie that joins a strip's two plates ended 0.39 um past its TopVia1,
    against 0.42 um. Fix: the TopMetal1 of each tie reaches 0.59 um past the via.

63. **C_int channels too narrow for small units** (DRC TM1.b, 56 places, in the copy
    with 36.45 um units). The kit's cmim PCell insets the top plate 0.54 um inside the
    MIM at 72.9 um but draws it 0.045 um past the MIM at 36.45 um, so a channel sized
    for the large unit left 1.56 um between a plate and the next track. Fix: the
    channel width is taken from the unit's own top plate, 9.2 um at least, which keeps
    1.64 um for any unit size.

Drawn comparator
----------------

64. **Wrong decisions at ±1 mV on the first extraction** (comp_tran on Magic's netlist, 4
    errors at ss_cold and at ff_hot; at tt the run stopped with "timestep too small" at
    3.95 us on node ap). Cause: the clock coupled 0.99 fF to oa and 1.65 fF to ob. Its
    track beside oa ended at the tail's gate, the one beside ob ran on to the outer
    precharge gates, and the output inverters stood side by side, so na coupled to both
    oa and ob. Fix: the tail drawn with a gate contact on each side, and both clock
    tracks drawn over one span. Errors fell to 0 at the three corners and the tt run
    completed.

65. **Trip point 0.25 to 0.85 mV off the schematic's** (a hand-run deck outside signoff:
    the input ramped from -2 to +2 mV in 0.1 mV steps through CH2, one decision a
    microsecond, on Magic's netlist; ff_hot, where the schematic trips between 0 and
    +0.1 mV). Cause: near metastability, na and nb rise together and kick oa and ob
    through their couplings, which differed (0.45 against 0.50 fF, with loads of 4.8
    against 3.3 fF on na and nb). Any clock imbalance also counts: 0.03 fF more on ob
    moved the trip point by -0.5 mV, and 0.35 fF more on oa put it beyond +2 mV. Fix:
    the output inverters and the two NOR2 drawn as mirror images about the StrongARM's
    axis, oa and ob run between two vss shields, and the clock runs beyond each shield.
    The clock then coupled 2.163 and 2.168 fF, and with the two-finger tail of item 66
    the trip point was in the schematic's 0.1 mV step at tt, ss_cold and ff_hot.

66. **The model's comparator deck stopped with a two-finger tail** (model_swing at tt, in a
    merge of this branch with the drawn integrator: "timestep too small" on node ap at
    2.0 us, a clock fall, on the reduced netlist; at 24 us on the flat schematic). The
    tail had been drawn in two fingers to put its drain on the axis. The same deck ran
    with the tail in one finger, with rshunt = 1e12, or with a 1 ns step, so the cause
    is taken to be numerical. Fix: the tail is one finger again. Its drain sits 0.26 um
    off the axis, which moves the trip point to +0.1 to +0.2 mV at ff_hot and ss_cold and
    +0.2 to +0.3 mV at tt, against 0 to +0.1 mV on the schematic.

Redrawn gm-stage core
---------------------

67. **Clock coupling on one half of the drawn core** (design review M8; Magic's
    capacitance extraction of the core, c and cb together). gpa saw 6.52 fF and gpb
    1.82 fF, gna 3.61 fF and gnb 4.83 fF, the P-boosters' ga 2.91 and 1.35 fF. The
    folding sources' centroids lay 1.9 um apart and the pair's outer units faced a tie.
    Cause: the layout script routed by sort order through a generic channel router, so
    each ch1 inverter was split over two rows and c and cb ran wherever the sort put
    them, unshielded; the centroid generator filled spare slots with dummies, which moved
    the folding sources' centroids apart.
    Fix: the script was rewritten with an explicit placement and track table. The local
    driver sits on the axis, c and cb run as a pair between vss shields at the bottom of
    every channel and up the axis, every A device is mirrored with its B twin, the pair
    and the folding sources are common-centroid arrays with dummies at both ends and ties
    outside (the script checks that the centroids coincide), and the supplies run on
    4 um rails of Metal3 and Metal4 with 1.2 um tracks. The same extraction now gives
    3.72 fF at gna and at gnb, 1.78 and 1.77 fF at gpa and gpb, and 2.62 fF at both ga.

68. **Residual bench stopped at a ch1 edge** (gm_chop, "timestep too small" at xbias.ng
    at 34.2 us, the second rising edge of ch1: ff_hot, two of twelve seeded samples and
    three of twenty at tt), the stop of item 54 at the same node. Why Newton fails there
    was not found; KLU, and KLU with reltol 1.5e-4, stopped at the same instant. Fix:
    every ch1 edge is listed in a PWL in place of a repeating PULSE, which ran the
    failing sample through. The run also starts from the supply ramp with uic, as the
    whole-circuit decks do, because from the DC point the chopper nodes around the
    P-boosters have no DC path. Every corner and all twenty samples then finish, and the
    typical residual is the same as from the DC point (-0.0556 nA).

Every row on the drawn blocks
-----------------------------

69. **A whole-circuit run and one residual sample stopped once the integrator and the
    comparator were extracted** (the CI run of 3e888d9). short_agree at tt stopped with
    "timestep too small" at 6.10 us, at a CH1 edge while the integrator was still in
    reset, and the DC point of gm_chop's seeded sample 10 stopped at the bias cell's
    xbias.ng. Both ran in the same decks on the schematic blocks and on the other
    corners and samples. The node that Newton fails on at the CH1 edge was not found
    ("cause unrecorded"). Fix: 1 TOhm from every node to ground (rshunt = 1e12) in the
    whole-circuit decks and in gm_chop, with which both reruns went through. It draws
    at most 1.3 pA, three orders under the residual budget.

70. **Figures that moved with the drawn blocks** (the CI run of 7557fc4 against that of
    bbac634, noise-free or seeded alike in both). The integrator's phase margin fell from
    88.2 / 89.8 / 87.0 to 83.6 / 85.8 / 82.1 deg on its extraction: with the schematic
    integrator the same loops bench, opened at the op-amp's input gates, read 88.2 deg
    at tt, so the fall comes with the extracted cell, whose outputs carry 420 fF each
    against the 320 fF estimated; which of its capacitances costs most was not looked for. The worst CM margin rose from 71.2 / 73.3 / 67.7 to 74.4 / 75.3 / 74.5 deg;
    its cause was not looked for. The lag that the model takes from the demodulation
    grew from 0.394 / 0.376 / 0.418 to 0.413 / 0.393 / 0.434 deg with the redrawn core
    (0.394 deg at tt with the old core and the drawn integrator and comparator), while
    fe_ac with CH1 held did not move; the clock's coupling to spa and spb, which doubled
    to 8.5 fF a side, is the likely cause, not checked. The comparator's trip point moved
    from 0.026 to 0.223 mV at tt (item 66). In the short geometry at tt the last of the
    64 decisions fell the other way: bitstream_short moved one count, from +0.022 to
    -0.505 deg, and model_agreement_short from 0 to 1 count, at its limit; why that
    strobe state sits so near the decision level was not looked into. Smaller moves,
    with causes not looked for: reset_state 0.003 / -0.270 / 0.002 to 0.059 / -0.230 /
    0.067 mV, int_headroom_positive 340.7 to 346.4 mV, resolution_short 55.0 / 48.6 /
    53.5 to 50.8 / 48.4 / 51.6 mK, model_state_error 0.75 / 2.13 / 0.36 to 0.63 / 2.36 /
    0.38 %, gm_residual_sigma 0.41 to 0.46 uV.

71. **N+ Activ in the gm core more than 20 um from a substrate tie** (latch-up rule LU.b,
    at (-47.52, 187.92) and (47.52, 187.92) on commit 899669d). The P-booster's XMP0, an
    NMOS of 4 fingers of L = 8 um and 33.8 um long, lay between ties 41.04 um apart, so its
    middle was 20.52 um from both. The kit's KLayout LU.b, run alone (run_drc.py
    --table=latchup), passes it: it flags only N+ Activ that no widened tie touches.
    Cause: with_ties placed a tie only once a run of devices had reached 16 um, so a long
    device after a short run took it to 39.6 um. Fix: with_ties also places a tie before a
    device that would take the run past 36 um, and stops the build for a device or a
    matched group longer than that. The row gained a tie a side, and XMP0's farthest point
    is now 18.31 um from one (distances from a KLayout script run on the GDS and not kept). In
    the CI run of 7bf8317 against that of 7557fc4, the core's wiring went from 2835 to
    2836 fF, gm_offset_sigma from 0.225 to 0.224 mV, gm_residual_sigma from 0.46 to
    0.44 uV, gm_chop_residual_sigma from 0.61 to 0.58 uV, model_state_error at tt from
    0.63 to 0.62 %, resolution from 22.2 / 20.2 / 21.1 to 21.2 / 20.2 / 23.9 mK and
    resolution_short at tt from 50.8 to 53.1 mK (16 readings, about 18 % uncertainty);
    the bitstream, agreement and phase figures are unchanged at the README's precision.
    Causes of the moves not looked for.

72. **The +1.5 mV headroom run stopped once the core gained its ties** (int_headroom_positive,
    ss_cold, the CI run of 66686ce). ngspice stopped with "timestep too small" at 476.94 us,
    2.4 ns after the tick that raises the comparator clock, with the step cut to 1.25e-19 s; the same deck had run
    through on the previous core. With 100 Newton iterations a time point (itl4=100, against
    ngspice's 10) it stopped at the same point, and with the XSPICE truncation tolerance at 3
    (xtrtol=3) at 501.49 us, at the start of a period. Cause not found: the failing node is
    not recorded. Fix: reltol 5e-5 in the headroom deck, with which both signs ran through
    (345.4 and 346.4 mV, 13 % more time points); a 50 ns step cap also ran through, at 38 %
    more. int_headroom went from 345.3 to 345.4 mV in the CI run of 7bf8317.

Design review
=============

The review of the plan (the design review document of the project, one round before
any circuit), a second review of the plan (the project's issue "Cases from a second
review of the plan"), the review of the first landing (L1 to L7, measured on the
landed schematic), the cases met while the core was drawn (D1 to D6), the review of
the revised plan for the model, the logic and CI (P1 to P4), the review of the
signed-off landing (M1 to M10, measured), the review of the plan for the second
geometry and the drawn front end (N1 to N3), the review of the landing with the second
geometry (Q1 to Q9, measured), the review of plan revision 4 (U1 to U4) and a check
of the kit's rules on commit 899669d (K1) found the cases below; M8, N3, U2 and U4 were closed when the integrator and the comparator were
drawn and the core redrawn. Each line: the
failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Figures name their run (bench, corner, and whether the gm-stage core was
schematic or extracted). Figures of R1 to P4 come from the runs named in their lines,
made on earlier circuits; where this round changed the circuit they are superseded by
the CI run that the README quotes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - DC current entering after CH1 (top sources, P-cascodes, CMFB) is never chopped;
       a 1-sigma die sticks at phi0 at ss_cold.
     - high
     - CH1 is two quads on one ch1: CH1n at the N-boosters' virtual ground, CH1p at the
       P-boosters'; top sources and CMFB sit ahead of CH1p; cascode branch 5 uA.
     - row gm_residual_sigma (gm_offset.vres_uv, 40 samples): 1.14 uV sigma at tt
       (limit 1.7); whole-circuit mismatch runs in both CH2 states in doc/whole_runs.rst.
   * - R2
     - Folding nodes at 0.15 V leave the folding sources in triode.
     - high
     - Folding nodes at 0.33 vdd (0.36..0.44 V), virtual ground 0.50 vdd, long-channel
       NMOS-input integrator op-amp; folding sources long, gm/ID ~7.
     - row fold_saturation (loops.fold_sat_mv >= 50): 163 / 194 / 59 mV at
       tt / ss_cold / ff_hot.
   * - R3
     - A booster's offset times the folding-node conductance flows unchopped.
     - medium
     - Boosters chopped by ch1 (see S1), so the plan's 1.5 uS bound on the folding-node
       conductance is no longer needed; loops prints the conductance (16 / 13 / 28 uS).
     - row gm_residual_sigma.
   * - R4
     - A reset across each C_int joins two CM loops with different targets.
     - medium
     - Reset by differential shorts vop-von, vgp-vgn (and the op-amp's stage-1 outputs).
     - row reset_state (pdsm_tran.reset_diff_mv within 10 mV).
   * - R5
     - A true offset sigma of 0.45 mV fails the 40-sample row 15% of the time.
     - medium
     - Pair W*L 640 um^2 (for noise): 0.232 mV sigma.
     - row gm_offset_sigma (40 samples, tt).
   * - R6
     - Period 0 with a default reference puts the mean off by a full count.
     - medium
     - The bitstream is the reference applied in each period (r_0 = 0 after reset).
     - tests/test_pdsm_meas.py (known sequences, shifted windows); rows bitstream,
       bitstream_tt.
   * - S1
     - Second review, case 1: the pair cannot have both 0.5 pF of input capacitance and
       1.5 uS of folding-node conductance; a 0.6 mV booster offset times ~6 uS gives
       11 nA at 3 sigma against a 3 nA budget, and the loop overloads.
     - high
     - Held for the plan (the conductance here is 13 to 28 uS). Fixed by the review's
       second suggestion: every booster is chopped by ch1 (input swap, swap at its own
       folding nodes and at its mirror), so its whole offset is modulated with the
       signal.
     - row gm_residual_sigma: 1.14 uV sigma (about 1.1 nA) at tt.
   * - L1
     - fe_ac took the phase against node e, not against the EMF across the thermopile;
       vcmi moves 2.7 to 5.7 mV per volt of EMF at 42 kHz. Against the EMF the spread
       was 70 mdeg.
     - high
     - fe_ac takes the phase against the EMF and prints the input node's phase, the
       gm-stage's own phase and C_in. The bias resistor in rsil keeps the bias current
       nearly flat, so C_in moves less (failure log, items 5 and 21).
     - goal fe_phase_spread_mdeg in signoff/pdsm.toml and signoff/pdsm_gm.toml (fe_ac,
       three corners, extracted core): 31 mdeg then, 20 mdeg with this round's pair
       and cascodes.
   * - L2
     - At 1.08 V and 125 C the folding sources left saturation (17 and -17 mV at ss and
       ff); the N-boosters' sinks and the NMOS cascodes went near triode too.
     - high
     - Bias resistor in rsil, every vbn sink at half density, virtual ground at
       0.58 vdd (failure log, item 20).
     - project row fold_saturation_low_hot (loops at ss and ff with 1.08 V, 125 C):
       101 and 69 mV, extracted core; crossings table (doc/crossings.rst).
   * - L3
     - The unchopped residual held only at tt: 2.39 and 2.56 uV sigma at ss_cold and
       ff_hot against 1.7 uV; signoff samples mismatch at tt only.
     - high
     - The CH1n switches and the N-boosters' cascodes, its largest sources, enlarged
       (failure log, item 22).
     - row gm_residual_sigma at tt; ``make mismatch-corners`` (doc/mismatch.rst) at
       ss_cold and ff_hot; ``make mismatch-whole`` (doc/whole_runs.rst).
   * - L4
     - The gm-stage runs at about 1.1 mS, not the specification's 600 uS, and no document
       said so or scaled the loop's currents.
     - medium
     - The error budget and the datasheet state Gm, its definition and its reason, and
       scale the loop margins and the residual budget (Gm is about 1.4 mS since this
       round's pair).
     - fe_ac prints gm_us at every corner.
   * - L5
     - Files open with summaries and comments run long.
     - low
     - A style pass over every older file: titles only at the top, short label
       comments, sizing reasons beside the devices, documents as a user guide. Only
       comments changed: the netlists without comments and the Python syntax trees
       without docstrings were compared equal before and after, and fe_ac, opamp_ac and
       comp_tran at tt printed the same figures.
     - not covered by a run (style is not checked in CI).
   * - L6
     - .ci/run ran one configuration and installed nothing that apt serves.
     - low
     - .ci/run installs the missing tools that apt serves and runs ``signoff run`` on
       every configuration in signoff/.
     - CI log (README).
   * - L7
     - On a fresh clone ``make test`` stopped with "No module named pytest".
     - medium
     - ``make test`` builds the pinned venv itself; .ci/run calls it.
     - CI on a fresh clone with an empty HOME (README).
   * - D1
     - The booster phase margin fell to 52 deg at ff_hot once the core was extracted and
       the booster cascodes grew.
     - medium
     - 3 pF on the N-boosters' outputs (failure log, item 23); 3.7 pF once the wider
       pair came (item 30), and NMOS cascodes 32/0.5 um (item 32).
     - row pm_boost (loops, three corners, extracted core): 62 deg or more.
   * - D2
     - The P-boosters' NMOS input pair was in triode at ff and 125 C (-158 mV), leaving
       those loops 20 to 26 dB of DC gain.
     - low
     - Pair 4/1 um (higher Vt) and a 0.22 V drop for the top sources (failure log,
       item 27). At ff, 1.08 V and 125 C the margin is only 8 to 15 mV; no row depends
       on it.
     - loops prints each booster's DC loop gain (command.log of each run); crossings
       table.
   * - D3
     - The recorded whole-circuit mismatch runs have 32 periods a CH2 state, and the
       integrator state carried over the toggle makes a half's bit count uncertain by up
       to two counts of 32, so the runs cannot resolve a residual of a few uV.
     - medium
     - None yet. A half's mean can be corrected with the integrator's differential state
       at its first and last period boundaries (mu = (sum of r + (U_end - U_start) / b)
       / N, with b the state's step between the two references); the bench would then
       save vop - von.
     - make mismatch-whole (doc/whole_runs.rst): it shows that no die sticks at one
       reference.
   * - D4
     - At the crossing ff, 1.08 V, 125 C the front-end phase was 60 mdeg from typical, over
       the 50 mdeg goal that binds the locked corners; the gm-stage's own phase grows
       with the folding-node conductance there.
     - medium
     - NMOS cascodes 32/0.5 um, so the boosted cascode's admittance outweighs the
       folding-node conductance (failure log, item 32): 48 mdeg.
     - make crossings (doc/crossings.rst).
   * - D5
     - The remaining residual (0.5 to 0.7 uV sigma) still comes from the CH1n switches'
       drop and the N-boosters' cascodes after their folding-node chopper.
     - low
     - Not applied: a sense quad that feeds the N-boosters from the folding nodes
       directly, and each booster's swap moved to its cascode drains, gave 0.20 / 0.33 /
       0.22 uV on the schematic of a copy (40 samples); it needs a new drawing.
     - make mismatch-corners (doc/mismatch.rst).
   * - D6
     - At etf -20 deg the bitstream row read -1.575 deg (limit 1.5) at tt and ff_hot: the
       quantisation of 64 samples from reset (up to 0.82 count low at that end) and the
       0.84 to 0.87 deg front-end lag left no room for the bench noise's draw.
     - high
     - Input pair 400/1 um in deep weak inversion: C_in 1.35 pF and the lag 0.51 to
       0.53 deg, with the noise row still met because Gm rose to 1.4 mS; C_int 48 pF
       for the larger Gm (failure log, items 29 to 31 and 39).
     - rows bitstream and bitstream_tt (pdsm_tran): -0.70 deg at etf -20 deg.
   * - P1
     - No gating check caught a circuit fault through the model: a first-order loop
       decides on the sign of the integrator state, so a slip that scales Gm T / C_int
       leaves the bitstream and diff_counts unchanged.
     - high
     - The command bench model_swing runs the block simulations and then the model over
       a whole conversion (2^17 periods) with a 1.5 mV input offset, and prints the
       smallest distance of either integrator output from a rail. The planted fault
       integ_cint_half_side (every C_int unit drawn at half its side, 16 pF a side)
       fails the row; with 64 pF a side, half the units (32 pF) keeps 166.6 mV and
       would pass, so the fault was planted again. The row
       found two real misses first: 142.8 mV at ff_hot on the transistors with 24 pF,
       and 75.5 mV at a crossing with 36 pF (failure log, items 31 and 39).
     - project row model_headroom (model_swing, three corners); [[fault]]
       integ_cint_half_side.
   * - P2
     - CI cannot stay near 30 minutes with nine whole-circuit runs and the faults'
       reruns.
     - medium
     - No fault is aimed at a whole-circuit bench (opamp_ac, lvs, model_swing, logic).
       .ci/run prints each bench's run time (benches/run_times.py: the wall time of
       every single-thread run, from its folder's first to last file).
     - CI log (README, section CI).
   * - P3
     - The first sinc-squared reading after reset holds half a window in one CH2 state
       (about 49 C low at tt).
     - medium
     - pdsm_sinc2 holds valid low until the second reading, the first full window.
     - rows logic_bench and logic_reset (logic: the first reading after reset and the
       first valid one checked in every run); [[fault]] sinc2_early_valid.
   * - P4
     - As L3: the residual's sigma at the extreme corners, where signoff samples mismatch
       at tt only.
     - medium
     - As L3; the error budget takes the measured sigma of every corner.
     - make mismatch-corners (doc/mismatch.rst); error budget, section Residual.
   * - M1
     - The integrator's headroom was judged with one offset sign and one CH2 state:
       headroom ran +1.5 mV only, and model_swing one conversion, all in CH2 = 0.
     - high
     - model_swing runs both offset signs, a whole conversion in each CH2 state and a
       build with conversions of 64 periods that puts 1024 toggles at as many loop
       states, in both geometries, and prints the worst case. The test of its worst
       case has each sign and each build the worse in turn.
     - rows model_headroom and model_headroom_short (model_swing, three corners): 330.0 / 290.2 / 331.1 mV (long) and 361.2 / 328.7 / 361.7 mV (short) at tt / ss_cold / ff_hot in the CI run of 58fbae8;
       ``make crossings`` (doc/crossings.rst).
   * - N1
     - A CH2 toggle leaves the heater low or high for 32 ticks; at the crossing ss,
       1.08 V, -40 C with the capacitors at bcs the integrator came 140.1 mV from a rail
       with -1.5 mV.
     - high
     - Closed in the logic: int_rst is held through the first period after each toggle,
       which costs at most two counts in 2^17 and no area. C_int stays 48 pF, because
       the hold removes the toggle's transient itself, where 60 pF a side only scales
       it down and adds a quarter to the capacitor area of the drawn integrator.
     - row int_headroom (headroom: 64 periods at ss_cold, -1.5 mV, CH2 toggling at period
       32 from the bench's own build with a short conversion): 282.6 mV in the CI run of 58fbae8; model_swing (M1);
       ``make crossings``.
   * - M2
     - opamp_ac biased the op-amp from an ideal 12 uA; with the bias cell's 17.3 uA at
       ff, 1.08 V, 125 C the stage-1 cascodes sat 85 mV in triode (61.8 dB).
     - high
     - opamp_ac is biased by pdsm_bias. Stage 1 is a plain NMOS pair with long PMOS
       loads (a pair, a cascode and a load do not fit at 1.08 V and 125 C with 50 mV
       over Vdsat each), and the gain that the cascode gave comes from a cascoded
       stage-2 sink (failure log, item 44).
     - project row integ_saturation_low_hot (loops at ss and ff, 1.08 V, 125 C): 132.7 and 109.8 mV;
       row opamp_gain (opamp_ac, three corners): 74.0 / 75.7 / 71.3 dB (CI run of 58fbae8).
   * - M3
     - At ff, 1.08 V, 125 C the N-booster's output cascode sat at its floor, its sinks
       kept 61 to 67 mV, the P-booster pairs 8 mV and the top sources 38.5 mV.
     - medium
     - Stack re-budgeted (failure log, item 45); loops measures every device of the
       signal path's stacks (pair, folding sources, cascodes, top sources, every
       booster's tail, pair, sink, cascode and top source) and takes the smallest.
     - rows fold_saturation and fold_saturation_low_hot (loops): 95.9 / 67.0 / 72.4 mV, and 65.6 / 59.5 mV at 1.08 V and 125 C (CI run of 58fbae8).
   * - M4
     - ch1, cmp_clk and drive were decoded combinationally from the tick counter and
       could glitch while its carries ripple.
     - medium
     - Each of ch1, cmp_clk, int_rst, ch2 and drive is a flip-flop decoded from the
       next tick, with the same timing (a comparison of every output tick by tick
       against the earlier logic found differences only in the held periods of N1).
       The flow keeps each on its flip-flop (failure log, items 40 and 41).
     - project row flop_outputs (flow: outputs driven straight from a flip-flop's pin in
       the routed netlist): 5.
   * - M5
     - model_agree compared bit counts only, so a model with half the Gm passed.
     - medium
     - model_agree compares the differential integrator state at the 64 strobes, with
       the transistors' references replayed in the model. The first run read 69 %,
       which showed the model's lag 0.09 deg too large: the model now takes the lag
       from the demodulation on the bench ETF (failure log, item 42).
     - project row model_state_error (model_agree, three corners): 0.62 / 2.04 / 0.32 % (CI run of 58fbae8); since Q3 it comes from pdsm_tran's own run: 0.75 / 2.13 / 0.36 % (CI run of bbac634).
   * - M6
     - res_mk was the spread in the sinc-squared filter's own noise bandwidth (0.107 Hz),
       from eight readings.
     - low
     - The spread of 16 valid readings, scaled by sqrt(0.16 Hz / 0.107 Hz); the
       bandwidth 1/(3 2^17 T) is stated where it is scaled.
     - stretch rows resolution and resolution_short (model_res): 23.0 / 20.0 / 22.5 mK rms and 54.7 / 48.5 / 46.8 mK rms (CI run of 58fbae8; the short geometry misses its stretch 50 mK at tt, listed in signoff/pending).
   * - M7
     - The datasheet said every row held at the crossings, where make crossings had
       run neither the whole circuit nor the model's agreement.
     - high
     - ``make crossings`` also runs pdsm_tran at ss, 1.08 V, -40 C with the passives at
       bcs and at ff, 1.08 V, 125 C, headroom at the first and short_agree at both; the
       datasheet names exactly what ran.
     - doc/crossings.rst.
   * - M8
     - In the drawn core each ch1 driver is split, c and cb run unshielded, the folding
       sources are not in common centroid and the supplies are narrow; no bench runs ch1
       on the extracted core.
     - medium
     - The core is redrawn from an explicit placement and track table: one ch1 driver on
       the axis, c and cb as a pair between vss shields, the pair and the folding sources
       in common centroid with end dummies and ties outside (their centroids coincide),
       4 um supply rails. c and cb now couple 3.72 / 3.72 fF to gna / gnb and 1.78 /
       1.77 fF to gpa / gpb (1.82 to 6.52 fF before). One rc extraction (make rc)
       bounds the supply drop at the P-boosters at 1.05 mV (tt) and 1.53 mV (ff_hot),
       the vss rise at the N-boosters at 0.75 and 1.09 mV. The residual with ch1 running
       (gm_chop) is over a third of the residual budget, so it is a project row (failure
       log, items 67 and 68).
     - pdsm_gm.toml (DRC, LVS, fe_ac, gm_noise, the wells fault): SIGNOFF PASS in the CI run of 7557fc4 (phase spread
       17.6 mdeg, core_input_noise 12.69 / 13.33 / 12.06 nV/rtHz, the fault caught); row
       gm_chop_residual_sigma (gm_chop, 20 seeded samples at tt): 0.61 uV
       sigma against 1.7 (CI run of 7557fc4), and at ss_cold and ff_hot in doc/mismatch.rst; make rc on
       commit 342e4bd and on the final circuit (the same figures), recorded, not gated.
   * - M9
     - Benches with surrogates: gm_offset and gm_noise on a 48 pF node, gm_noise with no
       source resistor, startup with diode loads; false sizing comments.
     - low
     - gm_offset and gm_noise run with pdsm_integ and a slow differential servo,
       gm_noise with the 20 kOhm in place and noiseless, startup with the bias cell's
       real consumers; the comments recomputed. The model's own parameter decks
       (model_params: gm_dc and noise) still load the gm-stage with a 48 pF node; they
       move to the whole integrator with N3.
     - rows gm_offset_sigma, gm_residual_sigma, input_noise, bias_startup: 0.150 mV, 0.41 uV, 12.7 / 13.3 / 12.1 nV/rtHz, 0.59 us at most (CI run of 58fbae8).
   * - M10
     - Figures with no run named, a stale whole-run record, a CI time marked fixed at
       39 to 46 minutes, pdsm_ctrl opening with a summary, and a reading curve that
       decodes linearly.
     - low
     - Figures name their run or are marked superseded (this page, the failure log);
       doc/whole_runs.rst says which circuit it ran; pdsm_ctrl opens with a title; the
       reading curve decodes through mu*(phi) and the typical lag, for both geometries
       at the three corners' parameters.
     - datasheet curves (``make curves``).
   * - N2
     - Four short-geometry whole-circuit runs on top of nine would take CI past 45
       minutes.
     - high
     - One command bench, short_agree, a corner prints both short-geometry rows; the
       whole-circuit run cut by 37 to 43 % (failure log, item 43).
     - rows bitstream_short and model_agreement_short (short_agree, three corners):
       -0.504 deg and 0 counts at tt in the CI run of 58fbae8; -0.002 / -0.499 deg and 0 / 0 counts at ss_cold / ff_hot in the CI run of be346b9, before they moved to make short-corners; back at every corner since Q1.
   * - N3
     - Drawing the integrator breaks the model's parameter decks and the integrator
       faults, which wire or patch its sub-circuits.
     - high
     - The integrator's schematic is one flat subcircuit, as drawn and extracted. loops
       opens the whole cell in the netlist it is given (the differential loop at the
       op-amp's input gates, the CMFB at the loads' gates, a diode kept with its
       driver); model_params takes C_int from the slope of vop - von under a known
       differential current with the real bias, and the gain as opamp_ac does. The two
       faults patch the schematic, from which the layout script takes every size, so the
       copy is drawn, extracted and merged with the slip (build = "make reduced").
     - tests/test_loops.py and tests/test_model_params.py (C_int of known capacitors, both
       orders, crossed capacitors); rows pm_integrator, pm_cm, model_headroom on the
       extracted integrator: 83.6 / 85.8 / 82.1 deg, 74.4 / 75.3 /
       74.5 deg and 396.4 / 351.5 / 412.0 mV (CI run of 7557fc4); both integrator faults caught in CI.
   * - Q1
     - bitstream_short and model_agreement_short had been narrowed to tt to fit CI.
     - high
     - Both rows run at tt, ss_cold and ff_hot again; make short-corners is gone. The
       time comes from Q2 and Q3.
     - rows bitstream_short and model_agreement_short (short_agree, three corners):
       +0.022 / -0.005 / -0.498 deg and 0 / 0 / 0 counts at tt / ss_cold / ff_hot (CI run of bbac634).
   * - Q2
     - The whole-circuit run spent 85 % of its time evaluating the drawn core's 286
       single fingers.
     - high
     - ``make reduced`` extracts each drawn cell on a build-only configuration
       (layout/reduced.toml) and merges its parallel fingers (layout/reduce.py, with
       tests); pdsm.toml names the result as the core's ``extracted`` netlist, and
       pdsm_gm.toml still signs the core off on Magic's own: 286 MOS instances become
       111. On pdsm_tran's deck at tt the run took 390.2 instead of 601.1 CPU-s with the
       same mean; the strobe states drift apart by about 20 uV a period (failure log,
       item 51).
     - tests/test_reduce.py; pdsm_tran's cpu_s (README).
   * - Q3
     - model_agree repeated pdsm_tran's circuit and stimulus at three corners.
     - medium
     - pdsm_tran is a command bench: one whole-circuit run with its bench noise, then
       the model twice on the corner's block parameters, fed that run's noise tick by
       tick (free for diff_counts, references replayed for state_error_pct). The
       model_agree bench is gone; its code is the module that pdsm_tran and short_agree
       share.
     - rows model_agreement and model_state_error (pdsm_tran): 0 / 0 / 0 counts and 0.75 / 2.13 / 0.36 % (CI run of bbac634);
       tests/test_model_agree.py (the free run replays nothing, half the Gm reads over
       10 %).
   * - Q4
     - The whole circuit had no DC operating point at ss_cold; runs started from the
       transient fallback.
     - medium
     - Every whole-circuit run starts from a supply ramp with uic, two ticks long. The
       causes were the integrator out of reset at the bench's DC point, the comparator
       latch's three equilibria and the CH1 chopper nodes with no DC path at the first
       guess (failure log, item 57).
     - every whole-circuit run's log ("Operating point simulation skipped by 'uic'");
       row reset_state: 0.003 / -0.270 / 0.002 mV (CI run of bbac634).
   * - Q5
     - make crossings and make mismatch-corners had not run on this circuit.
     - medium
     - Both ran on the circuit of the final commit; doc/crossings.rst and
       doc/mismatch.rst were generated again.
     - doc/crossings.rst, doc/mismatch.rst.
   * - Q6
     - CI time depends on the machine.
     - low
     - pdsm_tran and short_agree print the CPU-s of their whole-circuit run (cpu_s);
       the README gives them beside the CI time.
     - README, CI section.
   * - Q7
     - At ss, 1.08 V, -40 C with the passives at bcs the integrator kept 147.75 mV from
       a rail with +1.5 mV of offset, and headroom stopped there with "timestep too
       small".
     - high
     - C_int 64 pF a side, eight 8 pF units; the step capped at 100 ns in the
       whole-circuit decks (failure log, items 53 and 54). The project's row
       int_headroom_positive runs +1.5 mV beside the locked -1.5 mV.
     - rows int_headroom and int_headroom_positive (ss_cold): 346.2 and 340.7 mV (CI run of bbac634); make crossings:
       243.99 mV (-1.5 mV) and 241.63 mV (+1.5 mV) at ss, 1.08 V, -40 C, passives bcs (commit ec23feb).
   * - Q8
     - The demodulation decks lost their operating point at ETF phases that no row
       names.
     - medium
     - They start from the same supply ramp (failure log, item 58); the lag was taken
       over both geometries' whole phase ranges.
     - failure log, item 58 (the lag at five phases of each geometry at tt and at both
       ends at ss_cold and ff_hot).
   * - Q9
     - make tran in a fresh clone stopped for want of the layout.
     - medium
     - make tran, signoff, crossings, curves and mismatch-corners build the layout and
       the reduced extraction; make tran runs the typical point alone.
     - a fresh clone with an empty HOME: make reduced in 4 min 51 s, then make tran.
   * - U1
     - A replayed model run takes the transistors' bits, so a diff_counts taken from it
       cannot fail.
     - high
     - diff_counts comes from the free model run; the replayed run gives only the
       strobe states.
     - tests/test_model_agree.py, test_free_run_replays_nothing.
   * - U2
     - With the extracted key set, signoff extract returns the given file, so a clean
       clone could not build it, and a circuit fault's copy would hold the clean netlist.
     - medium
     - One make target builds it from a configuration without the key. The integrator's
       two faults take make reduced as their build; the layout fault of pdsm_gm keeps
       make layout.
     - make reduced in CI; faults integ_cascode_bias (opamp_gain) and
       integ_cint_half_side (model_headroom) caught: both caught in the CI run of
       7557fc4 (the cascode copy reads 61.0 / 63.1 / 53.4 dB).
   * - U3
     - The CI budget stood at its limit before more blocks are drawn.
     - medium
     - Each whole-circuit bench prints its CPU-s; the run-cost attempts are in the failure
       log (item 52).
     - README, CI section: CI of bbac634 in 39 min 39 s (d193e0f: 31 min 49 s), each whole-circuit run 422 to 480 CPU-s with eight simulations sharing the machine.
   * - U4
     - A 4 x 4 C_int centroid ringed by whole units would hold more MIM than C_int.
     - low
     - The 4 x 4 checkerboard of sixteen units is edged by sixteen 3 um MIM strips on
       vss, 3,500 um^2 of MIM against C_int's 85,000; the integrator is 360.6 x 488.0
       um. The top level's wire loads were estimated again from the drawn sizes
       (spice/pdsm_top.spice: virtual grounds and outputs 20 fF, ib_int 43 fF).
     - pdsm_integ.toml: SIGNOFF PASS in the CI run of 7557fc4 (DRC, LVS, opamp_gain
       74.0 / 75.7 / 71.3 dB on Magic's netlist)..
   * - K1
     - Two parts of N+ Activ in the core, the middle of the P-booster's XMP0 (4 fingers
       of L = 8 um), lay 20.52 um from a substrate tie, over LU.b's 20 um. The kit's
       KLayout LU.b passes them, since a widened tie touches the same shape.
     - high
     - with_ties places a tie before any device that would take a run of devices past
       36 um, and stops the build for a longer device or matched group; XMP0's farthest
       point is 18.31 um from a tie (failure log, item 71).
     - tests/test_gm_core_ties.py (tie positions, both orders, the too-long cases, the
       drawn rows); pdsm_gm.toml: SIGNOFF PASS in the CI run of 7bf8317.

Design review
=============

The review of the plan (the design review document of the project, one round before
any circuit) and a second review of the plan (the project's issue "Cases from a second
review of the plan") found the cases below. Each line: the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Figures name their
run (bench, corner; schematic netlists).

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
       (limit 1.7). The recorded whole-circuit mismatch runs are not built yet (pending).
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

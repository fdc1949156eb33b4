# nunatak-phase

A phase-domain delta-sigma front end for the temperature sensor of a sensor chip, on
IHP SG13G2 (`sg13_lv` devices, 1.08 to 1.32 V, -40 to 125 C). It digitises the phase of
an electrothermal filter (ETF): a heater driven at 42 kHz, a thermal low-pass whose
phase moves from about -60 deg at -40 C to about -20 deg at 125 C, and a 20 kOhm
thermopile giving about 400 uVpp. A second, short ETF geometry moves from about -30 deg
to about -10 deg and gives about 1 mVpp (330 uVpp at a third of the heater power). A
first-order loop gives one bit per drive period: the bitstream selects the phase
reference of each period (-67.5 deg or -11.25 deg, or -33.75 deg or 0 deg for the short
geometry, chosen by the logic's static input `etf_short`), and its mean is the ETF's
phase. A sinc-squared decimator gives one reading every 2^17
periods (3.1 s). The circuit follows van Vroonhoven, d'Aquino and Makinwa, "A
thermal-diffusivity-based temperature sensor with an untrimmed inaccuracy of +-0.2 C
(3 sigma) from -55 C to 125 C", ISSCC 2010: the demodulating chopper CH1 sits at the
virtual ground of the gm-stage's boosting amplifiers.

```
 bench clk 1.344 MHz ─►┌──────── pdsm_digital (rtl/): pdsm_ctrl + pdsm_sinc2 ─────────┐─► drive ─► heater, thermal LPF (bench ETF)
    etf_short ────────►│ tick count, reference pair, CH1 phase, strobe, reset, CH2   │          │ 400 uVpp (short: 1 mVpp) EMF + 20 kOhm
                       │ sinc² of 2^17 ─► reading[34:0], reading_ready, valid        │          │
                       └──┬ch1──────────┬int_rst──────────┬ch2──────┬cmp_clk───▲q────┘          ▼
 thermopile inp/inn ─► pdsm_gm ──────────────────────────► pdsm_integ ──► pdsm_ch2 ──► pdsm_comp ──► q
   (inn = vcmi)        pdsm_gm_core (drawn):              two-stage Miller op-amp   TG swap     StrongARM
                         PMOS pair 2 x 400/1 um, 120 uA,  (cascoded stage-2 sink),  quad        + SR latch;
                         folding sources ─ CH1n ─ NMOS    C_int 64 pF a side, CMFB,
                         cascodes (N-boosters); top       reset by differential shorts;
                         sources ─ CH1p ─ PMOS cascodes   drawn                                 drawn
                         (P-boosters); every booster
                         chopped by ch1
                       pdsm_gm_aux (schematic): reference
                         ladder, booster bias, CMFB
 pdsm_bias: constant-gm core on rsil + start-up ─► ib_gm, ib_int, vcmi
```

Leaf blocks, one a file in `spice/`: `pdsm_bias`, `pdsm_gm_core`, `pdsm_gm_aux`,
`pdsm_integ`, `pdsm_ch2`, `pdsm_comp`; `spice/pdsm_gm.spice` joins the gm-stage's two
cells and `spice/pdsm_top.spice` wires the front end. Three blocks are drawn, each by
its own short script with gdstk and the kit's PCells (`layout/CELL.py`, shared shapes
in `layout/draw.py`; `make layout`): the gm-stage core (234.6 x 325.9 um), the
integrator (360.6 x 488.0 um) and the comparator (42.6 x 26.4 um), pictured in
`doc/pdsm_gm_core.png`, `doc/pdsm_integ.png` and `doc/pdsm_comp.png`. `make reduced`
extracts each drawn cell listed in `layout/reduced.toml` and merges its parallel
fingers (same four nets, model and length) into one instance of their summed size,
keeping every capacitance (`build/reduced/CELL.spice`, by `layout/reduce.py`);
`signoff/pdsm.toml` simulates the drawn blocks from those netlists, and each block's
own configuration (`signoff/pdsm_gm.toml`, `pdsm_integ.toml`, `pdsm_comp.toml`) signs
it off on Magic's own. The bias cell, the gm-stage's auxiliary cell and CH2 are
schematics. `make rc` extracts the core with its wire resistance and prints the supply
drop at its boosters (outside CI). The
logic is `rtl/pdsm_digital.sv` (`pdsm_ctrl` and the decimator
`pdsm_sinc2`); transistor runs use `pdsm_ctrl` through ngspice's d_cosim. `model/` is
the real-number SystemVerilog model of the front end (`model/README.rst`), which the
real logic runs in Icarus and Verilator. `flow/` takes `pdsm_digital` through the
stock OpenROAD flow scripts. Benches in `benches/` are plain ngspice decks named as the
locked figures, and command benches in Python where a bench builds its own decks
(`pdsm_tran`, `short_agree`, `loops`, `model_swing`, `model_res`, `logic`, `flow`);
the measurements written here have tests in `tests/`. Sizing starts from `sizing/gmid_table.txt`, made
by `sizing/gmid.py`.

## Results

Figures from the CI's `signoff run` of commit 7bf8317 (`.ci/run` on a clean clone with
an empty HOME), `build/signoff/NAME/spec/values.csv` and `report.json`. The three drawn
blocks are simulated from their extracted layouts (capacitance only): in
`signoff/pdsm.toml` from their reduced extractions, in their own configurations from
Magic's netlists. The bias cell, the gm-stage's auxiliary cell and CH2 are schematics
(signoff prints "on the schematic" for every row of pdsm.toml, since some blocks of
each bench are). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res/cap wcs),
ff_hot (ff, 1.32 V, 125 C, bcs). Every row runs at every corner that the specification
names, and all four configurations end `SIGNOFF PASS`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream_tt (err_deg at etf -60 / -20 deg) | within 1.5 deg | -0.305 / -0.694 | | | pdsm_tran |
| bitstream (err_deg, etf of the corner) | within 1.5 deg | -0.305 | -0.306 | -0.694 | pdsm_tran |
| bitstream_short (project row, short geometry, 1 mVpp, noise-free) | within 1.5 deg | -0.505 | -0.005 | -0.497 | short_agree |
| power (heater excluded) | at most 0.8 mW | 0.431 mW | | | pdsm_tran |
| reset_state (differential state at release) | within 10 mV | 0.059 mV | -0.230 mV | 0.067 mV | pdsm_tran |
| int_headroom (-1.5 mV offset, 64 periods, CH2 toggling at period 32) | at least 150 mV | | 345.4 mV | | headroom |
| int_headroom_positive (project row, +1.5 mV) | at least 150 mV | | 346.4 mV | | headroom |
| gm_offset_sigma (40 seeded samples) | at most 0.5 mV | 0.224 mV | | | gm_offset |
| gm_residual_sigma (project row, 40 samples, CH1 static) | at most 1.7 uV | 0.44 uV | | | gm_offset |
| gm_chop_residual_sigma (project row, 20 samples, ch1 running) | at most 1.7 uV | 0.58 uV | | | gm_chop |
| input_noise (42 kHz, 125 C) | at most 14 nV/rtHz | 12.69 | 13.33 | 12.06 | gm_noise |
| core_input_noise (pdsm_gm.toml, same bench) | at most 14 nV/rtHz | 12.69 | 13.33 | 12.06 | gm_noise |
| opamp_gain (biased by pdsm_bias; also pdsm_integ.toml) | at least 60 dB | 74.0 | 75.7 | 71.3 | opamp_ac |
| pm_integrator | at least 55 deg | 83.6 | 85.8 | 82.1 | loops |
| pm_boost (worst of four) | at least 55 deg | 62.7 | 64.2 | 61.2 | loops |
| pm_cm (worst of two) | at least 55 deg | 74.4 | 75.3 | 74.5 | loops |
| fold_saturation (project row, every gm-stage stack device) | at least 50 mV | 95.9 | 67.0 | 72.4 | loops |
| fold_saturation_low_hot (project row, 1.08 V, 125 C) | at least 50 mV | | 65.6 | 59.5 | loops |
| integ_saturation_low_hot (project row, op-amp stage 1, 1.08 V, 125 C) | at least 50 mV | | 132.7 | 109.8 | loops |
| bias_startup (ramp 1 us / 1 ms) | at most 20 us | 0.42 / 0 | 0.59 / 0 | 0 / 0 | startup |
| comp_errors (project row; also pdsm_comp.toml) | 0 | 0 | 0 | 0 | comp_tran |
| fe_phase (stretch rows, against the EMF; pdsm / pdsm_gm) | | -0.472 / -0.491 deg | -0.470 / -0.490 deg | -0.489 / -0.508 deg | fe_ac |
| goal fe_phase_spread_mdeg (pdsm / pdsm_gm) | at most 50 mdeg | 17.8 / 17.6 mdeg | | | fe_ac |
| model_agreement (model fed the run's input, free) | at most 1 count of 64 | 0 | 0 | 0 | pdsm_tran |
| model_state_error (project row, strobe states, references replayed) | at most 10 % | 0.62 | 2.36 | 0.38 | pdsm_tran |
| model_agreement_short (project row, noise-free) | at most 1 count of 64 | 1 | 0 | 0 | short_agree |
| model_headroom (project row, model, both signs, both CH2 states, toggles) | at least 150 mV | 396.4 | 351.5 | 412.0 | model_swing |
| model_headroom_short (project row, 1 mVpp) | at least 150 mV | 419.6 | 380.4 | 434.9 | model_swing |
| resolution (stretch, model, 400 uVpp, 0.16 Hz, noise from .noise) | at most 50 mK rms | 21.2 | 20.2 | 23.9 | model_res |
| resolution_short (stretch, model, 330 uVpp, 0.16 Hz) | at most 50 mK rms | 53.1 (missed) | 48.4 | 51.6 (missed) | model_res |
| logic_bench, logic_reset (failures, unknown outputs; both geometries) | 0, 0 | 0, 0 | | | logic |
| flop_outputs (project row, clocking outputs on a flip-flop) | 5 | 5 | | | flow |
| flow_setup_slack, flow_hold_slack (slow and fast, 5% derate) | at least 0 ns | 591.8 / 0.127 ns | | | flow |
| flow_violations (routing, antenna, DRC) | 0 | 0 | | | flow |
| pdsm_gm_core: DRC, LVS, extraction | zero errors, match | pass, 76,436 um^2, 2836 fF of wiring | | | signoff/pdsm_gm.toml |
| pdsm_integ: DRC, LVS, extraction | zero errors, match | pass, 175,960 um^2, 2718 fF of wiring | | | signoff/pdsm_integ.toml |
| pdsm_comp: DRC, LVS, extraction | zero errors, match | pass, 1,124 um^2, 65 fF of wiring | | | signoff/pdsm_comp.toml |

Each whole-circuit run of that CI prints its CPU time, with eight simulations sharing
the machine: pdsm_tran 157 / 153 / 155 CPU-s at tt / ss_cold / ff_hot and 150 / 152
CPU-s at tt, -60 / -20 deg (37,296 to 37,920 time points); short_agree 162 / 161 / 165
CPU-s; headroom 189 and 217 s of analysis time (-1.5 and +1.5 mV, 45,285 and 45,262
points; a plain deck prints wall time). The model takes the front end's lag from the
demodulation on the bench ETF, 0.413 / 0.393 / 0.434 deg (the ac phase with CH1 held is
0.472 / 0.470 / 0.489 deg on the reduced core), C_int reads 64.0 / 70.4 / 57.7 pF from
the slope of the drawn integrator's state, and the drawn comparator's trip point 0.223 /
0.126 / 0.126 mV. The figures that moved against the CI run of 7557fc4 are listed in the
failure log, items 71 and 72, and those that moved before it in item 70.

The drawn blocks did not make a whole-circuit run dearer that could be measured: side
by side at tt, with the integrator and the comparator extracted, the run took 482 CPU-s
on the old core and 480 on the redrawn one. The same netlist read 375 to 524 CPU-s in
separate runs during the round, so the figure moves with the machine's state by more
than the drawn cells moved it. The merge keeps the instance count low: the
integrator's 204 MOS fingers become 34 instances, the core's 270 become 111, and the
comparator has 33.

Outside CI: `make crossings` on the circuit of commit d0fd589 (`doc/crossings.rst`: 45
runs, every row met, with the whole circuit at the two worst crossings; headroom 244.1 /
246.1 mV at ss, 1.08 V, -40 C, passives bcs), and `make mismatch-corners` on the circuit
of commit 7557fc4, before the core's P-booster row gained its ties (`doc/mismatch.rst`,
and gm_chop's samples at ss_cold and ff_hot by hand; not rerun since). `make
mismatch-whole` (`doc/whole_runs.rst`) was not run again.

## Commands

    make tran     # the main job: the whole circuit at typical (pdsm_tran, tt, -43.8 deg),
                  # after building the logic, the layout and its reduced extraction: prints
                  # the bitstream mean (mu_64), the ETF phase (etf_phase_deg), the error
                  # (err_deg), the run's CPU-s and the model's agreement with the run
    make test     # the tests (pytest, in a pinned venv that it builds); .ci/run calls it

Other targets:

    make reduced            # the layout and each drawn cell's reduced extraction
    make rc                 # the core with wire resistance: the supply drop at its boosters
    make model              # the model with the logic, Icarus and Verilator builds
    make logic              # the logic's testbench around the model (the logic bench)
    make flow               # pdsm_digital through the ORFS flow (about 10 minutes)
    make curves             # the datasheet's PNGs (doc/plots.py)
    make crossings          # each block's shortest bench at the crossings of the ranges,
                            # and the whole circuit at the two worst crossings
    make mismatch-corners   # gm_offset with 40 seeded samples at tt, ss_cold and ff_hot
    make mismatch-whole     # whole-circuit mismatch runs in both CH2 states

The project needs the sign-off tool `signoff` (`signoff help`), ngspice 45, Icarus
Verilog, Verilator 5, Yosys, OpenROAD with the OpenROAD-flow-scripts at `$FLOW_HOME`,
KLayout, Magic, Netgen and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run
signoff/pdsm.toml` judges the whole front end, the model and the logic against their
locked limits (`signoff/pdsm.limits.toml`, an equal copy of the lock). Each drawn block
has its own configuration of kind analog, which runs DRC, LVS and extraction and judges
one row on Magic's netlist of the block: `signoff/pdsm_gm.toml` the core (front-end
phase spread and input noise), `signoff/pdsm_integ.toml` the integrator (op-amp DC
gain) and `signoff/pdsm_comp.toml` the comparator (comp_errors). The last line of each
is the verdict, and only `SIGNOFF PASS` is signed off. What is not met or not built stands in `signoff/pending`,
which CI prints.

## CI

`.ci/run` installs what Debian serves where it is missing (Verilator and Yosys
included), checks for OpenROAD and `$FLOW_HOME`, prints `signoff/pending`, runs `make
test` and `make reduced`, and then `signoff run` on every configuration in `signoff/`:
the drawn blocks' three beside the whole front end's, each into its own log. At the end
it prints each check's time and each bench's run time (`benches/run_times.py`: the wall
time of every single-thread run, from its folder's first to last file).

The CI run of commit 7bf8317 on 8 cores took 17 min 35 s: `make test` (236 tests)
19 s, `signoff run signoff/pdsm.toml` 850 s (spec 642 s, faults 208 s), and beside
it `pdsm_gm.toml` 33 s, `pdsm_integ.toml` 20 s and `pdsm_comp.toml` 44 s. The runs'
wall times, in minutes summed over their corners (longest run in brackets): pdsm_tran
17.4 (3.6), short_agree 11.7 (4.0), model_res 7.4 (2.5), gm_offset 7.3 (0.3),
headroom 6.8 (3.6), gm_chop 5.4 (0.3), model_swing 5.3 (1.8), loops 5.0 (1.3), flow
4.9 (4.9), every other bench under 3. Ten whole-circuit runs (five pdsm_tran, three
short_agree, two headroom) run in CI, one for each corner, geometry and stimulus, and
their rows come first in `signoff/pdsm.toml`, so that signoff starts them early. The
CI run of 7557fc4, on the same circuit but for the ties and the tolerance, took 29 min
56 s with its whole-circuit runs at 292 to 371 CPU-s, so this machine ran about twice
as fast this time; the CI run of 66686ce failed only in int_headroom_positive (failure
log, item 72). The previous round's CI (bbac634, the core alone drawn) took 39 min 39 s.

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy,
are caught: the core's layout script ties the PMOS wells to vdd (lvs of `pdsm_gm`), the
stage-2 cascodes' bias diode drawn as a copy of a cascode (opamp_gain: 61.0 / 63.1 /
53.4 dB on a copy), every C_int unit drawn at half its side, 16 pF a side
(model_headroom, through the model's parameters: 7.1 mV at ss_cold on a copy), and the
decimator raising `valid` with the first reading (logic_bench). The two integrator
faults patch the schematic, from which the integrator's layout script takes every
size, and build the copy with `make reduced`, so it is drawn, extracted and merged
with the slip and passes LVS.

## Notes

- The flow's DRC runs the platform's KLayout deck without its chip-level density
  rules, which a block of 0.3 mm cannot meet alone; density is left to the chip's fill.
- The logic bench runs the full ratio of 2^17 in Verilator and the sequence and reset
  checks at a ratio of 2^8 in Icarus; `unknown_outputs` counts the Icarus runs, since
  Verilator has two states.
- `doc/whole_runs.rst` records whole-circuit mismatch runs of an earlier circuit, before
  the input pair, cascodes and C_int of two rounds ago and before any block but the core
  was drawn; they were not run again since.
- Every whole-circuit run starts from a supply ramp (0 to vdd in two ticks, `tran ...
  uic`) with the logic in reset, because ngspice finds no DC operating point of the
  whole circuit (failure log, item 57); the runs' step is capped at 100 ns (item 54),
  and every node has 1 TOhm to ground (item 69).
- The bench ETF reads the thermopile's noise temperature on the long geometry's line;
  the short geometry's transistor runs are noise-free, and its resolution comes from
  the model.

## Documents

- `doc/datasheet.rst`: the datasheet, with its curves (`make curves`).
- `doc/error_budget.rst`: phase spread, residual offset and noise in degrees Celsius;
  the gm-stage's transconductance; the sizing of C_int.
- `doc/design_review.rst`: the reviews' cases, their fixes and the runs that cover them.
- `doc/failures.rst`: every design failure met, its cause and its fix.
- `doc/crossings.rst`, `doc/mismatch.rst`, `doc/whole_runs.rst`:
  the runs outside CI.
- `model/README.rst`: the model's blocks and parameters.

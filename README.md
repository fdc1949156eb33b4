# nunatak-phase

A phase-domain delta-sigma front end for the temperature sensor of a sensor chip, on
IHP SG13G2 (`sg13_lv` devices, 1.08 to 1.32 V, -40 to 125 C). It digitises the phase of
an electrothermal filter (ETF): a heater driven at 42 kHz, a thermal low-pass whose
phase moves from about -60 deg at -40 C to about -20 deg at 125 C, and a 20 kOhm
thermopile giving about 400 uVpp. A first-order loop gives one bit per drive period:
the bitstream selects the phase reference of each period (-67.5 deg or -11.25 deg), and
its mean is the ETF's phase. A sinc-squared decimator gives one reading every 2^17
periods (3.1 s). The circuit follows van Vroonhoven, d'Aquino and Makinwa, "A
thermal-diffusivity-based temperature sensor with an untrimmed inaccuracy of +-0.2 C
(3 sigma) from -55 C to 125 C", ISSCC 2010: the demodulating chopper CH1 sits at the
virtual ground of the gm-stage's boosting amplifiers.

```
 bench clk 1.344 MHz ─►┌──────── pdsm_digital (rtl/): pdsm_ctrl + pdsm_sinc2 ─────────┐─► drive ─► heater, thermal LPF (bench ETF)
                       │ tick count, reference select, CH1 phase, strobe, reset, CH2 │          │ 400 uVpp EMF + 20 kOhm + noise
                       │ sinc² of 2^17 ─► reading[34:0], reading_ready, valid        │          │
                       └──┬ch1──────────┬int_rst──────────┬ch2──────┬cmp_clk───▲q────┘          ▼
 thermopile inp/inn ─► pdsm_gm ──────────────────────────► pdsm_integ ──► pdsm_ch2 ──► pdsm_comp ──► q
   (inn = vcmi)        pdsm_gm_core (drawn):              two-stage Miller op-amp,  TG swap     StrongARM
                         PMOS pair 2 x 400/1 um, 120 uA,  C_int 48 pF a side,       quad        + SR latch
                         folding sources ─ CH1n ─ NMOS    CMFB, reset by
                         cascodes (N-boosters); top       differential shorts
                         sources ─ CH1p ─ PMOS cascodes
                         (P-boosters); every booster
                         chopped by ch1
                       pdsm_gm_aux (schematic): reference
                         ladder, booster bias, CMFB
 pdsm_bias: constant-gm core on rsil + start-up ─► ib_gm, ib_int, vcmi
```

Leaf blocks, one a file in `spice/`: `pdsm_bias`, `pdsm_gm_core`, `pdsm_gm_aux`,
`pdsm_integ`, `pdsm_ch2`, `pdsm_comp`; `spice/pdsm_gm.spice` joins the gm-stage's two
cells and `spice/pdsm_top.spice` wires the front end. `layout/gm_core.py` draws
`pdsm_gm_core` with gdstk and the kit's PCells (`make layout`, picture in
`doc/gm_core.png`). The logic is `rtl/pdsm_digital.sv` (`pdsm_ctrl` and the decimator
`pdsm_sinc2`); transistor runs use `pdsm_ctrl` through ngspice's d_cosim. `model/` is
the real-number SystemVerilog model of the front end (`model/README.rst`), which the
real logic runs in Icarus and Verilator. `flow/` takes `pdsm_digital` through the
stock OpenROAD flow scripts. Benches in `benches/` are plain ngspice decks named as the
locked figures, and command benches in Python where a bench builds its own decks
(`loops`, `model_agree`, `model_swing`, `model_res`, `logic`, `flow`); the measurements
written here have tests in `tests/`. Sizing starts from `sizing/gmid_table.txt`, made
by `sizing/gmid.py`.

## Results

Figures from the CI's `signoff run` of commit 1ccd4f0 (`.ci/run` on a clean
clone), `build/signoff/pdsm/spec/values.csv` and `build/signoff/pdsm_gm/spec/values.csv`.
The gm-stage core is simulated from its extracted layout (capacitance only) in every
bench of both configurations and the other blocks from their schematics (the
`netlist` column of values.csv says "schematic" for both); opamp_ac wires the
integrator's sub-blocks itself. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, res/cap wcs), ff_hot (ff, 1.32 V, 125 C, bcs). Both configurations end
`SIGNOFF PASS`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream_tt (err_deg at etf -60 / -20 deg) | within 1.5 deg | -0.305 / -0.696 | | | pdsm_tran |
| bitstream (err_deg, etf of the corner) | within 1.5 deg | -0.302 | -0.304 | -0.696 | pdsm_tran |
| power (heater excluded) | at most 0.8 mW | 0.435 mW | | | pdsm_tran |
| reset_state (differential state at release) | within 10 mV | 0.003 mV | -0.242 mV | 0.002 mV | pdsm_tran |
| int_headroom (+1.5 mV offset, 32 periods) | at least 150 mV | | 308 mV | | headroom |
| gm_offset_sigma (40 seeded samples) | at most 0.5 mV | 0.175 mV | | | gm_offset |
| gm_residual_sigma (project row, 40 samples) | at most 1.7 uV | 0.53 uV | | | gm_offset |
| input_noise (42 kHz, 125 C) | at most 14 nV/rtHz | 12.68 | 13.32 | 12.05 | gm_noise |
| core_input_noise (pdsm_gm.toml, same bench) | at most 14 nV/rtHz | 12.68 | 13.32 | 12.05 | gm_noise |
| opamp_gain | at least 60 dB | 74.8 | 76.6 | 70.1 | opamp_ac |
| pm_integrator | at least 55 deg | 99.0 | 99.8 | 98.2 | loops |
| pm_boost (worst of four) | at least 55 deg | 63.1 | 64.8 | 62.1 | loops |
| pm_cm (worst of two) | at least 55 deg | 80.7 | 82.4 | 74.6 | loops |
| fold_saturation (project row) | at least 50 mV | 199 | 209 | 147 | loops |
| fold_saturation_low_hot (project row, 1.08 V, 125 C) | at least 50 mV | | 101 | 69.7 | loops |
| bias_startup (ramp 1 us / 1 ms) | at most 20 us | 0.41 / 0 | 0.55 / 0 | 0 / 0 | startup |
| comp_errors (project row) | 0 | 0 | 0 | 0 | comp_tran |
| fe_phase (stretch rows, against the EMF) | | -0.509 deg | -0.510 deg | -0.529 deg | fe_ac |
| goal fe_phase_spread_mdeg (both configurations) | at most 50 mdeg | 19.7 mdeg | | | fe_ac |
| model_agreement (model against transistors, noise-free) | at most 1 count of 64 | 0 | 0 | 0 | model_agree |
| model_headroom (project row, model, a whole conversion, +1.5 mV) | at least 150 mV | 331 | 313 | 317 | model_swing |
| resolution (stretch, model, 0.16 Hz, noise from .noise) | at most 50 mK rms | 13.3 | 14.8 | 11.8 | model_res |
| logic_bench, logic_reset (failures, unknown outputs) | 0, 0 | 0, 0 | | | logic |
| flow_setup_slack, flow_hold_slack (slow and fast, 5% derate) | at least 0 ns | 591.3 / 0.123 ns | | | flow |
| flow_violations (routing, antenna, DRC) | 0 | 0 | | | flow |
| pdsm_gm_core: DRC, LVS, extraction | zero errors, match | pass, 72,942 um^2 | | | signoff/pdsm_gm.toml |

Also measured (same runs): mu_64 = 0.109 / 0.406 / 0.828 at etf -60 / -43.8 / -20 deg
(tt) against mu* = 0.115 / 0.412 / 0.840. The gm-stage's transconductance is 1436 /
1386 / 1528 uS and its input capacitance 1.34 / 1.31 / 1.40 pF (fe_ac); the model's
parameters are printed by each model bench (C_int 48.0 / 52.8 / 43.2 pF measured on the
corner's capacitors). Outside CI, on the same circuit: the crossings of the ranges
(`doc/crossings.rst`: no row missed, the front-end phase within 48 mdeg of typical at
every crossing, model_swing 191 mV or more), and the offset and residual at ss_cold and
ff_hot (`doc/mismatch.rst`).

## Commands

    make tran     # the main job: the whole circuit at typical (pdsm_tran, tt): prints the
                  # bitstream mean (mu_64), the ETF phase (etf_phase_deg) and the error (err_deg)
    make test     # the tests (pytest, in a pinned venv that it builds); .ci/run calls it

Other targets:

    make model              # the model with the logic, Icarus and Verilator builds
    make logic              # the logic's testbench around the model (the logic bench)
    make flow               # pdsm_digital through the ORFS flow (about 10 minutes)
    make curves             # the datasheet's PNGs (doc/plots.py)
    make crossings          # each block's shortest bench at the crossings of the ranges
    make mismatch-corners   # gm_offset with 40 seeded samples at tt, ss_cold and ff_hot
    make mismatch-whole     # whole-circuit mismatch runs in both CH2 states

The project needs the sign-off tool `signoff` (`signoff help`), ngspice 45, Icarus
Verilog, Verilator 5, Yosys, OpenROAD with the OpenROAD-flow-scripts at `$FLOW_HOME`,
KLayout, Magic, Netgen and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run
signoff/pdsm.toml` judges the whole front end, the model and the logic against their
locked limits (`signoff/pdsm.limits.toml`, an equal copy of the lock), and `signoff run
signoff/pdsm_gm.toml` the drawn core (DRC, LVS, extraction, and the front-end phase and
input noise on the extracted core). The last line of each is the verdict, and only
`SIGNOFF PASS` is signed off. What is not met or not built stands in `signoff/pending`,
which CI prints.

## CI

`.ci/run` installs what Debian serves where it is missing (Verilator and Yosys
included), checks for OpenROAD and `$FLOW_HOME`, prints `signoff/pending`, runs `make
test` and `make layout`, and then `signoff run` on every configuration in `signoff/`.
At the end it prints each check's time and each bench's run time
(`benches/run_times.py`: the wall time of every single-thread run, from its folder's
first to last file). In the CI run of commit 1ccd4f0 (the circuit of this tree) on 8
cores, with two other simulations and a plot run beside it, CI took 46 min 13 s:
`signoff run signoff/pdsm.toml` spent 2320 s in its spec check and 188 s in its faults
check, and `signoff/pdsm_gm.toml` 32 s. The runs' wall times, in minutes summed over
their corners (longest run in brackets): pdsm_tran 142.6 (29.1), model_agree 64.3
(22.6), gm_offset 29.1 (0.9), headroom 22.9 (22.9), loops 20.1 (5.6), flow 11.9 (11.9),
model_res 10.1 (3.6), model_swing 7.1 (2.6), every other bench under 3. The
whole-circuit runs take most of it: nine of them (five pdsm_tran, one headroom and
the transistor half of each model_agree), a pdsm_tran run about 50,000 to 54,000 time
points on the extracted core. They were cut from about 175,000 time points in the
previous round without moving a figure (doc/whole_runs.rst) and were not cut further
in this one.

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy,
are caught: the layout script ties the PMOS wells to vdd (lvs of `pdsm_gm`), the
op-amp's cascode bias diode drawn at the cascode's size (opamp_gain), C_int of four
units instead of eight (model_headroom, through the model's parameters), and the
decimator raising `valid` with the first reading (logic_bench).

## Notes

- The flow's DRC runs the platform's KLayout deck without its chip-level density
  rules, which a block of 0.3 mm cannot meet alone; density is left to the chip's fill.
- The logic bench runs the full ratio of 2^17 in Verilator and the sequence and reset
  checks at a ratio of 2^8 in Icarus; `unknown_outputs` counts the Icarus runs, since
  Verilator has two states.
- `doc/whole_runs.rst` records whole-circuit mismatch runs of an earlier circuit
  (before this round's input pair, cascodes and C_int); they were not run again.

## Documents

- `doc/datasheet.rst`: the datasheet, with its curves (`make curves`).
- `doc/error_budget.rst`: phase spread, residual offset and noise in degrees Celsius;
  the gm-stage's transconductance; the sizing of C_int.
- `doc/design_review.rst`: the reviews' cases, their fixes and the runs that cover them.
- `doc/failures.rst`: every design failure met, its cause and its fix.
- `doc/crossings.rst`, `doc/mismatch.rst`, `doc/whole_runs.rst`: the runs outside CI.
- `model/README.rst`: the model's blocks and parameters.

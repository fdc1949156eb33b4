# nunatak-phase

A phase-domain delta-sigma front end for the temperature sensor of a sensor chip, on
IHP SG13G2 (`sg13_lv` devices, 1.08 to 1.32 V, -40 to 125 C). It digitises the phase of
an electrothermal filter (ETF): a heater driven at 42 kHz, a thermal low-pass whose
phase moves from about -60 deg at -40 C to about -20 deg at 125 C, and a 20 kOhm
thermopile giving about 400 uVpp. A first-order loop gives one bit per drive period:
the bitstream selects the phase reference of each period (-67.5 deg or -11.25 deg), and
its mean is the ETF's phase. The circuit follows van Vroonhoven, d'Aquino and Makinwa,
"A thermal-diffusivity-based temperature sensor with an untrimmed inaccuracy of
+-0.2 C (3 sigma) from -55 C to 125 C", ISSCC 2010: the demodulating chopper CH1 sits
at the virtual ground of the gm-stage's boosting amplifiers.

```
 bench clk 1.344 MHz ─►┌─────────── pdsm_ctrl (rtl/, d_cosim in transistor runs) ───────────┐─► drive ─► heater, thermal LPF (bench ETF)
                       │ 5-bit tick count, reference select, CH1 phase, strobe, reset, CH2 │          │ 400 uVpp EMF + 20 kOhm + noise
                       └──┬ch1──────────┬int_rst──────────┬ch2───────┬cmp_clk────▲q───────┘          ▼
 thermopile inp/inn ─► pdsm_gm ──────────────────────────► pdsm_integ ──► pdsm_ch2 ──► pdsm_comp ──► q
   (inn = vcmi)        pdsm_gm_core (drawn):              two-stage Miller op-amp,   TG swap     StrongARM
                         PMOS pair 2 x 320/2 um, 72 uA,   C_int 24 pF a side,        quad        + SR latch
                         folding sources 78 uA ─ CH1n ─   CMFB at vdd/2, reset by
                         NMOS cascodes (N-boosters);      differential shorts
                         top sources 6 uA ─ CH1p ─ PMOS
                         cascodes (P-boosters); every
                         booster chopped by ch1
                       pdsm_gm_aux (schematic): reference
                         ladder, booster bias, CMFB
 pdsm_bias: constant-gm core on rsil + start-up ─► ib_gm, ib_int (12 uA sinks at tt), vcmi (0.38 V)
```

Leaf blocks, one a file in `spice/`: `pdsm_bias`, `pdsm_gm_core`, `pdsm_gm_aux`,
`pdsm_integ`, `pdsm_ch2`, `pdsm_comp`; `spice/pdsm_gm.spice` joins the gm-stage's two
cells and `spice/pdsm_top.spice` wires the front end. `layout/gm_core.py` draws
`pdsm_gm_core` with gdstk and the kit's PCells (`make layout`, picture in
`doc/gm_core.png`). Benches in `benches/` are plain ngspice decks named as the locked
figures, with `loops` a command bench that opens the booster loops in the core's
netlist; `benches/pdsm_meas.py` holds the measurements written here (tests in
`tests/`). Sizing starts from `sizing/gmid_table.txt`, made by `sizing/gmid.py`.

## Results

Figures from the CI's `signoff run` of this tree (`.ci/run` on a clean clone),
`build/signoff/pdsm/spec/values.csv` and `build/signoff/pdsm_gm/spec/values.csv`. The
gm-stage core is simulated from its extracted layout (capacitance only) in every bench
of both configurations, the other blocks from their schematics; opamp_ac wires the
integrator's sub-blocks itself. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
res/cap wcs), ff_hot (ff, 1.32 V, 125 C, bcs). Unmet rows stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream_tt (err_deg at etf -60 / -20 deg) | within 1.5 deg | -0.304 / **-1.575: unmet, pending** | | | pdsm_tran |
| bitstream (err_deg, etf of the corner) | within 1.5 deg | -0.301 | -0.305 | **-1.575: unmet, pending** | pdsm_tran |
| power (heater excluded) | at most 0.8 mW | 0.435 mW | | | pdsm_tran |
| reset_state (differential state at release) | within 10 mV | 0.002 mV | -0.196 mV | 0.001 mV | pdsm_tran |
| int_headroom (+1.5 mV offset, 32 periods) | at least 150 mV | | 196 mV | | headroom |
| gm_offset_sigma (40 seeded samples) | at most 0.5 mV | 0.193 mV | | | gm_offset |
| gm_residual_sigma (project row, 40 samples) | at most 1.7 uV | 0.52 uV | | | gm_offset |
| input_noise (42 kHz, 125 C) | at most 14 nV/rtHz | 12.84 | 13.53 | 12.17 | gm_noise |
| core_input_noise (pdsm_gm.toml, same bench) | at most 14 nV/rtHz | 12.84 | 13.53 | 12.17 | gm_noise |
| opamp_gain | at least 60 dB | 74.8 | 76.6 | 70.1 | opamp_ac |
| pm_integrator | at least 55 deg | 99.3 | 100.0 | 98.5 | loops |
| pm_boost (worst of four) | at least 55 deg | 61.2 | 63.3 | 59.7 | loops |
| pm_cm (worst of two) | at least 55 deg | 79.2 | 81.0 | 73.2 | loops |
| fold_saturation (project row) | at least 50 mV | 199 | 209 | 147 | loops |
| fold_saturation_low_hot (project row, 1.08 V, 125 C) | at least 50 mV | | 101 | 69.5 | loops |
| bias_startup (ramp 1 us / 1 ms) | at most 20 us | 0.41 / 0 | 0.55 / 0 | 0 / 0 | startup |
| comp_errors (project row) | 0 | 0 | 0 | 0 | comp_tran |
| fe_phase (stretch rows, against the EMF) | | -0.840 deg | -0.832 deg | -0.871 deg | fe_ac |
| goal fe_phase_spread_mdeg (both configurations) | at most 50 mdeg | 30.7 mdeg | | | fe_ac |
| pdsm_gm_core: DRC, LVS, extraction | zero errors, match | pass, 66,826 um^2 | | | signoff/pdsm_gm.toml |
| model_agreement, resolution, logic_*, flow_* | | not built yet: pending | | | |

Also measured (same runs): mu_64 = 0.109 / 0.406 / 0.8125 at etf -60 / -43.8 / -20 deg
(tt) against mu* = 0.115 / 0.412 / 0.8405; the same tt run at -20 deg noise-free reads
0.828 (`signoff sim signoff/pdsm.toml pdsm_tran --corner tt --at etf_deg=-20 --at
noise_scale=0`). The gm-stage's transconductance is 1089 / 1046 / 1160 uS (fe_ac).
Outside CI: the crossings of the ranges (`doc/crossings.rst`: no row missed), the
offset and residual at ss_cold and ff_hot (`doc/mismatch.rst`: 0.196 / 0.189 mV and
0.71 / 0.70 uV) and the whole-circuit mismatch runs in both CH2 states
(`doc/whole_runs.rst`: no die sticks). The curves of `doc/bitstream.png` are from the
first landing's runs.

## Commands

    make tran     # the main job: the whole circuit at typical (pdsm_tran, tt): prints the
                  # bitstream mean (mu_64), the ETF phase (etf_phase_deg) and the error (err_deg)
    make test     # the tests (pytest, in a pinned venv that it builds); .ci/run calls it

Outside CI, each with its results in `doc/`:

    make crossings          # each block's shortest bench at the crossings of the ranges
    make mismatch-corners   # gm_offset with 40 seeded samples at tt, ss_cold and ff_hot
    make mismatch-whole     # whole-circuit mismatch runs in both CH2 states

The project needs the sign-off tool `signoff` (`signoff help`), ngspice 45, Icarus
Verilog, KLayout, Magic, Netgen and the IHP SG13G2 kit in `$PDK_ROOT`.
`signoff run signoff/pdsm.toml` judges the whole front end against its locked limits
(`signoff/pdsm.limits.toml`, an equal copy of the lock), and `signoff run
signoff/pdsm_gm.toml` the drawn core (DRC, LVS, extraction, and the front-end phase
and input noise on the extracted core). The last line of each is the verdict, and only
`SIGNOFF PASS` is signed off. Today `pdsm` ends `SIGNOFF OPEN`: what fails or is not
built is on the pending list (`signoff/pending`).

CI (`.ci/run`) installs what Debian serves where it is missing, prints
`signoff/pending`, runs `make test` and `make layout`, and then `signoff run` on every
configuration in `signoff/`. In the CI run of commit 2caf8d4 (the
circuit of this tree) on 8 cores, two other simulations running beside it, CI took
21 min 49 s: `signoff run signoff/pdsm.toml` 1108 s, of which the spec check 1106 s,
and `signoff/pdsm_gm.toml` 24 s. The longest bench is pdsm_tran, 810 to 872 s of
analysis time a run (64 periods, about 66,000 time points, extracted core); its five
runs and the headroom run (500 s) go in parallel.

## Documents

- `doc/error_budget.rst`: phase spread, residual offset and noise in degrees Celsius;
  the gm-stage's transconductance; the sizing of C_int.
- `doc/design_review.rst`: the reviews' cases, their fixes and the runs that cover them.
- `doc/failures.rst`: every design failure met, its cause and its fix.
- `doc/crossings.rst`, `doc/mismatch.rst`, `doc/whole_runs.rst`: the runs outside CI.
- `doc/datasheet.rst`: the datasheet, with `doc/bitstream.png` (made by `doc/plots.py`)
  and `doc/gm_core.png` (made by `layout/gm_core.py --png`).

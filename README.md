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
   (inn = vcmi)        PMOS pair 2 x 320/2 um, 60 uA      two-stage Miller op-amp,   TG swap     StrongARM
                       folding sources 65 uA ─ CH1n ─     C_int 24 pF a side,        quad        + SR latch
                       NMOS cascodes (N-boosters);        CMFB at vdd/2, reset by
                       top sources 5 uA ─ CH1p ─ PMOS     differential shorts
                       cascodes (P-boosters); every
                       booster chopped by ch1; CMFB
                       holds the virtual ground at vdd/2
 pdsm_bias: constant-gm core (rppd) + start-up ─► ib_gm, ib_int (10 uA sinks), vcmi (0.38 V)
```

Leaf blocks, one a file in `spice/`: `pdsm_bias`, `pdsm_gm`, `pdsm_integ`, `pdsm_ch2`,
`pdsm_comp`; `spice/pdsm_top.spice` wires them. Benches in `benches/` are plain ngspice
decks named as the locked figures; `benches/pdsm_meas.py` holds the measurements
written here (tests in `tests/`). Sizing starts from `sizing/gmid_table.txt`, made by
`sizing/gmid.py`.

## Results

All figures are from transistor-level schematics (no block is drawn yet), by the bench
and corner named, from the CI's `signoff run` of this tree (below).
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res/cap wcs), ff_hot (ff, 1.32 V,
125 C, bcs). Unmet rows stand in `signoff/pending`.

Run: `signoff run signoff/pdsm.toml` in CI (`.ci/run` on a clean clone of this tree),
`build/signoff/pdsm/spec/values.csv`; all netlists schematic ("configured" for
opamp_ac, whose deck wires the integrator's sub-blocks).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bitstream_tt (err_deg at etf -60 / -20 deg) | within 1.5 deg | -0.299 / -0.682 | | | pdsm_tran |
| bitstream (err_deg, etf of the corner) | within 1.5 deg | -0.296 | -0.299 | -0.682 | pdsm_tran |
| power (heater excluded) | at most 0.8 mW | 0.358 mW | | | pdsm_tran |
| reset_state (differential state at release) | within 10 mV | 0.002 mV | -0.079 mV | 0.002 mV | pdsm_tran |
| int_headroom (+1.5 mV offset, 32 periods) | at least 150 mV | | 280 mV | | headroom |
| gm_offset_sigma (40 seeded samples) | at most 0.5 mV | 0.232 mV | | | gm_offset |
| gm_residual_sigma (project row, 40 samples) | at most 1.7 uV | 1.14 uV | | | gm_offset |
| input_noise (42 kHz, 125 C) | at most 14 nV/rtHz | 12.46 | 13.08 | 11.90 | gm_noise |
| opamp_gain | at least 60 dB | 75.5 | 77.2 | 71.1 | opamp_ac |
| pm_integrator | at least 55 deg | 96.0 | 93.9 | 98.8 | loops |
| pm_boost (worst of four) | at least 55 deg | 60.8 | 63.4 | 58.9 | loops |
| pm_cm (worst of two) | at least 55 deg | 78.4 | 79.0 | 74.5 | loops |
| fold_saturation (project row) | at least 50 mV | 163 | 194 | 59.5 | loops |
| bias_startup (ramp 1 us / 1 ms) | at most 20 us | 0.36 / 0 | 0.40 / 0 | 0 / 0 | startup |
| comp_errors (project row) | 0 | 0 | 0 | 0 | comp_tran |
| fe_phase (stretch rows) | | -0.561 deg | -0.443 deg | -0.708 deg | fe_ac |
| goal fe_phase_spread_mdeg | at most 50 mdeg | **147 mdeg: unmet, pending** | | | fe_ac |
| model_agreement, resolution, logic_*, flow_* | | not built yet: pending | | | |

Also measured (same runs): the ETF phase of the fundamental is -60.01 / -43.80 /
-20.01 deg in the tt runs; mu_64 = 0.109 / 0.406 / 0.828 against mu* = 0.115 / 0.411 /
0.840. The curves are in `doc/bitstream.png` (made by `doc/plots.py` from those runs).

## Commands

    make tran     # the main job: the whole circuit at typical (pdsm_tran, tt): prints the
                  # bitstream mean (mu_64), the ETF phase (etf_phase_deg) and the error (err_deg)
    make test     # the tests (pytest); .ci/run calls it, then signoff run

The project needs the sign-off tool `signoff` (`signoff help`), ngspice 45, Icarus
Verilog and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run signoff/pdsm.toml` judges
the project against its locked limits (`signoff/pdsm.limits.toml`, an equal copy of
the lock); its last line is the verdict, and only `SIGNOFF PASS` is signed off. Today
it ends `SIGNOFF OPEN`: what fails is on the pending list.

CI (`.ci/run`) installs the pinned Python packages (`requirements.txt`) in a venv,
prints `signoff/pending`, runs `make test` and `signoff run signoff/pdsm.toml`.
In that run the sign-off's spec check took 1209 s and the whole CI 20 min 24 s on
8 cores; the longest bench is `pdsm_tran`, 19 to 20 min a run (five pdsm_tran runs and
one headroom run, 10 min, go in parallel).

## Documents

- `doc/error_budget.rst`: phase spread, residual offset and noise in degrees Celsius;
  the sizing of C_int.
- `doc/design_review.rst`: the review's cases, their fixes and the runs that cover them.
- `doc/failures.rst`: every design failure met, its cause and its fix.
- `doc/datasheet.rst`: the datasheet, with `doc/bitstream.png` (made by `doc/plots.py`).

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
and corner named, from `signoff sim` runs of this tree (same decks as `signoff run`).
Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res/cap wcs), ff_hot (ff, 1.32 V,
125 C, bcs). Unmet rows stand in `signoff/pending`.

RESULTS_TABLE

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
CI_TIMES

## Documents

- `doc/error_budget.rst`: phase spread, residual offset and noise in degrees Celsius;
  the sizing of C_int.
- `doc/design_review.rst`: the review's cases, their fixes and the runs that cover them.
- `doc/failures.rst`: every design failure met, its cause and its fix.
- `doc/datasheet.rst`: the datasheet, with `doc/bitstream.png` (made by `doc/plots.py`).

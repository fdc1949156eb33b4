nunatak-phase datasheet
=======================

Phase-domain delta-sigma front end for an electrothermal-filter temperature sensor,
IHP SG13G2, sg13_lv devices. Every figure below is from a transistor-level simulation
(ngspice 45, the kit's models) by the bench and corner named. The gm-stage core
(pdsm_gm_core) is simulated from its extracted layout (capacitance only) and the other
blocks from their schematics; no figure comes from the model yet. Corners: tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -40 C, res/cap wcs), ff_hot (ff, 1.32 V, 125 C, bcs).

Function
--------

* Drive 42 kHz (bench clock 1.344 MHz, 32 ticks a period); one bit a period.
* References -67.5 deg (r = 0) and -11.25 deg (r = 1); linear decode
  phi = -67.5 deg + 56.25 deg * mu; one count of 64 is 0.879 deg.
* CH1 high for 16 ticks from tick 14 (r = 0) or 9 (r = 1); comparator strobe in tick 31;
  integrator reset released at a period boundary; CH2 toggles once per 2^17 periods.
* The gm-stage's transconductance Gm is the differential output current over the
  differential input voltage at 42 kHz. It is about 1.1 mS rather than 600 uS, because
  the input noise row needs the pair's drain noise that low; the loop's currents scale
  with it (error budget).

Ports of the front end (spice/pdsm_top.spice)
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog in
     - thermopile, inn on vcmi
   * - vcmi
     - analog out
     - thermopile common mode, 6/19 of vdd (0.38 V at 1.2 V)
   * - ch1, int_rst, ch2, cmp_clk
     - logic in
     - each into a local inverter of its block
   * - q
     - logic out
     - comparator decision, into the logic

Characteristics
---------------

From the CI's ``signoff run`` of this tree (README), unless the run column names
another.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - run
   * - bitstream error over 64 periods (err_deg)
     - -0.30 (etf -60), -0.30 (-43.8), -1.575 (-20) deg; -20 unmet
     - -0.30 deg (etf -60)
     - -1.575 deg (etf -20), unmet
     - pdsm_tran
   * - supply power, heater excluded
     - 0.435 mW
     - 0.286 mW
     - 0.700 mW
     - pdsm_tran
   * - gm-stage transconductance at 42 kHz
     - 1089 uS
     - 1046 uS
     - 1160 uS
     - fe_ac
   * - front-end phase at 42 kHz against the EMF, 20 kOhm source
     - -0.840 deg
     - -0.832 deg
     - -0.871 deg
     - fe_ac (spread 31 mdeg)
   * - input capacitance, differential
     - 2.37 pF
     - 2.31 pF
     - 2.46 pF
     - fe_ac
   * - input noise at 42 kHz, 125 C, source noiseless
     - 12.8 nV/rtHz
     - 13.5 nV/rtHz
     - 12.2 nV/rtHz
     - gm_noise
   * - input offset sigma before chopping (40 samples)
     - 0.193 mV
     - 0.196 mV
     - 0.189 mV
     - gm_offset (ss_cold, ff_hot: make mismatch-corners)
   * - unchopped residual sigma, input-referred (40 samples)
     - 0.52 uV
     - 0.71 uV
     - 0.70 uV
     - gm_offset (ss_cold, ff_hot: make mismatch-corners)
   * - op-amp DC gain
     - 74.8 dB
     - 76.6 dB
     - 70.1 dB
     - opamp_ac
   * - phase margins: integrator / boosters (worst) / CM (worst)
     - 99 / 61 / 79 deg
     - 100 / 63 / 81 deg
     - 99 / 60 / 73 deg
     - loops
   * - folding sources' Vds - Vdsat (at 1.08 V, 125 C)
     - 199 mV
     - 209 (101) mV
     - 147 (69) mV
     - loops
   * - integrator headroom, +1.5 mV offset
     -
     - 196 mV
     -
     - headroom
   * - bias start-up after the supply (1 us ramp)
     - 0.41 us
     - 0.55 us
     - 0 us
     - startup
   * - bias outputs (ib_gm, ib_int)
     - 12.1 uA
     - 9.0 uA
     - 17.5 uA
     - startup
   * - comparator decision time (1 mV, through CH2)
     - 1.14 ns
     - 2.42 ns
     - 0.77 ns
     - comp_tran

At the crossings of the specified ranges (ss and ff at 1.08 V and 125 C, ff at 1.32 V
and -40 C, the passives' corners against the devices') every row holds; the figures
are in doc/crossings.rst. At ff, 1.08 V and 125 C the front-end phase is 60 mdeg from
typical, which the 50 mdeg goal does not cover there.

Curves
------

.. image:: bitstream.png

Bitstream mean of the whole-circuit runs against the bench ETF's phase (left; the line
is the ideal demodulation of the same ETF) and err_deg of each run (right; limits
+-1.5 deg). Made by doc/plots.py from the pdsm_tran runs of the first landing
(schematic gm-stage); not yet remade for this circuit.

.. image:: gm_core.png

The drawn gm-stage core, 190 x 352 um: the input pair as a two-row common centroid at
the bottom, the interdigitated folding sources above it, then the CH1 quads and
cascodes beside their boosters, the four MIM compensation capacitors at the top.
Made by ``python layout/gm_core.py build/layout/pdsm_gm_core.gds --png doc/gm_core.png``.

Not covered yet
---------------

The behavioural model, the sinc-squared decimator, the logic's bench and flow, the
planted faults and the style pass over the older files are not built; they stand in
signoff/pending.

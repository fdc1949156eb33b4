nunatak-phase datasheet
=======================

Phase-domain delta-sigma front end for an electrothermal-filter temperature sensor,
IHP SG13G2, sg13_lv devices. Every figure below is from a transistor-level schematic
simulation (ngspice 45, the kit's models), by the bench and corner named; no block is
drawn yet, so none is from an extracted layout. Corners: tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, res/cap wcs), ff_hot (ff, 1.32 V, 125 C, bcs).

Function
--------

* Drive 42 kHz (bench clock 1.344 MHz, 32 ticks a period); one bit a period.
* References -67.5 deg (r = 0) and -11.25 deg (r = 1); linear decode
  phi = -67.5 deg + 56.25 deg * mu; one count of 64 is 0.879 deg.
* CH1 high for 16 ticks from tick 14 (r = 0) or 9 (r = 1); comparator strobe in tick 31;
  integrator reset released at a period boundary; CH2 toggles once per 2^17 periods.

Ports of the front end (spice/pdsm_top.spice)
---------------------------------------------

vdd, vss; inp, inn (thermopile, inn = vcmi); vcmi (0.38 V at tt, 6/19 of vdd);
ch1, int_rst, ch2, cmp_clk (logic inputs, each into a local inverter of its block);
q (comparator decision, into the logic).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - run
   * - bitstream error over 64 periods (err_deg)
     - -0.30 (etf -60), -0.30 (-43.8), -0.68 (-20) deg
     - -0.30 deg (etf -60)
     - -0.68 deg (etf -20)
     - pdsm_tran
   * - supply power, heater excluded
     - 0.358 mW
     - 0.192 mW
     - 0.717 mW
     - pdsm_tran
   * - gm-stage transconductance at 42 kHz
     - 957 uS
     - 796 uS
     - 1180 uS
     - fe_ac
   * - front-end phase at 42 kHz, 20 kOhm source
     - -0.561 deg
     - -0.443 deg
     - -0.708 deg
     - fe_ac
   * - input noise at 42 kHz, 125 C, source noiseless
     - 12.5 nV/rtHz
     - 13.1 nV/rtHz
     - 11.9 nV/rtHz
     - gm_noise
   * - input offset sigma before chopping (40 samples)
     - 0.232 mV
     -
     -
     - gm_offset
   * - unchopped residual sigma, input-referred (40 samples)
     - 1.14 uV
     -
     -
     - gm_offset
   * - op-amp DC gain
     - 75.5 dB
     - 77.2 dB
     - 71.1 dB
     - opamp_ac
   * - phase margins: integrator / boosters (worst) / CM (worst)
     - 96 / 61 / 78 deg
     - 94 / 63 / 79 deg
     - 99 / 59 / 74 deg
     - loops
   * - integrator headroom, +1.5 mV offset
     -
     - 280 mV
     -
     - headroom
   * - bias start-up after the supply (1 us ramp)
     - 0.36 us
     - 0.40 us
     - 0 us
     - startup
   * - bias outputs (ib_gm, ib_int)
     - 10.0 uA
     - 6.0 uA
     - 18.2 uA
     - startup
   * - comparator decision time (1 mV, through CH2)
     - 1.14 ns
     - 2.42 ns
     - 0.77 ns
     - comp_tran

All from the CI's signoff run (README; the run logs for the figures that no row
holds); schematic netlists.

Curves
------

.. image:: bitstream.png

Bitstream mean of the whole-circuit runs against the bench ETF's phase (left; the line
is the ideal demodulation of the same ETF) and err_deg of each run (right; limits
+-1.5 deg). Made by doc/plots.py from the pdsm_tran runs named in the README.

Not covered yet
---------------

The behavioural model, the sinc-squared decimator, the logic's bench and flow, the
drawn gm-stage and its extraction, the planted faults and the recorded mismatch runs
of the whole circuit are not built; they stand in signoff/pending.

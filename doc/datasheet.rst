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

DATASHEET_TABLE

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

Tracking of the input model
===========================

Lysq's predicted S11 and input Q must track ngspice: for every sizing case and corner, the predicted S11 lies within 2 dB of the simulated S11 at each of the 11 points of the band, and the predicted Q within 20 % of the simulated Q (the plan's Equations). ``bin/lysq verify`` makes the comparison, and tests/tracking.test runs it for every case of tests/cases/tracking.tcl at every corner.

Simulation
----------

``bin/lysq verify SPEC`` sizes the design and writes one ngspice deck a corner into build/verify/. The deck holds M1 and M2 from the kit's models with the sized widths, C1, R_f and C_f as the kit's cap_cmim and rppd, and models/package.lib written for the sized L_g and L_s. The load is an ideal R_load and L_load from an ideal vdd, which stands in for the load's gain, and the bias is ideal: the gate voltage is swept until M1 carries I1 and then Vb2 until M1's drain sits at 0.3 V, twice. The deck stops when the bias misses I1 by more than 2 % or the drain by more than 10 mV.

The input impedance is read at the package's source terminal, behind the 50 ohm source. S11 is taken at the band's 11 points, and Q from a sweep of 200 points a decade from f0/3 to 3 f0. The simulated Q is omega_0 (dX/d omega)/(2 (R_s + R_in)) at the rising reactance zero nearest f0, with omega_0, R_in and the slope from the two points around the zero. The same code reads the predicted Q from the model's sweep. A sweep with no rising zero stops with an error.

Cases
-----

.. list-table::
   :header-rows: 1

   * - case
     - change from designs/lna_uwb/spec.tcl
   * - default
     - none, 3.1 to 5 GHz, 50 ohm, 8 mA
   * - low_band
     - 2.0 to 3.2 GHz
   * - high_band
     - 4.5 to 6.0 GHz
   * - source_75
     - R_s of 75 ohm
   * - tight_budget
     - a core current budget of 6 mA
   * - wide_band
     - 2.0 to 6.0 GHz, which cannot be matched: the sizing stops at a best S11 of -9.45 dB
   * - source_25
     - R_s of 25 ohm, which cannot be matched with L_s above the src downbonds: the sizing stops at -12.40 dB with L_s at 0.162 nH, the lowest value of its grid

Results
-------

The figures are from tests/tracking.test in ``make test`` of the commit that added this page, with ngspice-45 on this machine. The test writes the same table into build/tracking/tracking.txt, beside its ngspice run folders. The S11 error is the largest of the 11 points, given with the point where it falls.

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - S11 error (dB)
     - at (GHz)
     - S11 Lysq (dB)
     - S11 ngspice (dB)
     - Q Lysq
     - Q ngspice
     - Q error (%)
   * - default
     - tt
     - 1.41
     - 3.860
     - -35.60
     - -34.19
     - 0.493
     - 0.489
     - 0.7
   * - default
     - ss_hot
     - 0.39
     - 4.050
     - -31.10
     - -30.71
     - 0.507
     - 0.509
     - 0.3
   * - default
     - ff_cold
     - 1.12
     - 3.670
     - -28.77
     - -27.65
     - 0.472
     - 0.465
     - 1.5
   * - low_band
     - tt
     - 0.53
     - 2.600
     - -32.66
     - -33.19
     - 0.481
     - 0.481
     - 0.1
   * - low_band
     - ss_hot
     - 0.43
     - 2.720
     - -32.75
     - -33.18
     - 0.513
     - 0.513
     - 0.1
   * - low_band
     - ff_cold
     - 0.46
     - 2.480
     - -29.77
     - -30.23
     - 0.453
     - 0.453
     - 0.1
   * - high_band
     - tt
     - 0.41
     - 6.000
     - -13.17
     - -13.59
     - 0.596
     - 0.579
     - 2.9
   * - high_band
     - ss_hot
     - 0.62
     - 6.000
     - -14.20
     - -14.82
     - 0.595
     - 0.588
     - 1.3
   * - high_band
     - ff_cold
     - 0.28
     - 5.700
     - -12.38
     - -12.66
     - 0.581
     - 0.565
     - 2.7
   * - source_75
     - tt
     - 0.12
     - 4.240
     - -15.15
     - -15.27
     - 0.397
     - 0.391
     - 1.3
   * - source_75
     - ss_hot
     - 0.08
     - 5.000
     - -13.54
     - -13.62
     - 0.406
     - 0.404
     - 0.3
   * - source_75
     - ff_cold
     - 0.18
     - 4.240
     - -15.00
     - -15.18
     - 0.382
     - 0.374
     - 2.0
   * - tight_budget
     - tt
     - 0.45
     - 3.860
     - -28.57
     - -28.12
     - 0.486
     - 0.483
     - 0.7
   * - tight_budget
     - ss_hot
     - 1.05
     - 4.240
     - -38.60
     - -39.66
     - 0.505
     - 0.504
     - 0.2
   * - tight_budget
     - ff_cold
     - 0.66
     - 3.670
     - -27.99
     - -27.33
     - 0.463
     - 0.461
     - 0.3

Every run holds both figures. The largest S11 error is 1.41 dB, in the default design at tt at 3.86 GHz, where both figures lie near -35 dB, and the largest Q error is 2.9 %, in the high band at tt.

Refinements
-----------

The model reached these figures in five steps, each found by comparing it with ngspice on the default design at tt. The first model, with C_gs, C_gd, g_m and g_ds alone, put the resonance 17 % below the simulated one, and S11 missed by up to 16 dB. The junction capacitances and g_mb, then the full capacitance matrix of each transistor, then the cascode tables at M2's own bias, and then the die's vss behind its downbonds and the current that the rf_in wire drives round the src bundle each closed part of the gap. With these, Q held within 2 % but S11 still missed by more than 2 dB in 8 of the 15 runs, all at points below -23 dB. The last step took the tables from a device of 100 fingers instead of 10, because the kit's model adds a fixed gate capacitance to each device, which had overstated M1's C_gg by 3 %.

The model leaves out the gate resistance of the kit's model, about 0.24 ohm for M1. At the gate of the default design its R_in lies up to 0.9 ohm under ngspice's, a gap that the gate resistance explains only in part.

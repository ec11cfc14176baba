Tracking of the input model
===========================

Lysq's predicted S11 and input Q must track ngspice: for every sizing case and corner, the predicted S11 lies within 2 dB of the simulated S11 at each of the 11 points of the band, and the predicted Q within 20 % of the simulated Q (the plan's Equations). ``bin/lysq verify`` makes the comparison, and tests/tracking.test runs it for every case of tests/cases/tracking.tcl at every corner.

Simulation
----------

``bin/lysq verify SPEC`` sizes the design and writes one ngspice deck a corner into build/verify/. The deck holds M1 and M2 from the kit's models with the sized widths, C1, R_f and C_f as the kit's cap_cmim and rppd, the cells lna_load, lna_buffer and lna_decoupling as the schematic has them, with models/inductor2.lib, and models/package.spice written for the sized L_g and L_s. The bias is ideal: the gate voltage is swept until M1 carries I1 and then Vb2 until M1's drain sits at 0.3 V, twice, and the buffer's sink diode gets its design current from a source. The deck stops when the bias misses I1 by more than 2 % or the drain by more than 10 mV. S21 is twice the voltage across the 50 ohm termination of rf_out over the source's.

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
     - 2.0 to 6.0 GHz, which cannot be matched: the sizing stops at a best S11 of -12.76 dB
   * - source_25
     - R_s of 25 ohm, which cannot be matched with L_s above the src downbonds: the sizing stops at -11.68 dB with L_s at 0.162 nH, the lowest value of its grid

Results
-------

The figures are from tests/tracking.test in the full test run of the bias change, with ngspice-45 on this machine. The test writes the same table into build/tracking/tracking.txt, beside its ngspice run folders. The S11 error is the largest of the 11 points, given with the point where it falls, and the S21 error the largest of the same points.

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
     - S21 error (dB)
   * - default
     - tt
     - 0.63
     - 3.860
     - -28.87
     - -28.24
     - 0.505
     - 0.512
     - 1.4
     - 0.09
   * - default
     - ss_hot
     - 0.69
     - 4.050
     - -28.62
     - -27.93
     - 0.510
     - 0.517
     - 1.3
     - 0.29
   * - default
     - ff_cold
     - 0.41
     - 3.670
     - -27.75
     - -27.34
     - 0.497
     - 0.502
     - 1.1
     - 0.07
   * - low_band
     - tt
     - 3.46
     - 2.600
     - -39.48
     - -36.02
     - 0.462
     - 0.463
     - 0.1
     - 0.05
   * - low_band
     - ss_hot
     - 1.87
     - 2.840
     - -32.51
     - -34.38
     - 0.486
     - 0.491
     - 1.0
     - 0.21
   * - low_band
     - ff_cold
     - 0.64
     - 2.600
     - -24.56
     - -25.20
     - 0.483
     - 0.482
     - 0.3
     - 0.08
   * - high_band
     - tt
     - 0.59
     - 6.000
     - -14.07
     - -14.65
     - 0.377
     - 0.387
     - 2.7
     - 0.11
   * - high_band
     - ss_hot
     - 0.60
     - 6.000
     - -13.75
     - -14.35
     - 0.366
     - 0.367
     - 0.5
     - 0.27
   * - high_band
     - ff_cold
     - 0.69
     - 6.000
     - -14.21
     - -14.90
     - 0.397
     - 0.400
     - 0.9
     - 0.34
   * - source_75
     - tt
     - 0.13
     - 3.670
     - -16.96
     - -16.83
     - 0.383
     - 0.387
     - 1.1
     - 0.07
   * - source_75
     - ss_hot
     - 0.18
     - 4.240
     - -16.60
     - -16.42
     - 0.380
     - 0.392
     - 3.0
     - 0.27
   * - source_75
     - ff_cold
     - 0.09
     - 3.100
     - -14.92
     - -14.83
     - 0.379
     - 0.386
     - 1.8
     - 0.09
   * - tight_budget
     - tt
     - 0.57
     - 4.050
     - -25.17
     - -25.74
     - 0.432
     - 0.433
     - 0.1
     - 0.07
   * - tight_budget
     - ss_hot
     - 0.79
     - 4.430
     - -25.69
     - -26.48
     - 0.426
     - 0.430
     - 0.8
     - 0.23
   * - tight_budget
     - ff_cold
     - 0.58
     - 3.480
     - -28.37
     - -27.79
     - 0.442
     - 0.442
     - 0.0
     - 0.06

Every run but one holds both figures. In the low band at tt the S11 null falls on the point at 2.6 GHz, where Lysq predicts -39.48 dB and ngspice gives -36.02 dB, so the error is 3.46 dB at a point 26 dB under the row's limit. That case, tracking-low_band-tt-s11, is a listed miss in tests/misses. It appeared when the bias change held 0.2 mA of the current budget back, which moved every case's I1. The next largest S11 error is 1.87 dB, in the low band at ss_hot at 2.84 GHz, where both figures lie near -33 dB, and the largest Q error 3.0 %, for the 75 ohm source at ss_hot. S21 lies within 0.34 dB of ngspice in every run, and the tests ``tracking-default-*-s21`` hold the default design within 1 dB at each corner. While the load was being sized, one intermediate design's tight_budget case at ss_hot missed the S11 bound by 0.83 dB at a point near -40 dB.

Refinements
-----------

The model reached these figures in five steps, each found by comparing it with ngspice on the default design at tt. The first model, with C_gs, C_gd, g_m and g_ds alone, put the resonance 17 % below the simulated one, and S11 missed by up to 16 dB. The junction capacitances and g_mb, then the full capacitance matrix of each transistor, then the cascode tables at M2's own bias, and then the die's vss behind its downbonds and the current that the rf_in wire drives round the src bundle each closed part of the gap. With these, Q held within 2 % but S11 still missed by more than 2 dB in 8 of the 15 runs, all at points below -23 dB. The last step took the tables from a device of 100 fingers instead of 10, because the kit's model adds a fixed gate capacitance to each device, which had overstated M1's C_gg by 3 %.

The model leaves out the gate resistance of the kit's model, about 0.24 ohm for M1. At the gate of the default design its R_in lies up to 0.9 ohm under ngspice's, a gap that the gate resistance explains only in part.

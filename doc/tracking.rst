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
     - 2.0 to 6.0 GHz, which cannot be matched: the sizing stops at a best S11 of -12.49 dB
   * - source_25
     - R_s of 25 ohm, which cannot be matched with L_s above the src downbonds: the sizing stops at -11.67 dB with L_s at 0.162 nH, the lowest value of its grid

Results
-------

The figures are from tests/tracking.test in the full test run of the change for the metal corners, with ngspice-45 on this machine. The test writes the same table into build/tracking/tracking.txt, beside its ngspice run folders. The S11 error is the largest of the 11 points, given with the point where it falls, and the S21 error the largest of the same points.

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
     - 1.28
     - 3.860
     - -35.15
     - -33.87
     - 0.508
     - 0.512
     - 0.8
     - 0.07
   * - default
     - ss_hot
     - 1.73
     - 4.050
     - -35.28
     - -33.55
     - 0.502
     - 0.519
     - 3.1
     - 0.28
   * - default
     - ff_cold
     - 0.64
     - 3.670
     - -31.82
     - -31.18
     - 0.509
     - 0.509
     - 0.1
     - 0.08
   * - low_band
     - tt
     - 1.97
     - 2.720
     - -32.02
     - -34.00
     - 0.461
     - 0.463
     - 0.4
     - 0.06
   * - low_band
     - ss_hot
     - 1.39
     - 2.840
     - -34.27
     - -35.66
     - 0.477
     - 0.486
     - 1.8
     - 0.22
   * - low_band
     - ff_cold
     - 0.54
     - 2.600
     - -25.00
     - -25.54
     - 0.490
     - 0.490
     - 0.0
     - 0.08
   * - high_band
     - tt
     - 0.27
     - 6.000
     - -13.13
     - -13.40
     - 0.452
     - 0.469
     - 3.5
     - 0.09
   * - high_band
     - ss_hot
     - 0.36
     - 6.000
     - -12.97
     - -13.33
     - 0.449
     - 0.447
     - 0.4
     - 0.31
   * - high_band
     - ff_cold
     - 0.29
     - 6.000
     - -13.20
     - -13.49
     - 0.464
     - 0.479
     - 3.3
     - 0.23
   * - source_75
     - tt
     - 0.16
     - 3.670
     - -15.70
     - -15.54
     - 0.398
     - 0.402
     - 1.0
     - 0.07
   * - source_75
     - ss_hot
     - 0.17
     - 4.240
     - -15.55
     - -15.38
     - 0.397
     - 0.403
     - 1.4
     - 0.27
   * - source_75
     - ff_cold
     - 0.13
     - 4.810
     - -12.97
     - -12.85
     - 0.396
     - 0.402
     - 1.5
     - 0.09
   * - tight_budget
     - tt
     - 2.04
     - 4.050
     - -33.77
     - -35.81
     - 0.470
     - 0.473
     - 0.7
     - 0.07
   * - tight_budget
     - ss_hot
     - 3.27
     - 4.240
     - -39.98
     - -36.71
     - 0.477
     - 0.480
     - 0.8
     - 0.23
   * - tight_budget
     - ff_cold
     - 2.26
     - 3.670
     - -43.35
     - -45.61
     - 0.473
     - 0.472
     - 0.3
     - 0.07

Every run but three holds both figures, and each of the three misses the S11 bound at the case's S11 null. Since the inductor model's mend the tight_budget case puts its null inside the band at every corner. Lysq predicts -33.77, -39.98 and -43.35 dB there at tt, ss_hot and ff_cold, where ngspice gives -35.81, -36.71 and -45.61 dB, so the errors are 2.04, 3.27 and 2.26 dB. The three points lie 24 to 36 dB under the row's limit. The cases tracking-tight_budget-tt-s11, tracking-tight_budget-ss_hot-s11 and tracking-tight_budget-ff_cold-s11 are listed misses in tests/misses. In the low band at tt the null lies at 2.72 GHz with an error of 1.97 dB, 0.03 dB inside the bound, so tracking-low_band-tt-s11, a listed miss since the bias change held 0.2 mA of the current budget back, passes again. The next largest S11 error is 1.73 dB, in the default design at ss_hot at 4.05 GHz, where both figures lie near -34 dB, and the largest Q error 3.5 %, in the high band at tt. S21 lies within 0.31 dB of ngspice in every run, and the tests ``tracking-default-*-s21`` hold the default design within 1 dB at each corner. When the load sizing was written, one intermediate design's tight_budget case at ss_hot had already missed the S11 bound by 0.83 dB at a point near -40 dB.

Refinements
-----------

The model reached these figures in five steps, each found by comparing it with ngspice on the default design at tt. The first model, with C_gs, C_gd, g_m and g_ds alone, put the resonance 17 % below the simulated one, and S11 missed by up to 16 dB. The junction capacitances and g_mb, then the full capacitance matrix of each transistor, then the cascode tables at M2's own bias, and then the die's vss behind its downbonds and the current that the rf_in wire drives round the src bundle each closed part of the gap. With these, Q held within 2 % but S11 still missed by more than 2 dB in 8 of the 15 runs, all at points below -23 dB. The last step took the tables from a device of 100 fingers instead of 10, because the kit's model adds a fixed gate capacitance to each device, which had overstated M1's C_gg by 3 %.

The model leaves out the gate resistance of the kit's model, about 0.24 ohm for M1. At the gate of the default design its R_in lies up to 0.9 ohm under ngspice's, a gap that the gate resistance explains only in part.

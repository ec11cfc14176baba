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

The figures are from tests/tracking.test in the full test run of the bias mend, with ngspice-45 on this machine. The test writes the same table into build/tracking/tracking.txt, beside its ngspice run folders. The S11 error is the largest of the 11 points, given with the point where it falls, and the S21 error the largest of the same points.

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
     - 2.27
     - 3.860
     - -38.88
     - -36.61
     - 0.507
     - 0.512
     - 1.0
     - 0.11
   * - default
     - ss_hot
     - 5.45
     - 4.050
     - -42.47
     - -37.02
     - 0.502
     - 0.510
     - 1.6
     - 0.33
   * - default
     - ff_cold
     - 1.42
     - 3.670
     - -34.83
     - -33.41
     - 0.508
     - 0.509
     - 0.1
     - 0.07
   * - low_band
     - tt
     - 1.86
     - 2.600
     - -37.71
     - -35.85
     - 0.483
     - 0.484
     - 0.2
     - 0.05
   * - low_band
     - ss_hot
     - 1.81
     - 2.840
     - -32.78
     - -34.59
     - 0.497
     - 0.505
     - 1.5
     - 0.21
   * - low_band
     - ff_cold
     - 0.24
     - 2.600
     - -23.52
     - -23.77
     - 0.511
     - 0.511
     - 0.1
     - 0.08
   * - high_band
     - tt
     - 0.14
     - 6.000
     - -13.11
     - -13.25
     - 0.454
     - 0.458
     - 0.9
     - 0.13
   * - high_band
     - ss_hot
     - 0.22
     - 6.000
     - -12.96
     - -13.18
     - 0.450
     - 0.455
     - 1.1
     - 0.40
   * - high_band
     - ff_cold
     - 0.16
     - 6.000
     - -13.17
     - -13.32
     - 0.462
     - 0.466
     - 0.9
     - 0.14
   * - source_75
     - tt
     - 0.28
     - 4.050
     - -15.98
     - -15.70
     - 0.401
     - 0.409
     - 2.0
     - 0.11
   * - source_75
     - ss_hot
     - 0.29
     - 4.240
     - -15.88
     - -15.59
     - 0.398
     - 0.404
     - 1.5
     - 0.33
   * - source_75
     - ff_cold
     - 0.21
     - 3.860
     - -15.85
     - -15.64
     - 0.398
     - 0.402
     - 1.1
     - 0.07
   * - tight_budget
     - tt
     - 1.84
     - 4.050
     - -29.95
     - -31.79
     - 0.463
     - 0.467
     - 0.9
     - 0.10
   * - tight_budget
     - ss_hot
     - 1.52
     - 4.240
     - -33.06
     - -34.58
     - 0.475
     - 0.482
     - 1.4
     - 0.27
   * - tight_budget
     - ff_cold
     - 1.88
     - 3.670
     - -35.27
     - -37.15
     - 0.466
     - 0.467
     - 0.1
     - 0.06

Every run but two holds both figures, and each of the two misses the S11 bound at the case's S11 null. Since the bias mend the default design puts its null on a point of the band at tt and ss_hot. Lysq predicts -38.88 dB at 3.86 GHz and -42.47 dB at 4.05 GHz there, where ngspice gives -36.61 and -37.02 dB, so the errors are 2.27 and 5.45 dB on points 27 to 32 dB under the row's limit. The cases tracking-default-tt-s11 and tracking-default-ss_hot-s11 are listed misses in tests/misses. The tight_budget case, whose nulls missed the bound at every corner from the inductor model's mend on, holds it again with errors of 1.52 to 1.88 dB, and its three cases left tests/misses. An error in dB at a null says little about the match, since both figures lie far under -10 dB, but the bound is the specification's stretch row track_s11 and stands. The next largest S11 error is 1.88 dB, in the tight_budget case at ff_cold at 3.67 GHz, and the largest Q error 2.0 %, in the source_75 case at tt. S21 lies within 0.40 dB of ngspice in every run, and the tests ``tracking-default-*-s21`` hold the default design within 1 dB at each corner. When the load sizing was written, one intermediate design's tight_budget case at ss_hot had already missed the S11 bound by 0.83 dB at a point near -40 dB.

Refinements
-----------

The model reached these figures in five steps, each found by comparing it with ngspice on the default design at tt. The first model, with C_gs, C_gd, g_m and g_ds alone, put the resonance 17 % below the simulated one, and S11 missed by up to 16 dB. The junction capacitances and g_mb, then the full capacitance matrix of each transistor, then the cascode tables at M2's own bias, and then the die's vss behind its downbonds and the current that the rf_in wire drives round the src bundle each closed part of the gap. With these, Q held within 2 % but S11 still missed by more than 2 dB in 8 of the 15 runs, all at points below -23 dB. The last step took the tables from a device of 100 fingers instead of 10, because the kit's model adds a fixed gate capacitance to each device, which had overstated M1's C_gg by 3 %.

The model leaves out the gate resistance of the kit's model, about 0.24 ohm for M1. At the gate of the default design its R_in lies up to 0.9 ohm under ngspice's, a gap that the gate resistance explains only in part.

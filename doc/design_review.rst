Design review
=============

A first review of the plan of lna_uwb, held before any design work and recorded in the shared design review, changed the plan at each finding. This table records, for each finding, the case that showed it, its severity, the fix that the project adopted, and the test or run that covers it. Where that test or run is not built yet, the table names the issue that builds it, and signoff/pending holds the row or fault that it will gate.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The bias chain set I1 to 2.0 mA instead of 6.5 to 7 mA, since I_B was only the 50 uA reference at 1:40.
     - high
     - A PMOS mirror of gain near 4 between the trim mirror and MB, so that I_B is near 200 uA.
     - The op bench runs at every corner and over 20 mismatch samples at each, for the rows core_current and core_current_mismatch. The tests i1-bench-0, i1-bench-12 and i1-bench-15 of tests/bias.test hold Lysq's I1 from the mirror's ratios within 5 % of the op bench at tt, where the bench reads 4.5 %, 1.8 % and 1.3 % above them on the committed schematic of the bias mend (doc/design.rst, Operating point). The PMOS mirror has G = 2.5, because M1's 92 fingers give N = 46.
   * - R2
     - MB with its drain at its gate (V_DS near 0.58 V) carries 18 % more current density than M1 at 0.3 V.
     - high
     - MB is cascoded by a replica of M2 on Vb2, so that its drain sits at M1's V_DS, and the gm/ID tables are taken at V_DS = 0.3 V.
     - The cascode replica is in the lna_core schematic and layout of the issue "The LNA's gain core through layout and `signoff run` in CI". The tables come with "gm/ID tables and Lysq's input-network sizing with predicted Q and S11". The op bench and the tests i1-bench-* of tests/bias.test measure the current, and M1 carries 0.4 % more than N times MB at tt and code 12, in a copy of the nominal deck of studies/bias/op_mismatch on the committed schematic of the bias mend.
   * - R3
     - A larger N makes MB one short finger, whose mismatch gives a sigma of 7.8 % on I1, so the 20-sample current row fails.
     - high
     - MB is built of full-width fingers of M1's width, N is near 40, and MB is interdigitated with M1 between dummies.
     - lna_core draws MB as two 4.25 um fingers among M1's 92 (N = 46). The rows core_current (20 samples at tt) and core_current_mismatch (20 samples at each corner) run on the op bench. studies/bias/op_mismatch gives I1 a sigma of 4.4 % at tt over 200 samples on the committed schematic of the bias mend.
   * - R4
     - Trim code 15 takes the core current past 8 mA while the current row reads only the default code.
     - medium
     - I_B = G I_ref (22 + code)/34 with default code 12, and a row trim_max_current at code 15.
     - The binary legs are in lna_bias, and Lysq prints I1 at codes 0, 12 and 15. studies/bias/op_mismatch gives the core current at code 15 a mean plus three sigma of 7.53 mA at tt and 7.30 mA at ss_hot over 200 samples on the committed schematic of the bias mend. The trim bench holds the row trim_max_current at every corner, and the project's row trim_max_current_mismatch on 20 samples at each corner (finding F4 below).
   * - R5
     - A Vb2 taken from diode-connected replicas puts M1's drain at its own V_GS and leaves M2 under 0.2 V, which costs 5 to 7 dB of S21 at the slow corners.
     - high
     - Vb2 comes from a wide-swing cascode bias and is bypassed by cap_cmim.
     - The op bench prints the saturation margins of M1 and M2 at every corner for the rows m1_saturation and m2_saturation, over 20 mismatch samples at each. studies/bias/op_mismatch runs it at the four crossings, where on the committed schematic of the bias mend M1's V_DS stays within 0.281 to 0.314 V and the least device margin of M2 is 211 mV.
   * - R6
     - Plain MIM decoupling behind the 1 nH supply bond wire forms a tank near 1 GHz with a Q near 70, which drives mu below 1 and puts a false S21 peak below the band.
     - high
     - Damped decoupling, with a second cap_cmim behind a kit resistor of about sqrt(L_bond/C), and an sp sweep of 400 points a decade.
     - The stability row, met on the schematic by the sp bench with mu of at least 1.022, and the row stability_mismatch over 20 samples at each corner (finding D1 below). tests/faults/undamped_decoupling.patch, applied to a copy, gives mu_min of 0.812 at tt and 0.640 at ff_cold and a false S21 peak near 1 GHz (doc/design.rst, Undamped decoupling). It is the fault undamped_decoupling of signoff/lna_uwb.toml, which must fail the row (finding F1 below). Lysq checks the Q of every supply tank at every corner, and tests/load.test holds that check to hand values and to the roots of its cubic.
   * - R7
     - A sweep of 40 points a decade misses the 13 to 26 MHz wide stability dip and passes mu wrongly.
     - medium
     - The sp bench sweeps 0.1 to 20 GHz at 400 points a decade.
     - The tests sp-dip-bench, sp-dip-coarse and sp-dip-sides in tests/sp.test: a dip 19.9 MHz wide at 1.155 GHz, midway between two points of a 40-points-a-decade grid, reads mu of 0.6 in the bench and 1.515 in a copy at 40 points a decade.
   * - R8
     - Re-balancing L_s so that Re Zin = R_s collapses equation (2) to Q_NB for every R_f, so R_f had no effect and L_s could go negative.
     - high
     - R_f, L_g and L_s are chosen together against the worst S11 in the band, L_s stays positive, and an input that cannot be matched stops with the best S11 reached.
     - A case in tests/cases that cannot be matched must stop with that error. It comes with "gm/ID tables and Lysq's input-network sizing with predicted Q and S11".
   * - R9
     - The series input model cannot describe the circuit, where R_fM is a shunt at the gate, and it ignored C_gd, which is about as large as C_gs.
     - high
     - Lysq's input model keeps R_fM as a shunt at the gate with C1, the pad and the Miller C_gd. Equations (1) and (2) are printed beside it as the paper's figures.
     - The tracking test against ngspice for every sizing case and corner (lysq:tracking in signoff/pending). It comes with "gm/ID tables and Lysq's input-network sizing with predicted Q and S11".
   * - R10
     - The gain budget had no source for its 13 dB schematic target, and unsized stand-ins gave 8.9 to 10.3 dB.
     - medium
     - A stage-by-stage budget, R_load at the headroom limit, a body-tied follower where needed, and the best figure recorded as pending after three attempts. Finding L1 later set the load by a gain target at ss_hot within the headroom.
     - The s21 row at every corner after extraction. ``bin/lysq size`` prints the stage-by-stage budget at each corner beside V_DS of M2 (doc/design.rst, Gain budget), the tests budget-load-hand, follower-hand and follower-input-hand in tests/load.test hold its stages to hand values, and the tests ``tracking-default-*-s21`` hold Lysq's S21 to ngspice within 1 dB. The headroom holds R_load at its limit, and the prediction at ss_hot is 12.00 dB, at the bound of 0.5 dB under the gain target of 12.5 dB, which ``bin/lysq size`` now checks (finding D3 below). No body-tied follower is used, and the schematic gives at least 11.69 dB.
   * - R11
     - A source resistor with temp=16.85 is simulated at 317 K, so NF reads 0.15 to 0.2 dB high.
     - medium
     - A noiseless source, with the 290 K source term added in the arithmetic.
     - The tests in tests/noise.test. noise-noiseless-buffer and noise-noiseless-pad read 0.00 dB, and noise-pad-290k reads a matched 3 dB pad at 290 K at 3.0103 dB. noise-pad-27c and noise-pad-85c show that the pad's noise follows the simulation's temperature while the source term stays at 290 K, noise-source-noisy shows that a noisy source resistor would count the source twice, and noise-noiseless-ends holds noisy=0 on the bench's source resistor and termination. The noise bench runs at every corner for the row nf, which the schematic meets at 2.32 dB at worst, at ss_hot (doc/noise_bench.rst).
   * - R12
     - The noisy 50 ohm output termination adds (T_L/290)/abs(S21)^2 to F.
     - low
     - The output termination is noiseless.
     - The tests noise-termination-noiseless and noise-termination-noisy in tests/noise.test: a noiseless stage with S21 of 4 reads 0.00 dB in the bench and (T/290)/abs(S21)^2 more, 0.2722 dB, in a copy with a noisy termination. noise-noiseless-ends holds noisy=0 on the termination, and the noise bench runs at every corner, as for R11.
   * - R13
     - The IIP3 slope gate fails near M1's g3 null, so no figure is printed where the linearity is best.
     - medium
     - Both input levels step down by 10 dB, at most three times, and the first clean pair of levels gives the figure, read at its lower level.
     - The tests in tests/im3.test. On records written in the test, im3-steps-down steps down twice past a fifth-order region and reads -8 dBm at -60 dBm, im3-steps-at-most-three reads after three steps and gives no figure where a fourth would be needed, im3-no-figure prints no iip3_dbm where no pair is clean, and im3-slope-inside, im3-slope-outside and im3-tone-slope hold the gate's 10 % on either side. Through the deck, im3-polynomial-null steps down once on a polynomial stand-in with a fifth-order term over a small cubic, and im3-polynomial-fifth, whose cubic term is zero, steps down three times and gives no figure. im3-polynomial-null is a listed miss in tests/misses, because reltol of 1e-5 leaves it at -8.1416 dBm against -8.1226 dBm by hand. The im3 bench runs at every corner for the row iip3, which the schematic meets at -8.19 dBm at worst, at ss_hot, with every pair clean at -40 dBm and no step down (doc/im3_bench.rst).
   * - R14
     - A cut-spiral extraction with resistance counts the winding resistance twice, once in Magic's wires and once in the lumped model.
     - low
     - Resistance is extracted only outside the inductor's IND marker.
     - A Lysq test that compares the extracted inductor branch with the lumped model alone. It comes with the extraction of the whole block, which is not filed yet.

Cases of the second review
--------------------------

A second reading of the plan and the specification raised three cases without simulation. Each was run on stand-in circuits built from the kit's models, and all three hold for the plan. The decks and the run that gives each figure below are in studies/second_review, whose README holds the full tables.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - rule adopted
     - test or run
   * - S1
     - The package model has no bond wire on src, so the benches would pass with an L_s that the assembled chip cannot have. On a stand-in input stage at tt (M1 340 um at 6.5 to 6.7 mA, R_f 1.5 kohm, L_g retuned to 4 GHz, run.sh of case1_src_bond_wire), one 1 nH wire in series with the 0.35 nH L_s moved S11 at 4 GHz from -34.7 dB to -12.0 dB and its band edges to -7.4 and -9.2 dB. A 1 nH wire cost 3.2 dB of gain with feedback and 4.6 dB without. The review's series formula overstates the loss at 5.8 dB, but the case holds. The rf_in bond wire is missing from the model too.
     - high
     - The package model carries n parallel src wires as L_wire/n and R_wire/n, states their coupled inductance, and carries the rf_in wire. The layout gives src at least four parallel wires or down-bonds. Lysq treats L_s as the whole inductance from the src pad to ground, gives the off-chip part as L_s less the wires, and stops when that is negative.
     - The package model and a Lysq test of an L_s below the wires come with "Kit passives, the derived inductor2 model and the package model" and the input sizing of "gm/ID tables and Lysq's input-network sizing with predicted Q and S11". The s11, s21 and nf rows in signoff/pending name the case.
   * - S2
     - The Vb2 branch of the plan, a saturated M1 replica under a diode-connected M2 replica fed by a current, does not define Vb2. On the stand-in of run.sh of case2_vb2_branch, with the feed equal to I_B, it put Vb2 at 0.67 V and M1's V_DS at 59 mV. Tuned for 0.3 V at tt, 30 mismatch samples spread Vb2 over 808 to 1082 mV, put M1 in triode on 2 of 30 samples at tt and 3 of 30 at ss_hot, and lost up to 2.4 dB of gain. M2 kept its margin, because the feed runs out of headroom first, so only the M1 half of the case holds.
     - high
     - No bias branch puts two saturated devices in series under a current feed. Vb2 comes from a diode-connected M2 replica at M2's current density over an NMOS whose gate is tied to Vb2, so that it works in triode, sized for 0.3 V across M1. On the same stand-in this held Vb2 within a sigma of 12 mV and M1's V_DS within 276 to 326 mV. The headroom budget takes the load drop at I1 plus three sigma.
     - The project's own rows s21_mismatch, m1_saturation and m2_saturation, each over 20 mismatch samples at every corner, in signoff/lna_uwb.toml. The triode device is at minimum length. On the committed schematic of the bias mend the least M1 margin is 90.7 mV at ff_cold sample 4, and over 200 samples in studies/bias/op_mismatch M1's V_DS has a sigma of 13.1 mV at tt and no less than 0.261 V. The rows stand in signoff/pending until they hold after extraction.
   * - S3
     - Code 15 raises I1 by 37/34 and the trim_max_current row reads it without mismatch. The plan's own figures give 7.4 to 7.9 mA at code 15 before mismatch. In run.sh of case3_trim_current, a stand-in binary mirror at L 0.13 um gave a sigma of 7.3 % on I1, not the 4 % of MB alone, and put 5 of 40 samples over 8 mA. Legs at L 0.5 um gave 4.8 %. A sigma of 1.5 % would need MB at 8.6 times its area and an I_B of 1.4 mA, which breaks the reference-branch budget. The plan's arithmetic also disagrees with its target, since 50 uA times G = 4 times N = 40 is 8.0 mA at code 12.
     - high
     - The mirror legs and the PMOS mirror use L of at least 0.5 um, and their drains sit at the diode's V_DS. Lysq sizes I1 so that the nominal code-15 core current is at most 8 mA/(1 + 3 sigma), which with a sigma of 4.4 % puts I1 at code 12 at most near 6.2 mA, and the gain cost of that current is checked in the gain budget.
     - The mirror devices are at L 4 um (NMOS) and 1 um (PMOS), and studies/bias/mirror_units gives the NMOS unit 1.3 % more current per 0.1 V of V_DS. Lysq lowers I1 until its prediction of code 15 plus three sigma fits 8 mA at every corner (finding F4 below), and code 15 plus three sigma is 7.53 mA at tt over 200 samples of studies/bias/op_mismatch on the committed schematic of the bias mend. The project's own row trim_max_current_mismatch runs 20 mismatch samples at each corner, highest 7.336 mA at ff_cold sample 4.

Faults of the third review
--------------------------

A review of the landed schematic, tried as a new user would on a fresh clone, found four faults, recorded as D1 to D4 in the shared design review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The stability row judged the nominal sample only. At ff_cold, mu_min was 1.021 on the nominal sample and 0.982 near 7.4 GHz on mismatch sample 15, so CI passed a block that was not unconditionally stable on every sample.
     - high
     - The loop was found by opening one path at a time: the follower's current returns through vdd_buf's decoupling and the vss downbonds, which move M1's body. The package has twelve vss downbonds instead of eight, and M3's drain is fed through 10 ohm of rsil. On the schematic of the inductor model's mend the least mu above 1 GHz is 1.110 on every sample at every corner. On the schematic of the fix, studies/third_review/stability_loop gave at least 1.076 with the downbonds' inductance 30 % higher.
     - The row stability_mismatch, sp.mu_min over 20 samples at tt, ss_hot and ff_cold, met on the schematic at 1.021 and pending until extraction. studies/third_review/stability_loop/run.sh holds every run behind the fix (doc/design.rst, Stability over mismatch). The sp bench prints the least mu above 1 GHz, and the tests sp-dips-above-low, sp-dips-above-high, sp-dip-under-1ghz and sp-dip-over-1ghz hold that figure to hand values.
   * - D2
     - The package model stood outside [[rebuilt]], because sign-off reads a committed .lib as Liberty, so its 'tool:' row in signoff/pending would have blocked a release.
     - low
     - The package model is models/package.spice, with the schematics' extension, and the 'tool:' row is gone.
     - [[rebuilt]] in signoff/lna_uwb.toml compares it with the fresh build on every run, and the test package-writes-committed in tests/package.test does too.
   * - D3
     - ``bin/lysq size`` printed a missed gain target as if it were met. With the band moved to 2.4 to 4.2 GHz it gave "reached 10.02 dB" under the 12.5 dB target and S21 of 9.93 dB at ff_cold under the 10 dB row, and exited 0.
     - medium
     - After writing sizes.json, ``bin/lysq size`` prints one line for each miss of the s11 or s21 row at a corner or of the gain target by more than 0.5 dB, naming the row, the corner and both figures, and exits with status 3.
     - tests/targets.test: the gain target just past and just inside its bound on both sides, the s21 row missed at one corner only at each of two corners in turn, S11 just past and just inside -10 dB, the worst point in both orders, missing and garbled predictions, and ``bin/lysq size`` on the moved band, which exits 3 with its miss lines.
   * - D4
     - The inductor2 model had no independent check. An EM-based reference of the same PCell differed from it by more than 10 % in L and 20 % in Q at four and five turns, and by more on a single turn.
     - medium
     - A second calculation on the drawn geometry found two wrong terms. Lysq reads the kit's PCell as drawn into centre-line segments and sums Greenhouse's partial inductances on them, and solves the strip's cross-section in filaments for its AC resistance. The former model lay 12 to 21 % above the Greenhouse sum at 1 GHz, because its skin-effect section added up to 17 % of L below f0 and the modified Wheeler formula reads 5 to 7 % high at three and five turns. The filament solution supports the current on both faces of the strip, a factor of 1.60 at f0 against the one-face 2.36. The model now takes l0 from Greenhouse's sum on closed octagons with the leads, given to the SPICE form as an instance parameter, uses the two-face factor, and holds l0 at DC, and it lies within 1 % of the sum on the drawn spiral at 1 GHz. The load moved with it to w 5.5 um, d 100.22 um and 4 turns, and the sizing's load search now tries each inductor at the largest R_load that keeps the headroom (doc/inductor_model.rst, Independent check). The model then took the corners' TopMetal1 and TopMetal2 sheet resistances, with which the design's inductor has Q at f0 of 7.54 at tt, 5.49 at ss_hot and 11.34 at ff_cold, and the load was sized again with a peaking limit of 1.7 dB (doc/inductor_model.rst, Metal corners).
     - studies/inductor/check/run.sh gives the three geometries by both methods and the resistance factors. tests/inductor.test holds l0 within 2 % of Greenhouse's sum on the drawn spiral at one, three and five turns, the Tcl and SPICE forms together with l0 on the instance and at ss_hot's metal, and an instance without l0 or a deck without the sheet parameters to a stop. The inductor's Q at the three corners, by both forms, is in the run of studies/inductor/check/run.sh. tests/spiral.test holds the reading of the drawn polygons (the flats at d and the outer diameter as the model has them) and a geometry the PCell refuses, tests/greenhouse.test the segment formulas against Neumann's integral at two points each, a square turn against Grover's closed form and pairs in both orders, and tests/filament.test the solver at DC, against the slab and in convergence. Grover's printed tables are not on this machine, so Neumann's integral stands in for them.

Faults of the fourth review
---------------------------

A review of the fourth landing, tried on a fresh clone with an empty HOME on two cores, found three faults, recorded as F1 to F3 in the shared design review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The faults undamped_decoupling and open_feedback_resistor stood in signoff/pending as rows that signoff could not take. signoff runs a [[fault]] against a row's schematic item while the block has no layout, and a copy with R_f's end floating gave S11 of -7.69 dB at tt.
     - high
     - Both are [[fault]] entries in signoff/lna_uwb.toml, each built by ``make schematic-update`` in its copy. tests/faults/open_feedback_resistor.patch moves R_f's upper end off out in the cell description of lib/lysq/cells.tcl, which the layout generator reads through sizes.json. Both pending rows are gone.
     - The faults check of ``signoff run``, which .ci/run calls. On the committed schematic of the bias mend it caught undamped_decoupling by spec:stability with mu of 0.632 at ff_cold, and open_feedback_resistor by spec:s11 with -7.01 dB at ss_hot (doc/design.rst, Undamped decoupling and Open feedback resistor).
   * - F2
     - The row s21_mismatch ran its 20 samples at tt only, while the gain is thinnest at ss_hot, where the samples reach 11.42 dB against 11.79 dB nominal.
     - medium
     - The row runs at tt, ss_hot and ff_cold, on the same runs as stability_mismatch.
     - spec:s21_mismatch of ``signoff run``, least 11.49 dB at ss_hot sample 5 on the schematic, which signoff/pending gives.
   * - F3
     - ``bin/lysq size`` printed a missed figure with two decimals, so a prediction of 9.996 dB read "10.00" on the line of a missed 10 dB row. Nothing told the user which rows Lysq leaves to the benches.
     - low
     - A missed figure is printed with as many places as it takes to stand past its bound. The README lists the rows that Lysq predicts and the bench that judges each other row.
     - tests/targets.test: describe-s21-under and describe-s11-over, 0.004 dB past each bound, describe-s21-fine a millionth of a dB past it, and describe-gain-under and describe-gain-over 0.504 dB either side of the gain target.

Faults of the fifth review
--------------------------

A review after the bias, the trim register and the first part of the inductor's second method had landed drew new mismatch samples on copies and found one fault, recorded as F4 in the shared design review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F4
     - The core current at trim code 15 left the budget over mismatch at ff_cold. The row trim_max_current_mismatch ran its 20 samples at tt only, and at ff_cold 200 samples gave a mean plus three sigma of 8.02 mA and two samples above 8 mA.
     - high
     - trim_max_current_mismatch and the project's new rows trim_steps_mismatch and trim_range_mismatch run 20 samples at tt, ss_hot and ff_cold. Lysq predicts the core current's mean and sigma at every corner and code from the kit's mismatch parameters, read from the kit's model files at run time, and lowers I1 until the mean plus three sigma fits 8 mA (doc/sizing.rst, Core current over mismatch). The schematic writes M1, M2, MB and MB's cascode as the instances that the layout draws. M1 went from 94 to 92 fingers and I1 by the ratios from 5.875 to 5.750 mA (doc/trim_bench.rst, Core current over mismatch).
     - studies/bias/trim_mismatch on the committed design of the bias mend at ff_cold and code 15, seeds 1 to 200: mean 6.913 mA, sigma 0.301 mA, highest 7.840 mA, mean plus three sigma 7.816 mA. spec:trim_max_current_mismatch of ``signoff run`` at the three corners, highest 7.336 mA at ff_cold sample 4. tests/mismatch.test holds the prediction to a hand calculation, to 300 kit draws of one device and to the 200-sample run, and its miss line to 0.01 mA either side of the budget.

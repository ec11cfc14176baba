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
     - The op bench at every corner and a Lysq test that the bias arithmetic gives I1 within 5 % of the schematic. Not built yet; they come with the bias and trim register issue, which is not filed yet.
   * - R2
     - MB with its drain at its gate (V_DS near 0.58 V) carries 18 % more current density than M1 at 0.3 V.
     - high
     - MB is cascoded by a replica of M2 on Vb2, so that its drain sits at M1's V_DS, and the gm/ID tables are taken at V_DS = 0.3 V.
     - The cascode replica is in the lna_core schematic and layout of the issue "The LNA's gain core through layout and `signoff run` in CI". The op bench and the Lysq bias test that show the current come with the bias issue. The tables come with "gm/ID tables and Lysq's input-network sizing with predicted Q and S11".
   * - R3
     - A larger N makes MB one short finger, whose mismatch gives a sigma of 7.8 % on I1, so the 20-sample current row fails.
     - high
     - MB is built of full-width fingers of M1's width, N is near 40, and MB is interdigitated with M1 between dummies.
     - lna_core draws MB as two 4.25 um fingers among M1's 80 (N = 40). The core_current row with 20 mismatch samples comes with the op bench of the bias issue.
   * - R4
     - Trim code 15 takes the core current past 8 mA while the current row reads only the default code.
     - medium
     - I_B = G I_ref (22 + code)/34 with default code 12, and a row trim_max_current at code 15.
     - The trim bench and the trim_max_current row come with the bias and trim register issue.
   * - R5
     - A Vb2 taken from diode-connected replicas puts M1's drain at its own V_GS and leaves M2 under 0.2 V, which costs 5 to 7 dB of S21 at the slow corners.
     - high
     - Vb2 comes from a wide-swing cascode bias and is bypassed by cap_cmim.
     - The op bench prints V_DS of M1 and M2 at every corner. It comes with the bias issue.
   * - R6
     - Plain MIM decoupling behind the 1 nH supply bond wire forms a tank near 1 GHz with a Q near 70, which drives mu below 1 and puts a false S21 peak below the band.
     - high
     - Damped decoupling, with a second cap_cmim behind a kit resistor of about sqrt(L_bond/C), and an sp sweep of 400 points a decade.
     - The stability row and the fault undamped_decoupling, which must fail it. They come with "Load, buffer and decoupling sizing, the lna_uwb schematic, and the sp bench".
   * - R7
     - A sweep of 40 points a decade misses the 13 to 26 MHz wide stability dip and passes mu wrongly.
     - medium
     - The sp bench sweeps 0.1 to 20 GHz at 400 points a decade.
     - A measurement test on a known narrow resonance, with the sp bench of "Load, buffer and decoupling sizing, the lna_uwb schematic, and the sp bench".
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
     - A stage-by-stage budget, R_load at the headroom limit, a body-tied follower where needed, and the best figure recorded as pending after three attempts.
     - The s21 row at every corner after extraction. The budget comes with "Load, buffer and decoupling sizing, the lna_uwb schematic, and the sp bench".
   * - R11
     - A source resistor with temp=16.85 is simulated at 317 K, so NF reads 0.15 to 0.2 dB high.
     - medium
     - A noiseless source, with the 290 K source term added in the arithmetic.
     - A measurement test in which a noiseless network reads 0.00 dB and a matched 3 dB pad reads 3.01 dB. It comes with the noise bench, which is not filed yet.
   * - R12
     - The noisy 50 ohm output termination adds (T_L/290)/abs(S21)^2 to F.
     - low
     - The output termination is noiseless.
     - The same measurement test as R11.
   * - R13
     - The IIP3 slope gate fails near M1's g3 null, so no figure is printed where the linearity is best.
     - medium
     - Both input levels step down by 10 dB, at most three times, and the lowest clean pair gives the figure.
     - A measurement test on a polynomial stand-in with a g3 null, and the im3 bench at every corner. They come with the im3 bench, which is not filed yet.
   * - R14
     - A cut-spiral extraction with resistance counts the winding resistance twice, once in Magic's wires and once in the lumped model.
     - low
     - Resistance is extracted only outside the inductor's IND marker.
     - A Lysq test that compares the extracted inductor branch with the lumped model alone. It comes with the extraction of the whole block, which is not filed yet.

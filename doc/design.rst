lna_uwb design
==============

lna_uwb is the resistive shunt-feedback cascode LNA of the plan, for 3.1 to 5 GHz at 1.2 V on IHP SG13G2. The input transistor M1 under its cascode M2 drives a load of R_load in series with an inductor to vdd, R_f in series with C_f feeds the drain of M2 back to the gate of M1, and a source follower passes the out node to the 50 ohm rf_out port. Off-chip L_g and L_s, in the package model, complete the input match. The block is a schematic of seven cells, written by ``bin/lysq netlist``. The six cells under the top are laid out by layout/lna_uwb.py and pass drc and lvs in ``signoff run signoff/lna_uwb.toml``, and all but lna_load pass pex. lna_load's pex runs on the project's own extraction, which signoff does not accept yet (Extraction of lna_load). The block itself is not laid out yet. The bias is the plan's binary trim mirror, set by the pins trim0 to trim3, which every bench drives from a model of the trim register. Every part and row that is not built or not met stands in signoff/pending.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - state
   * - lna_core
     - M1, M2, the bias replica MB of M1 with its cascode MC, dummies
     - laid out
   * - lna_feedback
     - R_f (rppd) and C_f (cap_cmim)
     - laid out
   * - lna_load
     - R_load (rppd) at the out node and the inductor2 L_load between it and vdd
     - laid out
   * - lna_buffer
     - C_sf, M3's gate resistor (rhigh), the follower M3 with its drain resistor (rsil), its sink M4 mirrored from the diode M5, the sink's bypass, C2
     - laid out
   * - lna_decoupling
     - a plain cap_cmim and a second cap_cmim behind an rsil damping resistor, once on vdd and once on vdd_buf
     - laid out
   * - lna_bias
     - iref's NMOS diode, the 22 always-on legs and the legs of 1, 2, 4 and 8 units behind the trim switches, the PMOS diode with outputs to MB's cascode, the Vb2 branch and the buffer's sink, the Vb2 branch of an M2 replica over a triode device, R_B (rhigh) and the bypass capacitors of MB's gate and Vb2
     - laid out
   * - lna_uwb
     - C1 from rf_in to the gate and an instance of each cell, lna_decoupling twice
     - schematic

Sizes
-----

All sizes come from designs/lna_uwb/spec.tcl through ``bin/lysq size``, which prints the whole table. The table below gives the parts that set the figures. Values of resistors and capacitors are the kit's at the typical corner and 27 C.

.. list-table::
   :header-rows: 1

   * - part
     - device
     - size
     - value
   * - M1
     - sg13_lv_nmos, L 0.13 um
     - 391 um, 92 fingers of 4.25 um in instances of 20, 52 and 20
     - I1 5.753 mA at code 12 in the sizing, 5.750 mA by the mirror's ratios
   * - MB
     - sg13_lv_nmos, L 0.13 um
     - two instances of one finger of 4.25 um
     - M1 over MB N = 46
   * - M2
     - sg13_lv_nmos, L 0.13 um
     - 240 um, 48 fingers of 5 um in instances of 10, 28 and 10
     - 
   * - R_f
     - rppd
     - 1 x 5.85 um
     - 1573 ohm
   * - C_f
     - cap_cmim
     - 36.5 x 36.5 um
     - 2.004 pF
   * - C1
     - cap_cmim
     - 63.19 x 63.19 um
     - 6.000 pF
   * - R_load
     - rppd
     - 10 x 2.03 um
     - 59.7 ohm, 65.3 ohm at ss_hot
   * - L_load
     - inductor2 w 5.5 um, s 2.1 um, d 100.22 um, 4 turns, outer 156.9 um
     - 
     - 3.000 nH and Q 7.54 at f0, self-resonance 24.0 GHz, 9.12 ohm DC at ss_hot
   * - M3
     - sg13_lv_nmos, L 0.13 um, bulk on vss
     - 120 um, 24 fingers of 5 um
     - 3.0 mA
   * - R_drain
     - rsil, from vdd_buf to M3's drain
     - 15.6 x 21.025 um
     - 10.0 ohm
   * - M4, M5
     - sg13_lv_nmos, L 0.2 um
     - 200 um and 5 um, fingers of 5 um
     - 40:1
   * - C_sf, C2
     - cap_cmim
     - 44.215 and 58.45 um square
     - 2.940 pF and 5.134 pF
   * - decoupling
     - cap_cmim, and cap_cmim behind rsil
     - 57.68 um square; three of 66.615 um square behind 2 x 2.73 um
     - 5.000 pF plain; 20.0 pF behind 14.0 ohm, on each supply
   * - reference diode and legs
     - sg13_lv_nmos, L 4 um, units of 0.3 um
     - 34 units, legs of 22, 1, 2, 4 and 8 units
     - 50 uA in the diode
   * - switches
     - sg13_lv_nmos, L 0.13 um, 0.5 um for each unit
     - one on each leg and on the diode
     - the always-on ones and the diode's gated by vdd
   * - PMOS mirror
     - sg13_lv_pmos, L 1 um, fingers of 4 um
     - diode 8, MB's cascode 20, Vb2 branch 8, buffer's sink 12 fingers
     - G = 20/8 = 2.5
   * - Vb2 branch
     - sg13_lv_nmos, L 0.13 um
     - replica of M2 2.085 um over a triode device of 0.395 um
     - 50 uA at code 12
   * - R_B
     - rhigh
     - 1 x 6.655 um
     - 10.0 kohm
   * - MB's gate bypass
     - cap_cmim
     - 51.585 um square
     - 4.000 pF
   * - Vb2 bypass
     - cap_cmim
     - three of 62.98 um square
     - 17.88 pF, 60 times M2's gate capacitance

The off-chip L_g and L_s of the package model are 2.482 nH and 0.467 nH in total, the rf_in wire's 0.975 nH and the src downbonds' 0.159 nH included. The die's vss reaches the paddle through twelve downbonds, 0.078 nH together. The rules behind each value are in doc/sizing.rst.

The load moved with the mend of the inductor model (doc/inductor_model.rst). The former load was inductor2 w 7 um, d 146.74 um and 3 turns with R_load of 61.5 ohm. Greenhouse's sum gives that spiral 2.671 nH at low frequency, where the former model read 3.000 nH at f0 (doc/inductor_model.rst, Independent check). With the mended model the sizing chose the spiral of four turns above, with R_load of 59.1 ohm and R_f of 1500 ohm.

The load moved again when the model took the corners' TopMetal sheet resistances (doc/inductor_model.rst, Metal corners). At ss_hot the spiral's DC resistance rose from 7.50 to 9.12 ohm and its Q at f0 fell to 5.49, and at ff_cold its Q rose to 11.34. With the peaking limit at 1.5 dB the sizing could then reach only 11.26 dB at ss_hot with a spiral of 2.61 nH, under the target's lower bound of 12.0 dB, because the same spiral of 3 nH peaked by 1.65 dB at ff_cold. The limit is now 1.7 dB (Schematic figures below). The spiral stayed, and R_load came down to 57.5 ohm to keep M2's headroom, so that at ss_hot R_load and the spiral sum to 71.9 ohm against 72.0 ohm before. The input search then set R_f to 1573 ohm and the off-chip inductors to the values above. The least S21 that Lysq predicts at ss_hot fell from 12.12 to 12.00 dB. On the schematic, S21 at ss_hot went from 11.81 to 11.69 dB, the worst S11 from -11.80 dB at ss_hot to -11.87 dB at ff_cold, NF at ss_hot from 2.32 to 2.37 dB and IIP3 at ss_hot from -8.19 to -7.91 dBm.

The bias moved with the fifth review's finding F4, the core current at trim code 15 over mismatch at ff_cold (doc/trim_bench.rst, Core current over mismatch). Lysq now predicts the core current's mean and sigma at every corner and code and lowers I1 until the mean plus three sigma fits 8 mA, and the schematic writes M1, M2, MB and MB's cascode as the instances that the layout draws. M1 went from 94 to 92 fingers, N from 47 to 46 and I1 by the mirror's ratios from 5.875 to 5.750 mA. With less current the headroom allowed R_load of 59.7 ohm, and the least S21 that Lysq predicts at ss_hot rose from 12.00 to 12.02 dB. On the schematic, S21 at ss_hot went from 11.69 to 11.72 dB, the worst S11 from -11.87 dB at ff_cold to -11.96 dB at ss_hot, NF at ss_hot from 2.37 to 2.41 dB and IIP3 at ss_hot from -7.91 to -7.99 dBm.

The drain resistor widened with the layout of lna_buffer. The process specification limits rsil by its contacts, and the kit's technology parameters give each head contact 0.11 mA, so the former resistor of 4 um, whose head holds 11 contacts, carried 1.21 mA where the buffer draws up to 4.14 mA. Lysq now makes R_drain as wide as the head must be for 4.98 mA (doc/sizing.rst), 15.6 um, and 21.025 um long for the same 10 ohm. The least S21 that Lysq predicts at ss_hot fell from 12.020 to 12.017 dB. In the ``signoff run signoff/lna_uwb.toml`` that ``make`` ran on the layout landing, S21 at ss_hot went from 11.72 to 11.71 dB and the worst S11 from -11.96 to -11.95 dB at ss_hot. Every other row of the schematic kept its figure at the digits of the tables below.

Gain budget
-----------

``bin/lysq size`` gives S21 at each corner's least point in the band as the product of three stages, S21 = 2 G_m abs(Z_L) A_f. G_m is the current into the out node's load per volt of the source, abs(Z_L) the impedance of that load (R_load and the inductor with the supply behind them, beside the follower's input), and A_f the follower's gain into the 50 ohm termination through C2 and the output bond wire. V_DS of M2 is the supply less the load's DC drop at I1 and less M1's 0.3 V.

.. list-table::
   :header-rows: 1

   * - corner
     - point
     - G_m
     - abs(Z_L)
     - A_f
     - S21
     - V_DS of M2
   * - tt
     - 3.10 GHz
     - 41.2 mS
     - 100.9 ohm
     - 0.487
     - 12.14 dB
     - 0.521 V
   * - ss_hot
     - 3.10 GHz
     - 39.6 mS
     - 106.4 ohm
     - 0.474
     - 12.02 dB
     - 0.412 V
   * - ff_cold
     - 3.10 GHz
     - 42.8 mS
     - 95.2 ohm
     - 0.502
     - 12.25 dB
     - 0.626 V

At ss_hot with I1 three sigma high, V_DS of M2 is 0.351 V, and 0.374 V at code 15, against the plan's 0.35 V and 0.3 V. The headroom thus holds R_load at 59.7 ohm, and S21 reaches 12.02 dB at ss_hot, 0.02 dB inside the 12.5 dB target less 0.5 dB, which ``bin/lysq size`` checks. S21 peaks by at most 1.44 dB above the band's least at any corner, under the limit of 1.7 dB. The follower passes 0.47 to 0.50, under the plan's 0.6, because C_sf, C2, the drain resistor and the output bond wire each take a little and the 50 ohm termination is not far above 1/g_m of M3.

``bin/lysq verify``, which runs the sized network in ngspice with an ideal bias, gives S21 within 0.33 dB of this prediction at every point and corner, in its run on the committed design of the bias mend (doc/tracking.rst).

Schematic figures
-----------------

The figures below are from ``signoff run signoff/lna_uwb.toml`` on the committed schematic of the layout landing, which runs the sp bench at each corner on the nominal sample and on 20 mismatch samples. They equal those of the bias mend but for S11 and S21 at ss_hot. The sp bench and its tests are described in doc/sp_bench.rst.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - least margin
   * - s11
     - at most -10 dB
     - -13.41
     - -11.95
     - -12.03
     - 1.95 dB at ss_hot
   * - s21
     - at least 10 dB
     - 12.08
     - 11.71
     - 12.39
     - 1.71 dB at ss_hot
   * - band_low
     - at most 3.1 GHz
     - 0.96
     - 0.65
     - 1.70
     - 1.40 GHz at ff_cold
   * - band_high
     - at least 5.0 GHz
     - 7.15
     - 7.03
     - 7.13
     - 2.03 GHz at ss_hot
   * - stability (mu)
     - at least 1
     - 1.030
     - 1.040
     - 1.022
     - 0.022 at ff_cold, below 1 GHz
   * - s22 (stretch)
     - at most -10 dB
     - -8.64
     - -9.78
     - -7.65
     - missed by 2.35 dB at ff_cold
   * - s12 (stretch)
     - at most -25 dB
     - -35.95
     - -36.57
     - -35.51
     - 10.51 dB at ff_cold

Over the 20 mismatch samples of each corner, the figures spread as follows. The rows s21_mismatch and stability_mismatch read all three corners from the same runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - S21, least in the band
     - 11.82 to 12.34 dB
     - 11.49 to 11.97 dB
     - 12.12 to 12.65 dB
   * - S11, worst in the band
     - -13.67 to -12.99 dB
     - -12.20 to -11.63 dB
     - -12.21 to -11.93 dB
   * - mu, least over the sweep
     - 1.029 to 1.032
     - 1.039 to 1.042
     - 1.021 to 1.024
   * - mu, least above 1 GHz
     - 1.114 to 1.116
     - 1.113 to 1.115
     - 1.110 to 1.112

Each of these rows stays in signoff/pending until it holds after extraction. S21 at ss_hot lies 0.31 dB under the prediction of 12.02 dB. ``bin/lysq verify``, with its ideal bias at the sizing's I1, differs from the prediction by up to 0.33 dB there, and the real bias carries I1 under the sizing's 5.753 mA at ss_hot (Operating point). The two were not taken apart. The least mu and its margin are discussed under Stability over mismatch below.

An earlier sizing of the change that sized the load bypassed Vb2 with 4 pF, which the model does not see, since it holds M2's gate at AC ground. The schematic then gave S11 of -10.75 dB at ff_cold, and -12.2 dB with a bypass of 20 pF. The stiffer bypass also raised S21's peak above the band at ff_cold by about 0.8 dB, and with the load of that sizing (52.1 ohm and 3.45 nH, a peaking limit of 2 dB) the lower -3 dB edge rose to 3.8 GHz. Vb2's bypass is therefore 60 times M2's gate capacitance. The peaking limit was 1.5 dB until the inductor model took the corners' metal, which raised the spiral's Q at ff_cold to 11.34 and left no load of 12 dB at ss_hot within 1.5 dB. At 1.7 dB the lower -3 dB edge at ff_cold moved from 1.68 to 2.38 GHz, still 0.72 GHz under the row's 3.1 GHz, and mu at ff_cold stayed at 1.022. A limit of 2 dB picks the same load. After the bias mend the pick peaks by 1.44 dB and the edge lies at 1.70 GHz.

Noise and linearity
-------------------

NF and IIP3 below are from the same spec run, on the nominal sample. The benches and their tests are described in doc/noise_bench.rst and doc/im3_bench.rst.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - least margin
   * - nf
     - at most 4 dB
     - 2.04
     - 2.41
     - 1.64
     - 1.59 dB at ss_hot
   * - iip3
     - at least -12 dBm
     - -7.42
     - -7.99
     - -6.86
     - 4.01 dB at ss_hot

NF is worst at 5 GHz at every corner. IIP3 is worst on the pair at 3.1 and 3.2 GHz at tt and ss_hot, and on the pair at 4.9 and 5.0 GHz at ff_cold. Every pair passed the slope gate at the first two levels, so every figure was read at -40 dBm and none stepped down. Both rows stay in signoff/pending until they hold after extraction.

Crossings of the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The specification's corners tie the process, the passives, the supply and the temperature together. ``studies/crossings/sp_noise_im3/run.sh`` (studies/crossings/README.md) runs the sp, noise and im3 benches as signoff writes them, on the nominal sample, at those three corners and at four crossings of their ranges. The TopMetal sheet resistances follow the passives, and models/inductor2.lib reads them, so each crossing's inductor carries the metal of its passives. The figures below are from its run on the committed schematic of the bias mend. The first three lines of that run repeat the signoff figures in build/signoff/lna_uwb/spec/values.csv, which the tables above give, to the last digit shown for S11, S21, mu, NF and IIP3. They also repeat the frequencies where signoff found NF and IIP3 worst.

.. list-table::
   :header-rows: 1

   * - run
     - MOS
     - res and cap
     - temp
     - vdd
     - S11 (dB)
     - S21 (dB)
     - mu
     - NF (dB)
     - IIP3 (dBm)
   * - ss_cold
     - ss
     - wcs
     - -40 C
     - 1.14 V
     - -13.61
     - 12.94
     - 1.037
     - 1.56
     - -8.82
   * - ff_hot_low
     - ff
     - bcs
     - 85 C
     - 1.14 V
     - -12.44
     - 11.06
     - 1.025
     - 2.52
     - -6.50
   * - ss_hot_bcs
     - ss
     - bcs
     - 85 C
     - 1.14 V
     - -12.91
     - 10.89
     - 1.027
     - 2.49
     - -7.12
   * - ff_cold_wcs
     - ff
     - wcs
     - -40 C
     - 1.26 V
     - -13.99
     - 13.27
     - 1.033
     - 1.59
     - -7.51

Every row that these benches hold is met at the crossings. The least margins there are S21 of 0.89 dB at ss_hot_bcs, NF of 1.48 dB at ff_hot_low, and IIP3 of 3.18 dB at ss_cold, on the pair at 3.1 GHz. Each is smaller than the least margin of its row at the three corners. S21 at ss_hot_bcs lies 0.83 dB under ss_hot, and IIP3 at ss_cold lies 0.83 dB under ss_hot. The study does not take the causes of either apart. S11 and mu are no worse at the crossings than at the corners, with the worst S11 of -12.44 dB and the least mu of 1.025, both at ff_hot_low. All IIP3 figures at the crossings were read at -40 dBm without a step-down. Since no row missed, the crossings gave no cause to move R_load or R_f under finding L1 of the shared design review.

Bias
----

lna_bias sets I1 from the 50 uA that the block sinks at iref. iref flows into a reference diode of 34 NMOS units, 0.3 um wide at L 4 um. Legs of the same unit, with their gates on iref, sum their currents into a PMOS diode: 22 units always on, and legs of 1, 2, 4 and 8 units, each behind an NMOS switch whose gate is its trim bit. The legs thus carry I_ref (22 + code)/34, which is I_ref at the default code 12. The PMOS diode has 8 fingers of 4 um at L 1 um, and its outputs of the same fingers feed MB's cascode (20 fingers), the Vb2 branch (8) and the buffer's sink diode M5 (12). MB is two of M1's fingers, so with N = 92/2 = 46 and G = 20/8 = 2.5, the mirror's ratios give

I1 = N G I_ref (22 + code)/34,

which is 3.721 mA at code 0, 5.750 mA at code 12 and 6.257 mA at code 15. ``bin/lysq size`` prints these three figures under Bias. The sizing asks for 5.753 mA at code 12, and the nearest whole ratio of fingers is 0.05 % under it. The buffer's sink, fed from the same diode, scales with the code too.

Every mirror device has L of at least 0.5 um. The legs' drains sit on the PMOS diode's drain, not at the reference diode's V_DS, so the NMOS units run in strong inversion at L 4 um, where ``studies/bias/mirror_units/run.sh`` gives 1.3 % more current per 0.1 V of V_DS near 0.5 V, against 4.8 % at L 0.5 um. The PMOS fingers put the diode's drain 105 mV above the reference diode at tt, 63 mV under it at ss_hot and 274 mV above it at ff_cold (studies/bias/op_mismatch on the committed schematic of the bias mend, code 12). MB's cascode and the buffer's sink see V_SD within about 0.1 V of the diode's. Each leg and the reference diode carry a switch of 0.5 um a unit, the always-on ones gated by vdd, so that every unit drops alike.

The Vb2 branch is a diode-connected replica of M2, 2.085 um wide at M2's density, over a triode device of minimum length with its gate on Vb2, which drops 0.3 V and so sets M1's V_DS. The triode device's width comes from a table of 0.3 um fingers at V_DS of 0.3 V (data/CORNER_triode.csv), because a finger that narrow carries 23 % less per um than the 4.25 um fingers of M1's table. The feed's V_SD cannot match the diode's. It is vdd less Vb2, and Vb2 is M1's V_DS plus M2's V_GS, about 0.95 V, so the feed works at 0.26 V at tt and 0.16 V at ss_hot, at the edge of saturation, and carries 48.5 uA and 44.2 uA against the diode's 50 uA. The branch corrects itself, since less feed lowers both the replica's V_GS and the triode drop, and on the nominal sample M1's V_DS stays within 0.281 to 0.314 V at every corner and crossing of the op_mismatch study, at codes 12 and 15.

R_B is 10 kohm of rhigh from MB's gate to M1's gate, MB's gate is bypassed by 4 pF and Vb2 by 17.88 pF, so that the mirror's noise does not reach the input and M2's gate stays near AC ground. The bias branches, iref, the PMOS diode and its three outputs, draw 0.376 mA at code 15, under the 0.4 mA that the sizing leaves them.

The first sizing of this bias held no margin in the current budget, and I1 came out at 6.125 mA by the ratios. ``studies/bias/op_mismatch/run.sh`` with 30 samples then gave the core current at code 15 a mean of 7.066 mA and a sigma of 0.321 mA at tt, so the mean plus three sigma reached 8.03 mA, over the row's 8 mA. The op bench read I1 1.6 % above the ratios at tt, because the legs and MB's cascode work at V_DS a little above their diodes'. The sizing then held 0.2 mA of the budget back, which moved M1 from 98 to 94 fingers and the whole design with it. It no longer holds that margin. Its first pass takes the plan's sigma of 4.8 % without a margin, and later passes lower I1 until Lysq's prediction of the core current over mismatch fits 8 mA at every corner and code (doc/sizing.rst), which moved M1 to 92 fingers.

Operating point
---------------

benches/op.sp (doc/op_bench.rst) gives the operating point at every corner. The figures below are the nominal rows at code 12 of ``studies/bias/op_mismatch/run.sh`` on the committed schematic of the bias mend. The op bench of ``signoff run signoff/lna_uwb.toml`` gives the same currents and margins, and the table margins are the ones that signoff judges.

.. list-table::
   :header-rows: 1

   * - corner
     - core current
     - I1
     - buffer current
     - V_DS of M1
     - M1 margin
     - M2 margin
   * - tt
     - 6.206 mA
     - 5.854 mA
     - 3.137 mA
     - 0.301 V
     - 128.8 mV
     - 303.1 mV
   * - ss_hot
     - 6.071 mA
     - 5.728 mA
     - 2.910 mA
     - 0.309 V
     - 126.6 mV
     - 182.8 mV
   * - ff_cold
     - 6.385 mA
     - 6.024 mA
     - 3.385 mA
     - 0.285 V
     - 121.8 mV
     - 426.2 mV

Lysq's ratios give I1 within 5 % of the op bench at tt at codes 0, 12 and 15, which the tests i1-bench-0, i1-bench-12 and i1-bench-15 of tests/bias.test hold: the bench reads 3.887 mA, 5.854 mA and 6.337 mA there, 4.5 %, 1.8 % and 1.3 % above the ratios. The figures at codes 12 and 15 are op_mismatch's, and the one at code 0 is from a copy of its nominal deck at tt set to code 0, run once and not kept. At code 0 the PMOS diode carries least, so its drain, and with it the legs' drains, lies furthest above the reference diode, and the error comes within about 0.5 % of the test's bound.

Over mismatch
~~~~~~~~~~~~~

``signoff run signoff/lna_uwb.toml --only spec`` runs the op bench on 20 mismatch samples at each corner for the rows core_current_mismatch, buffer_current_mismatch, m1_saturation and m2_saturation, and at tt for the locked row core_current. In ``signoff run signoff/lna_uwb.toml`` on the committed schematic of the bias mend, the highest core current is 6.782 mA at ff_cold sample 4, the highest buffer current 3.649 mA at ff_cold sample 8, the least M1 margin 90.7 mV at ff_cold sample 4 and the least M2 margin 160.0 mV at ss_hot sample 14. Each of these rows stays in signoff/pending until it holds after extraction.

``studies/bias/op_mismatch/run.sh`` (studies/bias/README.md) runs the op bench on 200 mismatch samples at tt and ss_hot, at codes 12 and 15. The table below is from its run on the committed schematic of the bias mend, whose 814 ngspice jobs took 130 s on three cores. The margins in the table are the device's own, V_DS less the kit's vdss. The post script's margins from the tables lie within 18.3 mV of them (doc/op_bench.rst), and their least over these samples are 83.3 mV for M1, at tt and code 12, and 88.8 mV for M2, at ss_hot and code 15.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - core current mean
     - sigma
     - highest (sample)
     - mean plus three sigma
     - least M1 margin (sample)
     - least M2 margin (sample)
   * - tt
     - 12
     - 6.206 mA
     - 0.258 mA
     - 6.997 mA (116)
     - 6.981 mA
     - 78.1 mV (152)
     - 259.5 mV (40)
   * - tt
     - 15
     - 6.716 mA
     - 0.271 mA
     - 7.542 mA (116)
     - 7.530 mA
     - 82.0 mV (152)
     - 213.9 mV (40)
   * - ss_hot
     - 12
     - 6.070 mA
     - 0.235 mA
     - 6.784 mA (116)
     - 6.777 mA
     - 86.5 mV (152)
     - 146.5 mV (40)
   * - ss_hot
     - 15
     - 6.565 mA
     - 0.246 mA
     - 7.305 mA (116)
     - 7.303 mA
     - 85.8 mV (152)
     - 105.3 mV (40)

Code 15 plus three sigma stays under 8 mA at both corners, by 0.47 mA at tt. Sigma of I1 is 4.4 % at tt and 4.1 % at ss_hot at code 12, under the plan's 4.8 %. The run on the committed schematic of the metal corners gave 5.0 % at tt, before M1 and MB were written as the instances that the layout draws (doc/trim_bench.rst, Core current over mismatch). V_DS of M1 has a sigma of 13.1 mV at tt and 10.3 mV at ss_hot at code 12, and its least over the samples is 0.261 V, at tt and code 12 on sample 152, which also holds the least M1 margins.

``studies/bias/im3_extremes/run.sh`` runs the im3 bench at ss_hot on the extremes that finding C2 of the shared design review names. Its run on the committed schematic of the bias mend took 54 s and gave the figures below.

.. list-table::
   :header-rows: 1

   * - case
     - IIP3
     - worst pair
   * - code 12, sample 116, the highest core current at ss_hot
     - -8.62 dBm
     - 4.9 GHz
   * - code 15, nominal sample, the least V_DS of M2
     - -8.47 dBm
     - 4.9 GHz

They lie 0.63 dB and 0.49 dB under the nominal -7.99 dBm at ss_hot of ``signoff run signoff/lna_uwb.toml``, and 3.38 dB and 3.53 dB over the row's -12 dBm.

Crossings
~~~~~~~~~

The same study runs the op bench on the nominal sample at ff_cold and at the four crossings of the crossings study. In its run on the committed schematic of the bias mend no row is missed there.

.. list-table::
   :header-rows: 1

   * - run
     - code
     - core current
     - V_DS of M1
     - M1 margin
     - M2 margin
     - legs over reference
     - feed V_SD and current
   * - ss_cold
     - 12
     - 5.983 mA
     - 0.281 V
     - 124.7 mV
     - 282.0 mV
     - -62 mV
     - 144 mV, 44.5 uA
   * - ff_hot_low
     - 12
     - 6.345 mA
     - 0.308 V
     - 111.9 mV
     - 252.8 mV
     - 162 mV
     - 274 mV, 49.3 uA
   * - ss_hot_bcs
     - 12
     - 6.095 mA
     - 0.313 V
     - 128.0 mV
     - 272.8 mV
     - -63 mV
     - 161 mV, 44.2 uA
   * - ff_cold_wcs
     - 12
     - 6.369 mA
     - 0.282 V
     - 114.9 mV
     - 367.4 mV
     - 274 mV
     - 366 mV, 50.5 uA
   * - ss_cold
     - 15
     - 6.478 mA
     - 0.283 V
     - 123.0 mV
     - 241.2 mV
     - -70 mV
     - 132 mV, 47.1 uA
   * - ff_hot_low
     - 15
     - 6.862 mA
     - 0.314 V
     - 115.3 mV
     - 210.8 mV
     - 151 mV
     - 255 mV, 53.3 uA
   * - ss_hot_bcs
     - 15
     - 6.593 mA
     - 0.314 V
     - 125.3 mV
     - 237.9 mV
     - -73 mV
     - 149 mV, 46.3 uA
   * - ff_cold_wcs
     - 15
     - 6.893 mA
     - 0.288 V
     - 117.9 mV
     - 319.9 mV
     - 266 mV
     - 349 mV, 54.8 uA

The margins here are the device's own, since the crossings have no gm/ID tables. The highest core current of the nominal runs is 6.911 mA, at ff_cold and code 15.

Change from the temporary bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The real bias came with the margin in the budget, so the design moved as a whole and the two effects were not taken apart. At ss_hot, where every binding row lies, S21 went from 11.79 to 11.90 dB, S11 from -11.93 to -11.84 dB, NF from 2.40 to 2.33 dB and IIP3 from -8.07 to -8.19 dBm. The least S21 over mismatch rose from 11.42 to 11.60 dB at ss_hot. I1 at tt went from 6.305 mA under the temporary mirror to 5.995 mA, and the core current from 6.660 to 6.347 mA. The temporary mirror put I1 3 % low at ss_hot and 10 % high at ff_cold against its ratio, where the real bias reads 1.3 % under and 3.8 % over the sizing's 5.944 mA.

Trim
----

The trim code reaches lna_bias from the trim register, an XSPICE model in models/trim_register.lib of four shift stages and four holding stages behind a load strobe (doc/trim_bench.rst). It is part of the benches, not of the block. Every stage powers on at the parameter code, 12 by default, so the sp, noise, im3 and op benches see the default code at their operating point without a clock, and the op bench sets its code there. The register is written in XSPICE's d_dff and bridge devices rather than in Verilog through d_cosim, because eight flip-flops need no compiled model and work in every analysis that the benches run. The rows of the sp, noise, im3 and op benches are judged at the default code 12, and the figures of those benches in this manual are those of code 12 unless they name another code. Lower codes lower I1 and the gain with it. A copy of benches/sp.sp with the register's code set to 0, run by ``signoff sim signoff/lna_uwb.toml sp --schematic`` on the committed schematic, gives a least S21 in the band of 9.74 dB at tt and 9.38 dB at ss_hot, which fail the s21 row, and 10.19 dB at ff_cold. S11 holds its row at every corner at code 0, with its worst of -10.10 dB at ss_hot, but the same run's 20 mismatch samples at ss_hot reach -9.77 dB.

benches/trim.sp loads the codes 0 to 15 in turn through the register's serial input and reads the core current once it has settled after each load. The figures below are from ``studies/bias/trim_bench/run.sh`` (studies/bias/README.md) on the committed schematic of the bias mend. The trim bench of ``signoff run signoff/lna_uwb.toml`` gave the same three figures at tt, ss_hot and ff_cold to the digits it prints.

.. list-table::
   :header-rows: 1

   * - run
     - least step
     - range
     - code 0
     - code 12
     - code 15
   * - tt
     - 2.727 %
     - 41.58 %
     - 4.134 mA
     - 6.206 mA
     - 6.715 mA
   * - ss_hot
     - 2.704 %
     - 41.44 %
     - 4.049 mA
     - 6.071 mA
     - 6.565 mA
   * - ff_cold
     - 2.743 %
     - 41.74 %
     - 4.246 mA
     - 6.385 mA
     - 6.911 mA
   * - ss_cold
     - 2.750 %
     - 41.94 %
     - 3.968 mA
     - 5.983 mA
     - 6.478 mA
   * - ff_hot_low
     - 2.709 %
     - 41.36 %
     - 4.238 mA
     - 6.345 mA
     - 6.862 mA
   * - ss_hot_bcs
     - 2.719 %
     - 41.56 %
     - 4.060 mA
     - 6.095 mA
     - 6.593 mA
   * - ff_cold_wcs
     - 2.736 %
     - 41.67 %
     - 4.239 mA
     - 6.369 mA
     - 6.893 mA

The rows trim_steps (at least 1 %), trim_range (at least 40 %) and trim_max_current (at most 8 mA) hold at every corner and crossing. The least margin is that of trim_range, 1.36 points at ff_hot_low. On the nominal samples the step falls steadily with the code, from 0.175 mA between codes 0 and 1 to 0.169 mA between codes 14 and 15 at tt, so the least step lies at the top. The ratios alone would give a range of 15/34, 44.1 %. The fixed 50 uA of iref takes about 0.36 points of it, and the rest goes to the mirror's gain, which the op bench reads 4.5 % above the ratios at code 0 and 1.3 % above them at code 15. The currents at codes 0, 12 and 15 agree with the op bench's core current at tt to within 0.001 % (test trim-bench-op of tests/trim.test, which holds them within 1 %).

Over mismatch the trim bench of ``signoff run signoff/lna_uwb.toml`` holds 20 samples at tt to trim_steps, and 20 samples at each corner to the project's rows trim_max_current_mismatch, trim_steps_mismatch and trim_range_mismatch. On the committed schematic of the bias mend it reads at tt a least step of 2.371 % at sample 19 and a largest current of 7.104 mA at sample 4, and the range spreads from 40.61 to 42.62 %. Over the three corners the largest current is 7.336 mA at ff_cold sample 4, the least step 2.308 % at ff_cold sample 19 and the least range 40.52 % at ss_hot sample 6. The study's 200 samples at tt give:

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - mean
     - sigma
     - greatest
   * - least step
     - 2.131 %
     - 2.562 %
     - 0.122 %
     - 2.776 %
   * - range
     - 39.86 %
     - 41.59 %
     - 0.58 %
     - 42.99 %
   * - largest current
     - 6.132 mA
     - 6.716 mA
     - 0.271 mA
     - 7.542 mA

Two samples lie under the 40 % of trim_range, sample 152 at 39.86 % and sample 40 at 39.92 %, and none passes the bound of another row. Over the samples the least step lies at the step from code 7 to code 8 on 61 samples, where the legs of 1, 2 and 4 units hand over to the leg of 8, on as many at the step from code 11 to code 12, where the legs of 1 and 2 units hand over to the leg of 4, and on the rest at the top two steps. It never falls under 2.1 %. The largest current is the op_mismatch study's highest code-15 current, sample 116 at 7.542 mA. The range is the tightest figure. Its mean less three sigma is 39.84 %, under the row's 40 %. The locked row trim_range judges the nominal sample alone, and the project's row trim_range_mismatch 20 samples at each corner (Known weaknesses).

Stability over mismatch
-----------------------

The first sizings of the change that sized the load, with two vss downbonds (0.24 nH together), gave mu of 0.65 to 0.75 near 7.2 GHz at tt in the sp bench, with S12 of -28 dB in the band. With the die's vss made ideal, S12 fell to -43 dB and mu stayed above 1, and eight downbonds (0.102 nH) then held mu above 1 on the nominal sample at every corner. The third review found that this was not enough: at ff_cold, mismatch sample 15 gave mu of 0.982 at 7.37 GHz (finding D1 of the shared design review). The row stability_mismatch of signoff/lna_uwb.toml now holds mu over 20 mismatch samples at each corner.

The runs below are from ``studies/third_review/stability_loop/run.sh`` (studies/third_review/README.md) on the design before the mend. Each opens, damps or grounds one path, where "on ground" ties a terminal to the ideal ground outside the package, and gives the least mu above 1 GHz with its frequency at ff_cold on the nominal sample and on sample 15. A least mu at 19.95 GHz, the top of the sweep, means that the dip near 7.4 GHz has gone.

.. list-table::
   :header-rows: 1

   * - run
     - nominal
     - sample 15
     - S21 at ss_hot
   * - as built
     - 1.049 at 7.46 GHz
     - 0.982 at 7.37 GHz
     - 11.89 dB
   * - vss downbonds without inductance
     - 1.128 at 19.95 GHz
     - 1.127 at 19.95 GHz
     - 11.88 dB
   * - lna_core's vss on ground
     - 1.073 at 19.95 GHz
     - 1.070 at 19.95 GHz
     - 11.90 dB
   * - M1's body alone on ground
     - 1.070 at 19.95 GHz
     - 1.067 at 19.95 GHz
     - 11.90 dB
   * - M2's body alone on ground
     - 1.113 at 19.95 GHz
     - 1.050 at 7.76 GHz
     - 11.89 dB
   * - lna_buffer's vss on ground
     - 1.069 at 7.59 GHz
     - 0.995 at 7.54 GHz
     - 11.88 dB
   * - M3's body alone on ground
     - 1.050 at 7.54 GHz
     - 0.983 at 7.46 GHz
     - 11.89 dB
   * - vdd_buf's decoupling returned to ground
     - 1.064 at 19.95 GHz
     - 1.062 at 19.95 GHz
     - 11.94 dB
   * - vdd's decoupling returned to ground
     - 0.535 at 6.53 GHz
     - 0.467 at 6.53 GHz
     - 12.02 dB
   * - lna_bias's vss on ground
     - -0.286 at 18.51 GHz
     - -0.401 at 18.62 GHz
     - 11.91 dB
   * - 1 nF more on Vb2, to vss
     - 1.037 at 7.41 GHz
     - 0.969 at 7.33 GHz
     - 11.94 dB
   * - 1 nF more on Vb2, to ground
     - 0.955 at 4.37 GHz
     - 0.870 at 4.37 GHz
     - 12.01 dB
   * - rf_out bond wire removed
     - 1.081 at 7.41 GHz
     - 0.971 at 7.41 GHz
     - 11.85 dB
   * - vdd_buf bond wire removed
     - 1.134 at 19.95 GHz
     - 1.131 at 19.95 GHz
     - 11.66 dB
   * - 2 ohm more in each vss downbond
     - 1.059 at 7.37 GHz
     - 0.992 at 7.29 GHz
     - 11.91 dB
   * - 20 ohm in M3's drain, bypassed to vss by 10 pF at the drain
     - 1.108 at 7.50 GHz
     - 1.041 at 7.41 GHz
     - 11.97 dB
   * - 20 ohm in M3's drain, bypassed to ground by 10 pF at the drain
     - 1.118 at 19.95 GHz
     - 1.116 at 19.95 GHz
     - 12.01 dB

The dip goes wherever the path through the die's vss is cut at either end. At the output end, the follower's drain current returns to the die's vss through the decoupling of vdd_buf: returning that decoupling to ground, or removing the vdd_buf bond wire so that vdd_buf is the board's supply, clears the dip, while grounding the rest of lna_buffer does not. At the input end, M1's body sits on the die's vss, and grounding it alone clears the dip. The loop is thus the follower's current through the vss downbonds, which moves M1's body, whose g_mb returns the signal to the out node and through the follower to rf_out. A stiffer bypass of Vb2 to vss, removing the rf_out wire and grounding M3's body do not clear the dip. Tying Vb2, vdd's decoupling or lna_bias's vss to the ideal ground instead makes mu worse at other frequencies, so those paths were not taken further.

The candidate mends, on the same design and runs:

.. list-table::
   :header-rows: 1

   * - mend
     - nominal
     - sample 15
     - S21 at ss_hot
   * - 30 ohm between C_sf and M3's gate
     - 1.107 at 19.95 GHz
     - 1.074 at 7.63 GHz
     - 11.76 dB
   * - 50 ohm between C_sf and M3's gate
     - 1.105 at 19.95 GHz
     - 1.102 at 19.95 GHz
     - 11.66 dB
   * - 100 ohm between C_sf and M3's gate
     - 1.105 at 19.95 GHz
     - 1.101 at 19.95 GHz
     - 11.16 dB
   * - vdd_buf's plain decoupling at 2.5 pF
     - 1.054 at 7.63 GHz
     - 0.988 at 7.50 GHz
     - 11.85 dB
   * - vdd_buf without plain decoupling
     - 1.109 at 19.95 GHz
     - 1.091 at 7.85 GHz
     - 11.98 dB
   * - 10 ohm in M3's drain
     - 1.113 at 19.95 GHz
     - 1.096 at 7.46 GHz
     - 11.81 dB
   * - 20 ohm in M3's drain
     - 1.115 at 19.95 GHz
     - 1.114 at 19.95 GHz
     - 11.72 dB
   * - 30 ohm in M3's drain
     - 1.116 at 19.95 GHz
     - 1.115 at 19.95 GHz
     - 11.64 dB
   * - 10 vss downbonds
     - 1.109 at 19.95 GHz
     - 1.105 at 7.59 GHz
     - 11.89 dB
   * - 12 vss downbonds
     - 1.107 at 19.95 GHz
     - 1.106 at 19.95 GHz
     - 11.89 dB
   * - 16 vss downbonds
     - 1.104 at 19.95 GHz
     - 1.103 at 19.95 GHz
     - 11.88 dB
   * - 10 vss downbonds and 20 ohm in M3's drain
     - 1.114 at 19.95 GHz
     - 1.113 at 19.95 GHz
     - 11.72 dB
   * - 12 vss downbonds and 10 ohm in M3's drain
     - 1.110 at 19.95 GHz
     - 1.109 at 19.95 GHz
     - 11.81 dB
   * - 20 ohm in M3's drain, vss inductance 30 % higher
     - 1.043 at 7.33 GHz
     - 0.972 at 7.24 GHz
     - 11.72 dB
   * - 12 vss downbonds, vss inductance 30 % higher
     - 1.058 at 7.50 GHz
     - 0.991 at 7.41 GHz
     - 11.89 dB
   * - 12 vss downbonds and 10 ohm in M3's drain, vss inductance 30 % higher
     - 1.113 at 19.95 GHz
     - 1.105 at 7.46 GHz
     - 11.81 dB

A gate resistor damps the follower but costs gain fastest. The drain resistor isolates the follower's drain from the decoupling that rides on the die's vss: with 10 pF from the drain back to vss the dip returns, and with the same capacitor to ground it does not. More downbonds lower the shared inductance itself and cost no gain. 20 ohm in the drain or twelve downbonds alone clear the dip on sample 15, but neither holds it once the downbonds' inductance is 30 % higher than the model's. doc/package_model.rst treats the wires as straight filaments in free space, while bonded wires arch over the paddle, so the model's inductance carries an error that this project has not measured. The design takes both: twelve vss downbonds (0.078 nH together) and 10 ohm of rsil in M3's drain, which costs 0.08 dB of S21 at ss_hot.

The mended design of that change, run by the same study over the nominal sample and 20 mismatch samples at each corner:

.. list-table::
   :header-rows: 1

   * - vss downbonds
     - tt
     - ss_hot
     - ff_cold
   * - as modelled
     - 1.111 at 19.95 GHz
     - 1.109 at 19.95 GHz
     - 1.107 at 19.95 GHz
   * - inductance 30 % higher
     - 1.112 at 19.95 GHz
     - 1.110 at 19.95 GHz
     - 1.076 at 7.46 GHz, sample 3
   * - inductance 50 % higher
     - 1.113 at 19.95 GHz
     - 1.111 at 19.95 GHz
     - 0.954 at 7.29 GHz, sample 3
   * - 2 ohm more in each
     - 1.116 at 19.95 GHz
     - 1.114 at 19.95 GHz
     - 1.112 at 19.95 GHz

The least mu above 1 GHz is thus 1.107 on every sample at every corner, at the top of the sweep, and the former dip lies above it. The dip holds mu of at least 1.076 with the downbonds' inductance 30 % higher than modelled, and comes back under 1 at 50 %. The least mu over the whole sweep, the figure of the rows, is 1.022 on the nominal sample at ff_cold and 1.020 over its samples, at 0.1 GHz. There C2 leaves rf_out nearly open, abs(S12 S21) is 4e-6, and mu equals 1/abs(S22), 1/0.979 on the nominal sample at ff_cold. That figure stays over 1 as long as the output has a positive resistance at 0.1 GHz, which the follower's source gives. On the committed schematic of the inductor model's mend, ``signoff run signoff/lna_uwb.toml`` gives a least mu above 1 GHz of 1.117, 1.116 and 1.112 on the nominal sample at tt, ss_hot and ff_cold, and 1.110 over the samples, at ff_cold sample 10. Every one of these lies at 19.95 GHz, the top of the sweep. The least mu over the sweep is 1.022 on the nominal sample and 1.021 over the samples, at ff_cold sample 3 (Schematic figures above).

The margin is held to be enough for extraction because extraction adds resistance and capacitance and no inductance. Added resistance in the vss return raises mu, before the mend (1.059 against 1.049) and after it (1.112 against 1.107). The effect of the extracted capacitance on the dip is not measured here. The design therefore keeps a margin against 30 % more vss inductance rather than only a pass on the modelled package, and the rows stability and stability_mismatch stay open in signoff/pending until they pass on the extracted netlist.

In the probes of the change that sized the load, the follower gave 1 dB less than Lysq's model until the sink's gate was bypassed. Without the bypass, the C_gd of M4 drives the diode's node, and M4 then loads the follower's source with a further third of the termination's conductance at 3 GHz.

Undamped decoupling
-------------------

tests/faults/undamped_decoupling.patch is a deliberate test bug that drops the damping resistor, so that all four capacitors of each supply sit plain behind the bond wire. The faults check of ``signoff run signoff/lna_uwb.toml`` on the committed schematic of the bias mend applies it to a copy, rewrites the copy's schematic and runs the sp bench on it, which gives:

.. list-table::
   :header-rows: 1

   * - corner
     - mu_min
     - band_low
     - band_high
   * - tt
     - 0.805
     - 1.00 GHz
     - 1.04 GHz
   * - ss_hot
     - 1.005
     - 0.95 GHz
     - 0.99 GHz
   * - ff_cold
     - 0.632
     - 1.06 GHz
     - 1.09 GHz

The bond wire and 25 pF form a tank near 1 GHz whose false S21 peak the band measure locks onto, as in finding R6 of the shared design review. The patch fails the stability row at tt and ff_cold, and at ss_hot mu stays just over 1 while the band edges lock onto the false peak. The patch is the [[fault]] undamped_decoupling of signoff/lna_uwb.toml, which must fail spec:stability. While the block has no layout, signoff holds the patched copy's schematic to the row, and in that run it failed with mu of 0.632 at ff_cold.

Open feedback resistor
----------------------

tests/faults/open_feedback_resistor.patch is a deliberate test bug that moves R_f's upper end from out to a net of its own, so that the shunt feedback is open. It changes the cell description in lib/lysq/cells.tcl, which the netlist writer and, through sizes.json, the layout generator both read. The faults check of the same signoff run gives on the patched copy:

.. list-table::
   :header-rows: 1

   * - corner
     - S11, worst in the band
     - S21, least in the band
   * - tt
     - -7.09 dB
     - 13.76 dB
   * - ss_hot
     - -7.01 dB
     - 12.66 dB
   * - ff_cold
     - -7.33 dB
     - 14.65 dB

The least S21 at ss_hot is 0.94 dB above the committed design's 11.72 dB, so the fault shows in S11 alone. The patch is the [[fault]] open_feedback_resistor, which must fail spec:s11, and in that signoff run it failed with -7.01 dB at ss_hot. The layout generator does not draw an open R_f yet. With the patch it stops on the port out, which R_f no longer names, so the layout issue has to extend the patch to the drawn resistor.

Swapped trim bits
-----------------

tests/faults/swapped_trim_bits.patch is a deliberate test bug that exchanges trim2 and trim3 where Lysq writes the schematic, so that trim2 switches the leg of 8 units and trim3 the leg of 4. The mirror still trims, but from code 7 to code 8 its legs fall from 11 units to 4, and from code 3 to code 4 they rise by 8 units. The patch is the [[fault]] swapped_trim_bits of signoff/lna_uwb.toml, which must fail spec:trim_steps. In ``signoff run signoff/lna_uwb.toml`` on the committed schematic of the bias mend the patched copy failed the schematic item of trim_steps on all 20 samples at tt, with a least step from -20.21 % (sample 8) to -18.86 %.

lna_core
--------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - gate
     - gate of M1, reached from rf_in through C1 in the block
     - Metal2, left edge
   * - src
     - source of M1, to the off-chip L_s
     - Metal3, right edge
   * - out
     - drain of M2, to the load and the feedback
     - Metal3, top edge
   * - vb2
     - gates of M2 and MC
     - Metal2, left edge
   * - bias
     - gate of MB and drain of MC, fed with I_B
     - Metal3, left edge
   * - vss
     - substrate, sources of MB and the dummies
     - Metal1 on the ptap1 ring

M1 and MB share one row between the two dummies, in the order dummy, M1 (20 fingers), MB, M1 (54), MB, M1 (20), dummy. The two MB fingers sit at equal distances either side of the row's centre, so that they share M1's centroid and spread. M2 stands in a second row above, split so that its source stripes lie straight over M1's drains, and each MC finger stands over its MB finger. The mid node is a Metal1 bar between the rows, joined by a Metal2 band. M1's gate is a poly bar with a contact on every finger under a Metal2 strap. The src and out straps are Metal3 and Metal4, fed by Metal2 strips that stay off the opposite stripes. A ptap1 ring surrounds both rows.

.. image:: layout/lna_core.svg

lna_feedback
------------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - out
     - R_f's far end, to the drain of M2 in the block
     - Metal2, left edge
   * - gate
     - C_f's top plate, to the gate of M1 in the block
     - TopMetal1, right edge
   * - vss
     - the resistor's bulk, through a ptap1
     - Metal1, left edge

R_f runs from out to the internal node feedback, which is C_f's Metal5 bottom plate, and C_f's TopMetal1 top plate is the gate port. The bottom plate's capacitance to the substrate thus hangs behind R_f and not on the gate.

.. image:: layout/lna_feedback.svg

lna_load
--------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - out
     - R_load's far end, the cascode's drain in the block
     - TopMetal1, bottom edge
   * - vdd
     - the spiral's second lead
     - TopMetal1, bottom edge
   * - vss
     - the spiral's substrate terminal and R_load's bulk, through a ptap1
     - Metal1, bottom edge

The kit's inductor2 PCell draws the spiral with its underpass and fill exclusion, w 5.5 um, s 2.1 um, d 100.22 um and four turns, 156.88 um across its outer turn. A clear ring as wide as the spiral's diameter, 100.22 um, surrounds it, and only the spiral's two TopMetal1 leads cross it. load_mid is the PCell's LA lead, which runs down into R_load's upper head just outside the ring. R_load stands upright, and its lower head continues on TopMetal1, 10 um wide, to the bottom edge as out. The LB lead runs down to the bottom edge as vdd. Each head of R_load is a pad stacked from Metal1 to TopMetal1. The generator stops if any shape other than the leads falls inside the ring, and it marks the ring's box on prBoundary so that the block keeps it clear.

.. image:: layout/lna_load.svg

lna_buffer
----------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - out
     - C_sf's top plate, the cascode's drain in the block
     - TopMetal1, top edge
   * - rf_out
     - C2's bottom plate
     - TopMetal1, top edge
   * - vdd_buf
     - R_drain's and R_gate's far ends
     - Metal3, bottom edge
   * - sink_gate
     - the gates of M4 and M5, the bias's sink output and C_sink's top plate
     - TopMetal1, bottom edge
   * - vss
     - sources of M4 and M5, the ptap1 ring, the bulks
     - Metal3, bottom edge

The sink row holds, left to right, a dummy, 20 fingers of M4, the diode M5, the other 20 fingers of M4 and a dummy, every finger 5 um by 0.2 um in one orientation, so that M5 sees the same neighbours as M4. One poly bar joins their gates, and M5's drain drops into it. M3's 24 fingers stand in a row above, centred on M5, and the follower_source band between the rows joins M4's drains to M3's sources on Metal1 to Metal3. A ptap1 ring surrounds both rows. M3's gate is a poly bar over its row, stacked to Metal5 right under C_sf's bottom plate. C_sink, C_sf and C2 stand left, above and right of the ring. R_drain stands left of the ring with its upper head level with M3's drain strap, and R_gate beside it under C_sf. The RF path runs from out through C_sf to M3's gate, and from the band through a stack at the ring's right to C2's top plate.

.. image:: layout/lna_buffer.svg

lna_decoupling
--------------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - supply
     - the plain capacitor's top plate and R_damping's far end
     - TopMetal1, left edge
   * - vss
     - every bottom plate and the resistor's bulk
     - Metal5, left edge

The four capacitors stand in a square, the plain one at the lower left and the three damped ones in the other places, their Metal5 bottom plates joined into one vss sheet. TopMetal1 bridges join the damped top plates. R_damping stands in the room that the smaller plain capacitor leaves, between its top plate and the lower damped one, with a stack from Metal1 to TopMetal1 on each head. supply leaves on TopMetal1 as wide as the plain capacitor, right over vss on Metal5, so that the supply's return through each capacitor is short and wide. The block places the cell twice, on vdd and on vdd_buf.

.. image:: layout/lna_decoupling.svg

lna_bias
--------

.. list-table::
   :header-rows: 1

   * - port
     - net
     - label
   * - iref
     - the reference diode's drain through its switch, and every NMOS mirror gate
     - Metal4, left edge
   * - trim0 to trim3
     - the gates of the leg switches
     - Metal2, left edge
   * - vss
     - the NMOS sources and the ptap1 ring
     - Metal1, left edge
   * - vdd
     - the PMOS sources, the NWell and the always-on switches' gates
     - Metal4, bottom edge
   * - gate
     - R_B's far end, M1's gate in the block
     - Metal2, bottom edge
   * - bias
     - the PMOS output, R_B and C_bias, MB's gate in the block
     - Metal4, bottom edge
   * - vb2
     - the PMOS feed, the Vb2 branch and its bypass
     - Metal4, bottom edge
   * - sink_gate
     - the PMOS sink output, the buffer's sink diode in the block
     - Metal4, bottom edge

The NMOS mirror is 71 unit devices of 0.3 um by 4 um, one finger each: 34 of the reference diode (R), 22 always-on (A) and 8, 4, 2 and 1 of the legs behind trim3 to trim0. They stand in three rows of 23, 25 and 23 units, padded with dummies (d) to 27 places, every dummy's terminals on vss. The single unit of trim0's leg sits at the array's centre, and every other group lies in pairs placed point-symmetrically about it, dealt along a path that snakes through one half of the array so that no group runs more than two units in a row. Top row first, the array reads as follows.

.. code-block:: text

   ddRAR3ARRA2RAR3RARAR1RAR3dd
   dRARAR2RA3RAR0RAR3AR2RARARd
   dd3RAR1RARAR3RAR2ARRA3RARdd

The PMOS mirror is drawn in pairs of 4 um by 1 um fingers around one drain: the diode (D, 4 pairs), the output to MB (O, 10), the Vb2 feed (F, 4) and the buffer's sink feed (S, 6), in two rows of one NWell with a dummy finger (d) at each end, point-symmetric about the array's centre.

.. code-block:: text

   dOSDOFOSODFSOd
   dOSFDOSOFODSOd

The layout script computes both patterns from the unit counts in sizes.json, prints them, and stops if any group's centroid lies off its array's centre. The gates of each row's units are joined by a poly bridge under a Metal2 iref line, and each group's drains reach a Metal2 track of their own that spans every row alike. The switches stand in one row each at the sizes' finger counts, left of the array, with trim0 to trim3 entering at the left edge. The Vb2 branch (the replica of M2 over the triode device) and R_B in rhigh stand at the right. C_bias and the three Vb2 bypass capacitors form a square above the devices, their bottom plates joined on Metal5 and tied to the ring through three stacks.

.. image:: layout/lna_bias.svg

Layout figures
--------------

Each picture above is doc/layout/CELL.svg, drawn by layout/picture.py from the cell's GDS, which ``make picture-update`` renews and ``signoff run`` compares with the one that ``make`` has just drawn. The areas and wiring capacitances are from the ``signoff run signoff/lna_uwb.toml`` that ``make`` ran on the layout landing, whose extraction by Magic holds capacitance only. signoff takes each cell's whole drawn box, implants included, so its area can exceed the box that the layout script prints (lna_core measures 56.58 x 16.26 um on its ptap1 ring, and 924 um2 with the ring's pSD). lna_load's area is set by the inductor's clear ring. The layout draws M1 and M2 in the segments that sizes.json gives, which are the instances of the schematic, and each of MB's fingers as an island of its own.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring capacitance (fF)
     - lvs
   * - lna_core
     - 56.6 x 16.3
     - 924
     - 198
     - 12 devices and 6 ports match
   * - lna_feedback
     - 45.7 x 37.7
     - 1723
     - 25
     - 2 devices and 3 ports match
   * - lna_load
     - 357.3 x 368.4
     - 131640
     - 31.5, the project's own extraction, with the spiral in the inductor2 model
     - 2 devices and 3 ports match, by the kit's KLayout deck
   * - lna_buffer
     - 171.1 x 75.2
     - 12865
     - 272
     - 8 devices and 5 ports match
   * - lna_decoupling
     - 135.6 x 135.6
     - 18395
     - 53
     - 5 devices and 2 ports match
   * - lna_bias
     - 129.2 x 147.9
     - 19103
     - 404
     - 23 devices and 11 ports match

The largest couplings of lna_core are mid to src 55 fF, mid to out 35 fF, gate to vss 20 fF, vb2 to vss 14 fF and gate to src 14 fF, and those of lna_feedback are feedback to vss 15 fF, gate to vss 5 fF and gate to feedback 3 fF. LVS merges parallel devices and drops dummies whose terminals are all on one net, so lna_bias's 71 mirror units compare as the schematic's six devices, M4's two halves as one, and the dummies of lna_buffer and lna_bias not at all.

Extraction of lna_load
----------------------

Magic reads the inductor2 PCell's winding as one wire from LA to LB, so the extraction of a cell that holds it is the project's own, made by ``make extraction``. layout/strip_spiral.py writes a copy of the cell's GDS without the inductor2 instance, with all of its shapes, and lists the centres of its LA and LB lead pins and its geometry. layout/extract.tcl then extracts the copy with Magic, capacitance only, declares the schematic's ports in its order, and puts an inductor2 instance back between the nets that Magic finds at the two pins, with the substrate net and the model's parameters of the schematic's instance of the same geometry. It sets pre_layout=0 on every kit MOS and stops on a port that Magic did not write, an inductor2 that the schematic does not hold or a count that differs. The result is build/extracted/lna_load.spice, which signoff/lna_uwb.toml names as the cell's extracted netlist.

.. list-table::
   :header-rows: 1

   * - net
     - capacitance to vss (fF)
   * - load_mid, the LA lead and R_load's upper pad
     - 12.4
   * - vdd, the LB lead
     - 9.1
   * - out, R_load's lower pad and strap
     - 5.0
   * - R_load's body
     - 2.0

The netlist holds 31.5 fF of wiring in all, with the couplings across R_load. Magic, reading the spiral as one wire, finds 64.19 fF, of which 32.7 fF lie on the shorted winding. signoff counts the capacitors of the project's netlist but not those inside the inductor2 model, whose plate carries 77.2 fF, and asks for at least half of Magic's figure, so pex:lna_load stays in signoff/pending as a 'tool:' row. tests/extract.test checks the netlist's ports, the inductor's nets and parameters, the stops, and that the leads are two nets once the spiral is gone. Its comparison of the model's plate with Magic's capacitance of the spiral's metals alone is a listed miss (doc/inductor_model.rst, Limits of the model).

Current density
---------------

Every wire that carries DC current stays within the limits of the SG13G2 Process Specification, section 2.15, Maximum Current Densities, which hold for 11 years at 105 C and so cover 85 C. The resistor bodies are held to the same document's sections 2.7 to 2.9. rsil's current is limited by its contacts there, and the kit's technology parameters give a resistor head's contact 0.11 mA on rsil and 0.30 mA on rppd and rhigh. The kit's resistor PCells draw each head's contacts as one bar, which is counted as the contacts that the kit's own rule fits across the width. The currents are those at trim code 15 plus three sigma from the 200-sample study at ff_cold (doc/trim_bench.rst, Core current over mismatch): 7.82 mA of core current, all of which the load carries, and 4.14 mA in the buffer. The counts are those that the layout script prints. The table gives the item of each path that comes nearest its limit.

.. list-table::
   :header-rows: 1

   * - cell
     - wire
     - layer, width or count
     - current
     - density
     - limit
   * - lna_load
     - R_load's body
     - rppd, 10 um
     - 7.82 mA
     - 0.78 mA/um
     - 1.2 mA/um (section 2.8)
   * - lna_load
     - R_load's head contacts
     - 29 a head
     - 7.82 mA
     - 0.27 mA a contact
     - 0.30 mA
   * - lna_load
     - R_load's head and pad
     - Metal1, 9.96 um
     - 7.82 mA
     - 0.79 mA/um
     - 1 mA/um
   * - lna_load
     - pad stacks
     - 105 of each of Via1 to Via4, 22 TopVia1
     - 7.82 mA
     - 0.074 and 0.36 mA a via
     - 0.4 and 1.4 mA
   * - lna_load
     - spiral and its leads
     - TopMetal2 and TopMetal1, 5.5 um
     - 7.82 mA
     - 1.42 mA/um
     - 16 and 15 mA/um
   * - lna_load
     - spiral's via arrays
     - 4 TopVia2 an array
     - 7.82 mA
     - 1.96 mA a via
     - 10 mA
   * - lna_buffer
     - R_drain's body
     - rsil, 15.6 um
     - 4.14 mA
     - 0.27 mA/um
     - 2 mA/um (the kit's rsil PCell)
   * - lna_buffer
     - R_drain's head contacts
     - 46 a head
     - 4.14 mA
     - 0.090 mA a contact
     - 0.11 mA
   * - lna_buffer
     - R_drain's head stacks
     - 76 each of Via1 and Via2
     - 4.14 mA
     - 0.054 mA a via
     - 0.4 mA
   * - lna_buffer
     - M3's drain stripes
     - Metal1, 0.21 um, under a Metal2 strip with a Via1 column
     - 0.345 mA a stripe
     - 96 % of the line's limit if it all left at one end
     - 0.36 mA
   * - lna_buffer
     - follower_source band, worst sideways flow
     - Metal1, Metal2 and Metal3, 1.2 um each
     - 1.07 mA
     - 0.89 mA/um if one layer carried it all
     - 1 mA/um on Metal1
   * - lna_buffer
     - vss drop to the port
     - Metal3, 3.0 um
     - 4.14 mA
     - 1.38 mA/um
     - 2 mA/um
   * - lna_buffer
     - M4's drain stripes into the band
     - Metal1, 0.16 um
     - 0.21 mA a stripe
     - 57 % of the line's limit
     - 0.36 mA
   * - lna_bias
     - vdd port stub
     - Metal4, 1 um
     - 0.68 mA
     - 0.68 mA/um
     - 2 mA/um
   * - lna_bias
     - vdd stack
     - 4 each of Via1 to Via3
     - 0.68 mA
     - 0.17 mA a via
     - 0.4 mA
   * - lna_bias
     - Vb2 feed into the branch
     - Metal1, 0.26 um
     - 0.2 mA
     - 56 % of the line's limit
     - 0.36 mA

lna_bias's currents are bounds: 0.2 mA for each PMOS output, where the ratios give 0.14 mA to MB, 0.05 mA to the Vb2 branch and 0.08 mA to the buffer's sink at code 15, and 0.68 mA in vdd. The NMOS legs and the reference carry about 55 uA together. lna_decoupling carries no DC current.

Known weaknesses
----------------

Each MB finger is a diffusion island of its own, while M1's fingers come in runs of 20 and 52, so the diffusion-edge stress of MB differs from M1's and the 1:46 ratio carries a systematic offset that this layout cannot remove. MB's source is tied to vss at the ring while M1's current flows through the src strap, whose drop was estimated at about 2 mV at its far end for the earlier row of 80 fingers, which lowers I1 by about 1 %. That estimate and the two below were made for the 80-finger row and are not redone for 92 fingers. The op bench measures the first two once it runs on the extracted block. The extraction holds no wire resistance, so the gate resistance (estimated at 0.6 ohm of strap and about 1 ohm of poly fingers contacted at one end) is not in the extracted netlist. M2's source stripes carry up to an estimated 0.29 mA at their root, 81 % of the process specification's limit for 0.16 um Metal1.

The bias has weaknesses of its own. The Vb2 feed works at 0.13 to 0.16 V of V_SD at the slow corners and crossings, at the edge of saturation, and carries up to 12 % less than its ratio at code 12 and 15 % less at code 15. The branch corrects itself, but Vb2 then follows vdd more than a saturated feed would let it. At code 0 the op bench reads I1 4.5 % above the mirror's ratios at tt, within about 0.5 % of the bound of the test that holds Lysq's arithmetic to the bench. The buffer's sink is fed from the trimmed diode, so the buffer's current follows the trim code as the core current does. The post script's V_DSsat reads M1's margin 3 to 6 mV above the kit's own on the nominal samples, and up to 7.6 mV above that of M1's middle instance over the samples of op_mismatch, so a figure of m1_saturation under about 8 mV does not prove saturation. The sizing's first pass takes the plan's sigma of 4.8 % without a margin, and later passes lower I1 on Lysq's prediction of the core current over mismatch (doc/sizing.rst). The 200-sample run of op_mismatch gives I1 a sigma of 4.4 % at tt.

The layouts of the other cells carry these weaknesses. The schematic writes the reference diode, the always-on legs and each binary leg as one instance with its fingers, and the kit's model draws length and width once an instance, while the layout draws 71 unit devices, which an extraction writes as 71 instances drawing apart. The mismatch rows judge the schematic's draws, which overstate the spread of the drawn mirror. signoff's LVS takes inductor2's two leads as interchangeable, so it would not see load_mid and vdd exchanged at the spiral. The layout script puts load_mid on LA, the model's first pin, and no check holds it there. The clear ring costs lna_load about 73 um and 80 um of TopMetal1 lead, about 0.5 ohm together at the typical sheet, which the schematic does not hold and the project's extraction must. The kit's resistor PCells draw each head's contacts as one bar, for which the process specification gives no current, so the current-density table counts the contacts that the kit's rule fits across the width. On that count R_load's heads carry 90 % of their limit, the nearest of any item, and M3's inner drain stripes would carry 96 % of theirs if all their current left at one end. Some bias paths of 0.1 to 0.2 mA use a single via, within its limit by two to four times. signoff runs no antenna rules, and none were checked. The largest case is M3's gate net, which holds C_sf's Metal5 plate of about 2000 um2 over 15.6 um2 of gate and no diffusion of its own.

The trim range holds 40 % with 1.4 points to spare at the worst crossing, and over 200 mismatch samples at tt its mean less three sigma is 39.84 %. Two of those samples trim over less than 40 %, and on a normal spread of that mean and sigma about 0.3 % of dice would. The locked row judges the nominal sample only, and the project's row trim_range_mismatch 20 samples at each corner, whose least is 40.52 % at ss_hot. The study runs tt alone, where the nominal range lies 0.14 points above that of ss_hot. The range is lost to the mirror's gain, which the op bench reads 4.5 % above the ratios at code 0 and 1.3 % above them at code 15, since at code 0 the legs' drains lie furthest above the reference diode (Operating point). The trim bench's slot of 3 us is sized on the slowest settling seen, at ss_cold, and a bias with a larger R_B or C1 would need a longer one, which the settling check would report.

lna_uwb design
==============

lna_uwb is the resistive shunt-feedback cascode LNA of the plan, for 3.1 to 5 GHz at 1.2 V on IHP SG13G2. The input transistor M1 under its cascode M2 drives a load of R_load in series with an inductor to vdd, R_f in series with C_f feeds the drain of M2 back to the gate of M1, and a source follower passes the out node to the 50 ohm rf_out port. Off-chip L_g and L_s, in the package model, complete the input match. The block is a schematic of seven cells, written by ``bin/lysq netlist``. Two of them are laid out and pass drc, lvs and pex in ``signoff run signoff/lna_uwb.toml``. The bias is a temporary one until the trim mirror lands, and every part and row that is not built or not met stands in signoff/pending.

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
     - schematic
   * - lna_buffer
     - C_sf, M3's gate resistor (rhigh), the follower M3 with its drain resistor (rsil), its sink M4 mirrored from the diode M5, the sink's bypass, C2
     - schematic
   * - lna_decoupling
     - a plain cap_cmim and a second cap_cmim behind an rsil damping resistor, once on vdd and once on vdd_buf
     - schematic
   * - lna_bias
     - the temporary bias: iref's NMOS diode, its mirror, a PMOS diode with outputs to MB's cascode, the Vb2 branch and the buffer's sink, the Vb2 branch, R_B (rhigh) and the bypass capacitors of MB's gate and Vb2
     - schematic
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
     - 416.5 um, 98 fingers of 4.25 um
     - I1 6.105 mA at code 12
   * - M2
     - sg13_lv_nmos, L 0.13 um
     - 240 um, 48 fingers of 5 um
     - 
   * - R_f
     - rppd
     - 1 x 6.8 um
     - 1817 ohm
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
     - 10 x 2.035 um
     - 59.8 ohm, 65.4 ohm at ss_hot
   * - L_load
     - inductor2 w 7 um, s 2.1 um, d 146.74 um, 3 turns, outer 197.2 um
     - 
     - 3.000 nH and Q 7.75 at f0, self-resonance 22.0 GHz, 4.64 ohm DC at 85 C
   * - M3
     - sg13_lv_nmos, L 0.13 um, bulk on vss
     - 120 um, 24 fingers of 5 um
     - 3.0 mA
   * - R_drain
     - rsil, from vdd_buf to M3's drain
     - 4 x 4.45 um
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
   * - Vb2 bypass
     - cap_cmim
     - three of 63.115 um square
     - 17.96 pF, 60 times M2's gate capacitance

The off-chip L_g and L_s of the package model are 2.455 nH and 0.483 nH in total, the rf_in wire's 0.975 nH and the src downbonds' 0.159 nH included. The die's vss reaches the paddle through twelve downbonds, 0.078 nH together. The rules behind each value are in doc/sizing.rst.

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
     - 42.8 mS
     - 100.6 ohm
     - 0.487
     - 12.45 dB
     - 0.511 V
   * - ss_hot
     - 3.10 GHz
     - 41.4 mS
     - 104.4 ohm
     - 0.474
     - 12.24 dB
     - 0.412 V
   * - ff_cold
     - 3.10 GHz
     - 44.3 mS
     - 95.9 ohm
     - 0.502
     - 12.59 dB
     - 0.610 V

At ss_hot with I1 three sigma high, V_DS of M2 is 0.351 V, and 0.375 V at code 15, against the plan's 0.35 V and 0.3 V. The headroom thus holds R_load at 59.8 ohm, and S21 reaches 12.24 dB at ss_hot, within 0.5 dB of the 12.5 dB target, which ``bin/lysq size`` checks. S21 peaks by at most 0.91 dB above the band's least at any corner, under the limit of 1.5 dB. The follower passes 0.47 to 0.50, under the plan's 0.6, because C_sf, C2, the drain resistor and the output bond wire each take a little and the 50 ohm termination is not far above 1/g_m of M3.

``bin/lysq verify``, which runs the sized network in ngspice with an ideal bias, gives S21 within 0.29 dB of this prediction at every point and corner (doc/tracking.rst).

Schematic figures
-----------------

The figures below are from ``signoff sim signoff/lna_uwb.toml sp --schematic --corner NAME --samples 20`` at each corner, on the committed schematic of the change that mended the stability over mismatch, with the temporary bias. The sp bench and its tests are described in doc/sp_bench.rst.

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
     - -13.43
     - -11.93
     - -12.86
     - 1.93 dB at ss_hot
   * - s21
     - at least 10 dB
     - 12.45
     - 11.79
     - 12.98
     - 1.79 dB at ss_hot
   * - band_low
     - at most 3.1 GHz
     - 0.85
     - 0.69
     - 1.11
     - 1.99 GHz at ff_cold
   * - band_high
     - at least 5.0 GHz
     - 7.08
     - 6.97
     - 7.08
     - 1.97 GHz at ss_hot
   * - stability (mu)
     - at least 1
     - 1.030
     - 1.041
     - 1.022
     - 0.022 at ff_cold, at 0.1 GHz
   * - s22 (stretch)
     - at most -10 dB
     - -8.55
     - -9.90
     - -7.43
     - missed by 2.57 dB at ff_cold
   * - s12 (stretch)
     - at most -25 dB
     - -35.29
     - -36.03
     - -34.75
     - 9.75 dB at ff_cold

Over the 20 mismatch samples of each corner, the figures spread as follows. The rows s21_mismatch and stability_mismatch read all three corners from the same runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - S21, least in the band
     - 12.02 to 12.64 dB
     - 11.42 to 11.99 dB
     - 12.50 to 13.16 dB
   * - S11, worst in the band
     - -13.69 to -12.70 dB
     - -12.15 to -11.35 dB
     - -13.06 to -12.41 dB
   * - mu, least over the sweep
     - 1.028 to 1.033
     - 1.039 to 1.045
     - 1.020 to 1.024
   * - mu, least above 1 GHz
     - 1.111 to 1.114
     - 1.109 to 1.112
     - 1.107 to 1.110

Each of these rows stays in signoff/pending until it holds after extraction. S21 at ss_hot lies 0.45 dB under the prediction. ``bin/lysq verify``, with its ideal bias, differs from the prediction by up to 0.29 dB there, and the temporary bias carries I1 3 % low at ss_hot; the two were not taken apart. The least mu and its margin are discussed under Stability over mismatch below.

An earlier sizing of the change that sized the load bypassed Vb2 with 4 pF, which the model does not see, since it holds M2's gate at AC ground. The schematic then gave S11 of -10.75 dB at ff_cold, and -12.2 dB with a bypass of 20 pF. The stiffer bypass also raised S21's peak above the band at ff_cold by about 0.8 dB, and with the load of that sizing (52.1 ohm and 3.45 nH, a peaking limit of 2 dB) the lower -3 dB edge rose to 3.8 GHz. Vb2's bypass is therefore 60 times M2's gate capacitance, and the peaking limit 1.5 dB.

Noise and linearity
-------------------

NF and IIP3 below are from ``signoff sim signoff/lna_uwb.toml noise --schematic`` and ``signoff sim signoff/lna_uwb.toml im3 --schematic`` on the same schematic, on the nominal sample. The benches and their tests are described in doc/noise_bench.rst and doc/im3_bench.rst.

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
     - 1.99
     - 2.40
     - 1.57
     - 1.60 dB at ss_hot
   * - iip3
     - at least -12 dBm
     - -7.53
     - -8.07
     - -6.78
     - 3.93 dB at ss_hot

NF is worst at 5 GHz at every corner. IIP3 is worst on the pair at 3.1 and 3.2 GHz at tt and ss_hot, and on the pair at 4.9 and 5.0 GHz at ff_cold. Every pair passed the slope gate at the first two levels, so every figure was read at -40 dBm and none stepped down. Both rows stay in signoff/pending until they hold after extraction.

Crossings of the corners
~~~~~~~~~~~~~~~~~~~~~~~~

The specification's corners tie the process, the passives, the supply and the temperature together. ``studies/crossings/sp_noise_im3/run.sh`` (studies/crossings/README.md) runs the sp, noise and im3 benches as signoff writes them, on the nominal sample, at those three corners and at four crossings of their ranges. Its first three lines repeat the signoff figures above to the last digit shown. The TopMetal sheet resistances follow the passives, and models/inductor2.lib does not read them yet.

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
     - -13.47
     - 12.98
     - 1.038
     - 1.57
     - -9.12
   * - ff_hot_low
     - ff
     - bcs
     - 85 C
     - 1.14 V
     - -12.65
     - 11.53
     - 1.024
     - 2.48
     - -6.59
   * - ss_hot_bcs
     - ss
     - bcs
     - 85 C
     - 1.14 V
     - -12.48
     - 11.03
     - 1.028
     - 2.53
     - -7.48
   * - ff_cold_wcs
     - ff
     - wcs
     - -40 C
     - 1.26 V
     - -14.29
     - 13.78
     - 1.032
     - 1.50
     - -7.48

Every row that these benches hold is met at the crossings. The least margins there are S21 of 1.03 dB and NF of 1.47 dB, both at ss_hot_bcs, and IIP3 of 2.88 dB at ss_cold, on the pair at 3.1 GHz. IIP3 at ss_cold lies 1.05 dB under ss_hot, and the study does not take the causes of either apart. All IIP3 figures at the crossings were read at -40 dBm without a step-down. Since no row missed, R_load and R_f were not moved under finding L1 of the shared design review.

Operating point
---------------

studies/temporary_bias/op_point/run.sh runs the block as the sp bench feeds it and prints its operating point at each corner. The figures are from its run on the schematic of the change that mended the stability over mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - core current
     - I1
     - buffer current
     - V_DS of M1
     - V_DS of M2
   * - tt
     - 6.660 mA
     - 6.305 mA
     - 3.181 mA
     - 0.288 V
     - 0.507 V
   * - ss_hot
     - 6.267 mA
     - 5.932 mA
     - 2.842 mA
     - 0.271 V
     - 0.450 V
   * - ff_cold
     - 7.099 mA
     - 6.722 mA
     - 3.548 mA
     - 0.288 V
     - 0.582 V

The temporary mirror sets I1 to 49 x 5/2 x 50 uA = 6.125 mA, so I1 is 3 % high at tt, 3 % low at ss_hot and 10 % high at ff_cold. The drain resistor drops 32 mV of M3's V_DS at tt, 37 mV at ss_hot, where it is 13.1 ohm, and 25 mV at ff_cold. Its output devices do not hold their diodes' V_DS, which is the plan's rule for the trim mirror that replaces it. The buffer's sink is fed from the same mirror, at 3 units of 25 uA into the diode M5.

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

The committed design, run by the same study over the nominal sample and 20 mismatch samples at each corner:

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

The least mu above 1 GHz is thus 1.107 on every sample at every corner, at the top of the sweep, and the former dip lies above it. The dip holds mu of at least 1.076 with the downbonds' inductance 30 % higher than modelled, and comes back under 1 at 50 %. The least mu over the whole sweep, the figure of the rows, is 1.022 on the nominal sample at ff_cold and 1.020 over its samples, at 0.1 GHz. There C2 leaves rf_out nearly open, abs(S12 S21) is 4e-6, and mu equals 1/abs(S22), 1/0.979 on the nominal sample at ff_cold. That figure stays over 1 as long as the output has a positive resistance at 0.1 GHz, which the follower's source gives.

The margin is held to be enough for extraction because extraction adds resistance and capacitance and no inductance. Added resistance in the vss return raises mu, before the mend (1.059 against 1.049) and after it (1.112 against 1.107). The effect of the extracted capacitance on the dip is not measured here. The design therefore keeps a margin against 30 % more vss inductance rather than only a pass on the modelled package, and the rows stability and stability_mismatch stay open in signoff/pending until they pass on the extracted netlist.

In the probes of the change that sized the load, the follower gave 1 dB less than Lysq's model until the sink's gate was bypassed. Without the bypass, the C_gd of M4 drives the diode's node, and M4 then loads the follower's source with a further third of the termination's conductance at 3 GHz.

Undamped decoupling
-------------------

tests/faults/undamped_decoupling.patch is a deliberate test bug that drops the damping resistor, so that all four capacitors of each supply sit plain behind the bond wire. Applied to a copy of the change that mended the stability over mismatch, with the schematic rewritten by ``make schematic-update`` and the sp bench run as above, it gives:

.. list-table::
   :header-rows: 1

   * - corner
     - mu_min
     - band_low
     - band_high
   * - tt
     - 0.790
     - 1.00 GHz
     - 1.04 GHz
   * - ss_hot
     - 1.006
     - 0.95 GHz
     - 0.99 GHz
   * - ff_cold
     - 0.614
     - 1.06 GHz
     - 1.09 GHz

The bond wire and 25 pF form a tank near 1 GHz whose false S21 peak the band measure locks onto, as in finding R6 of the shared design review. The patch still fails the stability row at tt and ff_cold, and at ss_hot mu now stays just over 1 while the band edges lock onto the false peak. The patch is the [[fault]] undamped_decoupling of signoff/lna_uwb.toml, which must fail spec:stability. While the block has no layout, signoff holds the patched copy's schematic to the row, and in ``signoff run signoff/lna_uwb.toml --only faults -v`` on this change it failed with mu of 0.614 at ff_cold.

Open feedback resistor
----------------------

tests/faults/open_feedback_resistor.patch is a deliberate test bug that moves R_f's upper end from out to a net of its own, so that the shunt feedback is open. It changes the cell description in lib/lysq/cells.tcl, which the netlist writer and, through sizes.json, the layout generator both read. Applied to a copy, with the schematic rewritten by ``make schematic-update``, ``signoff sim signoff/lna_uwb.toml sp --schematic`` gives:

.. list-table::
   :header-rows: 1

   * - corner
     - S11, worst in the band
     - S21, least in the band
   * - tt
     - -7.69 dB
     - 13.67 dB
   * - ss_hot
     - -7.41 dB
     - 12.60 dB
   * - ff_cold
     - -8.04 dB
     - 14.81 dB

The least S21 at ss_hot is 0.81 dB above the committed design's 11.79 dB, so the fault shows in S11 alone. The patch is the [[fault]] open_feedback_resistor, which must fail spec:s11, and in the same faults run it failed with -7.41 dB at ss_hot. The layout generator does not draw an open R_f yet. With the patch it stops on the port out, which R_f no longer names, so the layout issue has to extend the patch to the drawn resistor.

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

M1 and MB share one row between the two dummies, in the order dummy, M1 (20 fingers), MB, M1 (58), MB, M1 (20), dummy. The two MB fingers sit symmetrically at 0.29 of the row length from its centre, so that they share M1's centroid and spread. M2 stands in a second row above, split so that its source stripes lie straight over M1's drains, and each MC finger stands over its MB finger. The mid node is a Metal1 bar between the rows, joined by a Metal2 band. M1's gate is a poly bar with a contact on every finger under a Metal2 strap. The src and out straps are Metal3 and Metal4, fed by Metal2 strips that stay off the opposite stripes. A ptap1 ring surrounds both rows.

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

Layout figures
--------------

The sizes are printed by the layout script. The areas and capacitances are from the `signoff run signoff/lna_uwb.toml` that `make` ran on the change that sized M1 from the gm/ID tables, whose extraction by Magic holds capacitance only.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring capacitance (fF)
     - largest couplings (fF)
   * - lna_core
     - 59.6 x 16.3
     - 974
     - 208
     - mid to src 58, mid to out 35, gate to vss 22, vb2 to vss 15, gate to src 15
   * - lna_feedback
     - 45.7 x 37.7
     - 1723
     - 26
     - feedback to vss 15, gate to vss 5, gate to feedback 3

Known weaknesses
----------------

Each MB finger is a diffusion island of its own, while M1's fingers come in runs of 20 and 58, so the diffusion-edge stress of MB differs from M1's and the 1:49 ratio carries a systematic offset that this layout cannot remove. MB's source is tied to vss at the ring while M1's current flows through the src strap, whose drop was estimated at about 2 mV at its far end for the earlier row of 80 fingers, which lowers I1 by about 1 %. That estimate and the two below were made for the 80-finger row and are not redone for 98 fingers. The op bench of the bias issue will measure both. The extraction holds no wire resistance, so the gate resistance (estimated at 0.6 ohm of strap and about 1 ohm of poly fingers contacted at one end) is not in the extracted netlist. M2's source stripes carry up to an estimated 0.29 mA at their root, 81 % of the process specification's limit for 0.16 um Metal1.

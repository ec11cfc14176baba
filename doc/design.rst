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
     - C_sf, M3's gate resistor (rhigh), the follower M3, its sink M4 mirrored from the diode M5, the sink's bypass, C2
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
     - 1 x 6.47 um
     - 1732 ohm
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

The off-chip L_g and L_s of the package model are 2.415 nH and 0.468 nH in total, the rf_in wire's 0.975 nH and the src downbonds' 0.159 nH included. The rules behind each value are in doc/sizing.rst.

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
     - 42.9 mS
     - 100.3 ohm
     - 0.491
     - 12.51 dB
     - 0.511 V
   * - ss_hot
     - 3.10 GHz
     - 41.5 mS
     - 104.1 ohm
     - 0.479
     - 12.34 dB
     - 0.412 V
   * - ff_cold
     - 3.10 GHz
     - 44.3 mS
     - 95.6 ohm
     - 0.505
     - 12.63 dB
     - 0.610 V

At ss_hot with I1 three sigma high, V_DS of M2 is 0.351 V, and 0.375 V at code 15, against the plan's 0.35 V and 0.3 V. The headroom thus holds R_load at 59.8 ohm, and S21 reaches 12.34 dB of the 12.5 dB target at ss_hot. S21 peaks by at most 1.07 dB above the band's least at any corner, under the limit of 1.5 dB. The follower passes 0.48 to 0.51, under the plan's 0.6, because C_sf, C2 and the output bond wire each take a little and the 50 ohm termination is not far above 1/g_m of M3.

``bin/lysq verify``, which runs the sized network in ngspice with an ideal bias, gives S21 within 0.30 dB of this prediction at every point and corner (doc/tracking.rst).

Schematic figures
-----------------

The figures below are from ``signoff sim signoff/lna_uwb.toml sp --schematic`` on the committed schematic of the change that sized the load, buffer and decoupling, with the temporary bias. The sp bench and its tests are described in doc/sp_bench.rst.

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
     - -13.45
     - -11.90
     - -12.79
     - 1.90 dB at ss_hot
   * - s21
     - at least 10 dB
     - 12.52
     - 11.89
     - 13.02
     - 1.89 dB at ss_hot
   * - band_low
     - at most 3.1 GHz
     - 0.99
     - 0.75
     - 1.41
     - 1.69 GHz at ff_cold
   * - band_high
     - at least 5.0 GHz
     - 7.11
     - 7.06
     - 7.08
     - 2.06 GHz at ss_hot
   * - stability (mu)
     - at least 1
     - 1.029
     - 1.040
     - 1.021
     - 0.021 at ff_cold, at 0.1 GHz
   * - s22 (stretch)
     - at most -10 dB
     - -8.51
     - -9.74
     - -7.50
     - missed by 2.50 dB at ff_cold
   * - s12 (stretch)
     - at most -25 dB
     - -33.54
     - -34.24
     - -33.03
     - 8.03 dB at ff_cold

Over the 20 mismatch samples at tt, S21 lies from 11.96 to 12.75 dB (row s21_mismatch), S11 from -13.78 to -12.49 dB, and mu from 1.028 to 1.030.

Each of these rows stays in signoff/pending until it holds after extraction. The least mu lies at the bottom of the sweep, where the coupling capacitors leave both ports nearly open and mu tends to 1 from above. Above 1 GHz the least mu is 1.113 at tt, 1.112 at ss_hot and 1.049 at 7.46 GHz at ff_cold, from a copy of the deck that also wrote mu over the sweep. S21 at ss_hot lies 0.45 dB under the prediction. ``bin/lysq verify``, with its ideal bias, differs from the prediction by up to 0.30 dB there, and the temporary bias carries I1 3 % low at ss_hot; the two were not taken apart.

An earlier sizing of this change bypassed Vb2 with 4 pF, which the model does not see, since it holds M2's gate at AC ground. The schematic then gave S11 of -10.75 dB at ff_cold, and -12.2 dB with a bypass of 20 pF. The stiffer bypass also raised S21's peak above the band at ff_cold by about 0.8 dB, and with the load of that sizing (52.1 ohm and 3.45 nH, a peaking limit of 2 dB) the lower -3 dB edge rose to 3.8 GHz. Vb2's bypass is therefore 60 times M2's gate capacitance, and the peaking limit 1.5 dB.

Operating point
---------------

studies/temporary_bias/op_point/run.sh runs the block as the sp bench feeds it and prints its operating point at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - core current
     - I1
     - buffer current
     - V_DS of M1
     - V_DS of M2
   * - tt
     - 6.668 mA
     - 6.313 mA
     - 3.184 mA
     - 0.288 V
     - 0.506 V
   * - ss_hot
     - 6.273 mA
     - 5.938 mA
     - 2.845 mA
     - 0.271 V
     - 0.450 V
   * - ff_cold
     - 7.108 mA
     - 6.731 mA
     - 3.550 mA
     - 0.288 V
     - 0.582 V

The temporary mirror sets I1 to 49 x 5/2 x 50 uA = 6.125 mA, so I1 is 3 % high at tt, 3 % low at ss_hot and 10 % high at ff_cold. Its output devices do not hold their diodes' V_DS, which is the plan's rule for the trim mirror that replaces it. The buffer's sink is fed from the same mirror, at 3 units of 25 uA into the diode M5.

Stability and the vss downbonds
-------------------------------

The first sizings of this change, with two vss downbonds (0.24 nH together), gave mu of 0.65 to 0.75 near 7.2 GHz at tt in the sp bench, with S12 of -28 dB in the band. With the die's vss made ideal in a copy of the package model, S12 fell to -43 dB and mu stayed above 1 at every frequency. The reverse path is thus the shared vss: the output stage's signal currents return through the die's vss and its downbonds, where the input stage's pads and bulk sit too. Which of those currents dominates was not taken apart. Six downbonds (0.123 nH) left mu at 0.92 to 0.97 at ff_cold, and eight (0.102 nH), the count in lib/lysq/package.tcl now, hold it above 1 at every corner. Those probes ran on an earlier load of this change, 59.5 ohm with 3.0 nH.

In the same probes the follower gave 1 dB less than Lysq's model until the sink's gate was bypassed. Without the bypass, the C_gd of M4 drives the diode's node, and M4 then loads the follower's source with a further third of the termination's conductance at 3 GHz.

Undamped decoupling
-------------------

tests/faults/undamped_decoupling.patch is a deliberate test bug that drops the damping resistor, so that all four capacitors of each supply sit plain behind the bond wire. Applied to a copy, with the schematic rewritten and the sp bench run as above, it gives:

.. list-table::
   :header-rows: 1

   * - corner
     - mu_min
     - band_low
     - band_high
   * - tt
     - 0.721
     - 1.00 GHz
     - 1.04 GHz
   * - ss_hot
     - 0.929
     - 0.95 GHz
     - 0.99 GHz
   * - ff_cold
     - 0.550
     - 1.06 GHz
     - 1.09 GHz

The bond wire and 25 pF form a tank near 1 GHz whose false S21 peak the band measure locks onto, as in finding R6 of the shared design review. The patch becomes the [[fault]] undamped_decoupling, which must fail spec:stability, once the block is extracted.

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

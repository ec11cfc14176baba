Input sizing
============

Lysq sizes M1 and the input network of lna_uwb from the band, the source resistance and the core current budget of designs/lna_uwb/spec.tcl. It follows steps 1 to 6 of the plan's Flow with the device data of the gm/ID tables and an input model that keeps R_fM as a shunt at the gate. ``bin/lysq size`` prints the result before any simulation, and ``bin/lysq verify`` holds it against ngspice (doc/tracking.rst).

gm/ID tables
------------

``bin/lysq characterize`` sweeps sg13_lv_nmos in ngspice at every corner of signoff/lna_uwb.limits.toml and writes one table a corner and bias into data/. The device has 100 fingers of 4.25 um, near M1's size, and each table holds the lengths 0.13 um and 0.2 um from V_GS of 0.2 to 1.0 V in steps of 5 mV. The kit's model adds about 1.7 fF of gate capacitance per device and not per finger, so per-width figures from a device of 10 fingers overstated a 400 um device's C_gg by 3 %. The first line of each file names the command that wrote it, and the second line gives the device, the bias and the corner.

.. list-table::
   :header-rows: 1

   * - file
     - bias
     - used for
   * - data/tt.csv, data/ss_hot.csv, data/ff_cold.csv
     - V_DS 0.3 V, source on the bulk
     - M1, the density rule
   * - data/tt_cascode.csv, data/ss_hot_cascode.csv, data/ff_cold_cascode.csv
     - V_DS 0.45 V, source 0.3 V above the bulk
     - the cascode M2

The columns are in SI units per metre of width, so that a density in A/m reads as uA/um.

.. list-table::
   :header-rows: 1

   * - column
     - quantity
     - source in the sweep
   * - l, vgs
     - gate length, V_GS
     - 
   * - id_w
     - I_D/W
     - DC sweep
   * - gm_id
     - g_m/I_D
     - central difference of the DC sweep
   * - ft
     - f_T = g_m/(2 pi C_gg)
     - 
   * - cgs_w, cgd_w
     - C_gs/W = (C_gg - C_gd)/W and C_gd/W
     - AC point at 1 GHz
   * - gds_w
     - g_ds/W
     - DC sweeps at V_DS 10 mV either side
   * - g3_w
     - g3/W, g3 = (1/6) d3I_D/dV_GS3
     - five-point difference of the DC sweep at 2.5 mV steps
   * - gmb_w
     - g_mb/W
     - AC point, from the source-driven copy
   * - c_gg_w to c_ss_w
     - the capacitance matrix between gate, drain and source with the bulk on ground, c_ij = Im(Y_ij)/omega, Y_ij the current into terminal i for a volt on terminal j
     - AC point, with three copies of the device driven at the gate, the drain and the source

The DC sweep runs with reltol 1e-6, abstol 1e-12 and vntol 1e-9. With ngspice's default tolerances the third difference of I_D showed a spike of about ten times g3 near V_GS of 0.44 V at tt.

The sizing reads the tables and never a model file. It interpolates every column linearly in the logarithm of the density between the two rows around it. A missing or garbled table stops Lysq with a message that names the file and the line.

g3 null
~~~~~~~

The g3 null is the density where g3 falls through zero from its weak-inversion peak. At L = 0.13 um the tables give these nulls:

.. list-table::
   :header-rows: 1

   * - corner
     - null (A/m)
   * - tt
     - 31.64
   * - ss_hot
     - 23.21
   * - ff_cold
     - 38.61

Sizing steps
------------

1. The specification is read in a safe interpreter (README, Using Lysq).
2. f0 is the geometric centre of the band, 3.937 GHz for the default design.
3. I1 at the default code 12 is the core current budget less the reference branch of 0.4 mA, divided by the top code's factor 37/34 and by three sigma of a 4.8 % mismatch spread (the plan's Operating point). The density is 0.7 of the least g3 null of all corners, divided by 37/34, so that M1 stays 30 % away from the null at every corner and trim code. M1's width is I1 over that density, rounded up to a whole number of MB's two fingers of 4.25 um. N is M1's fingers over MB's.
4. The narrowband start takes L_s = R_s/omega_T with omega_T = g_m/C_gs, and L_g from the resonance of L_g + L_s with C1 in series with C_gs and the Miller C_gd (1 + g_m1/g_m2).
5. The paper's figures are computed at f0 with the chosen values: the open-loop gain A_v from the model with R_f open, R_fM = R_f/(1 - A_v), Q_NB from equation (1) and Q_WB from equation (2). They are printed and written to sizes.json, and they are not gated.
6. R_f, L_g and L_s are searched together on a grid of 25 values of R_f from 200 ohm to 20 kohm, 15 values of L_s from just above the src downbonds' inductance and 41 values of L_g from just above the rf_in wire's, and then on a finer grid around the best point. The choice meets an S11 of -13 dB at every point of the band at tt (3 dB under the limit, for the corners and the extraction, as the plan's Operating point sets it) with the most gain to the out node at the band's worst point. L_s never falls to the src downbonds' inductance. Where no point meets the target, Lysq stops with the best S11 reached and the R_f, L_g and L_s that gave it, and writes nothing.

R_f is then realised in rppd of the designer's width and the length that gives the chosen value at typ and 27 C, on the 5 nm grid. C1 is the square cap_cmim of the designer's dc_block_capacitance. Both are checked against the kit's limits. The search takes about 2 s.

Input model
-----------

The model is a nodal analysis of the input network at each frequency, with one ampere driven into the rf_in pad. Its nodes are the pad, M1's gate, the src pad, M1's drain, the out node and the die's vss.

.. list-table::
   :header-rows: 1

   * - element
     - in the model
   * - L_g
     - the sized total in series, with the rf_in wire's resistance and the off-chip part's at Q 30 at f0
   * - pads
     - 50 fF on rf_in and on each src pad, returned to the die's vss
   * - C1, C_f, R_f
     - the kit's values at the corner's res and cap corner and temperature
   * - M1, M2
     - each its admittance matrix from the tables at I1 (M1 from the V_DS 0.3 V tables, M2 from the cascode tables), extended to the bulk by Kirchhoff's law, with the bulk on the die's vss
   * - load
     - the designer's load_resistance in series with load_inductance to an AC ground, which stands in for the load until its sizing lands
   * - L_s
     - the sized total from the src pad to ground, with the downbonds' resistance and the off-chip part's at Q 30
   * - vss
     - the two vss downbonds in parallel, from the die's vss to ground
   * - coupling
     - the rf_in wire's mutual inductance to the nearest src downbond, times that wire's share of the bundle's current, between the gate loop and the src bundle; and the change of the gate loop's inductance by the current that the rf_in wire drives round the src bundle

The gate's shunt in this model is the paper's branch through C_gs and L_s, the Miller C_gd (1 - A) with A the gain to M1's drain, and R_fM = R_f/(1 - A_v) with A_v the gain to the out node, each at the frequency of the point. Equations (1) and (2) fold R_fM into the series loop, which holds only where R_fM is well above omega_0 L_g (finding R8 of the shared design review), so they are printed beside the model and not used by the search.

The predicted Q is read from the model's Zin by the same reactance-slope definition as the simulated one, on a sweep of 400 points from f0/3 to 3 f0. The predicted S11 is given at 11 points from band_low to band_high.

Result
------

``bin/lysq size designs/lna_uwb/spec.tcl`` gives these sizes of the default design.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - I1 at code 12
     - 6.105 mA
   * - M1
     - 416.5 um, 98 fingers of 4.25 um, 14.66 A/m
   * - N
     - 49
   * - R_f
     - rppd 1 x 8.295 um, 2201 ohm at typ and 27 C
   * - C1
     - cap_cmim 63.19 x 63.19 um, 6.000 pF
   * - L_g total
     - 2.581 nH, the rf_in wire's 0.975 nH included
   * - L_s total
     - 0.681 nH, the src downbonds' 0.159 nH included
   * - Q_NB, Q_WB at f0
     - 0.622, 0.582
   * - predicted Q at tt
     - 0.493 at 3.885 GHz
   * - predicted worst S11 at tt
     - -13.11 dB at 5.0 GHz

Known limits
------------

The M2 tables are at one bias, V_DS of 0.45 V with the source 0.3 V above the bulk, while the cascode's V_DS follows the load. The load is an ideal stand-in, so the gain A_v that sets R_fM is the stand-in's. The sigma of 4.8 % and the reference branch of 0.4 mA in step 3 are the plan's estimates until the bias is sized. The search maximises the gain of the input stage alone, not S21 of the block.

Sizing
======

Lysq sizes lna_uwb from the band, the source resistance and the core current budget of designs/lna_uwb/spec.tcl. It follows steps 1 to 10 of the plan's Flow with the device data of the gm/ID tables and a nodal model of the network that keeps R_fM as a shunt at the gate and puts the load, the supply and the follower on the out node. ``bin/lysq size`` prints the result before any simulation, and ``bin/lysq verify`` holds it against ngspice (doc/tracking.rst).

gm/ID tables
------------

``bin/lysq characterize`` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at every corner of signoff/lna_uwb.limits.toml and writes one table a corner and bias into data/. The device has 100 fingers of 4.25 um, near M1's size, except for the triode and mirror tables below, and each table holds the lengths 0.13 um and 0.2 um, or the mirror device's own length, from V_GS of 0.2 to 1.0 V in steps of 5 mV. The kit's model adds about 1.7 fF of gate capacitance per device and not per finger, so per-width figures from a device of 10 fingers overstated a 400 um device's C_gg by 3 %. The first line of each file names the command that wrote it, and the second line gives the device, the bias and the corner.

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
   * - data/tt_follower.csv, data/ss_hot_follower.csv, data/ff_cold_follower.csv
     - V_DS 0.6 V, source 0.6 V above the bulk
     - the follower M3, whose gate sits on vdd_buf
   * - data/tt_triode.csv, data/ss_hot_triode.csv, data/ff_cold_triode.csv
     - V_DS 0.3 V, source on the bulk, fingers of 0.3 um
     - the triode device of the Vb2 branch, a finger that narrow carrying 23 % less per um than M1's at V_GS of 0.95 V
   * - data/tt_mirror.csv, data/ss_hot_mirror.csv, data/ff_cold_mirror.csv
     - V_DS 0.55 V, source on the bulk, fingers of 0.3 um at L 4 um
     - the NMOS units of the bias mirror
   * - data/tt_pmos.csv, data/ss_hot_pmos.csv, data/ff_cold_pmos.csv
     - sg13_lv_pmos, V_SD 0.55 V, source on the bulk, fingers of 4 um at L 1 um
     - the PMOS mirror, in magnitudes

The columns are in SI units per metre of width, so that a density in A/m reads as uA/um. The last column, dlnid_dl, is d ln(I_D)/dL at a fixed bias in 1/m, from two more devices 1 nm shorter and 1 nm longer whose gates follow the swept one through a voltage-controlled source, so that they load none of the sources that the AC columns read. At L 0.13 um it is positive, about 1.3 % per nm near M1's density, because the halo implants lower the threshold of a longer device.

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

The sizing reads the tables and never a model file. It interpolates every column linearly in the logarithm of the density between the two rows around it, or linearly in V_GS where it looks a row up by the gate voltage. A missing or garbled table stops Lysq with a message that names the file and the line.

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
3. I1 at the default code 12 is first the core current budget less the reference branch of 0.4 mA, divided by the top code's factor 37/34 and by three sigma of a 4.8 % mismatch spread (the plan's Operating point). Once the whole design is sized, Lysq predicts the core current's mean and sigma at code 15 at every corner (Core current over mismatch below). Where the mean plus three sigma at the worst corner lies above the budget, I1 is scaled down by the budget over that figure, each less the part of the current that does not follow I1, and the design is sized again, at most four times. The mirror's whole fingers and N move the current from the sizing's I1, so a pass may land on the same ratios or one group of M1's fingers lower. For the default design the first pass gives 6.105 mA and N = 49, whose prediction at ff_cold is 8.474 mA, and the second 5.753 mA and N = 46, which fits with 7.978 mA. The density is 0.7 of the least g3 null of all corners, divided by 37/34, so that M1 stays 30 % away from the null at every corner and trim code. M1's width is I1 over that density, rounded up to a whole number of MB's two fingers of 4.25 um. N is M1's fingers over MB's.
4. The narrowband start takes L_s = R_s/omega_T with omega_T = g_m/C_gs, and L_g from the resonance of L_g + L_s with C1 in series with C_gs and the Miller C_gd (1 + g_m1/g_m2).
5. The paper's figures are computed at f0 with the chosen values: the open-loop gain A_v from the model with R_f open, R_fM = R_f/(1 - A_v), Q_NB from equation (1) and Q_WB from equation (2). They are printed and written to sizes.json, and they are not gated.
6. R_f, L_g and L_s are searched together on a grid of 25 values of R_f from 200 ohm to 20 kohm, 15 values of L_s from just above the src downbonds' inductance and 41 values of L_g from just above the rf_in wire's, and then on a finer grid around the best point. The choice meets an S11 of -13 dB at every point of the band at tt (3 dB under the limit, for the corners and the extraction, as the plan's Operating point sets it) with the most gain to the out node at the band's worst point. L_s never falls to the src downbonds' inductance. Where no point meets the target, Lysq stops with the best S11 reached and the R_f, L_g and L_s that gave it, and writes nothing.

7. The load is R_load in rppd of the designer's load_resistor_width in series with an inductor2 to vdd. Lysq tries 11 values of L_load from 1.5 to 6 nH, each realised as the inductor2 of the best Q at f0 whose outer diameter lies within the designer's load_inductor_diameter and whose self-resonance is at least three times the upper band edge. That search ranks the geometries with the modified Wheeler formula in place of the spiral's low-frequency inductance, because Greenhouse's sum is too slow for its thousands of models. It then sets the inner diameter of the best one again with Greenhouse's sum, which the SPICE model takes as l0, and goes on down the ranking where the new diameter no longer fits or the self-resonance falls too low (doc/inductor_model.rst, Choosing a geometry). Each inductor is tried with 16 values of R_load from 0.3 to 1 times (vdd - 0.3 V)/I1 at ss_hot, about 8 % apart, and with the largest R_load that keeps the headroom, which a bisection finds to 0.1 ohm. That last value is there because an inductor whose peaking holds only near the headroom's limit would otherwise fall between two values of the grid. For each pair the model gives the least S21 in the band at ss_hot and the peaking, the most by which S21 from the lower band edge to twice the upper rises above the band's least at any corner. A pair is dropped where V_DS of M2 at ss_hot falls under 0.35 V with I1 three sigma high or under 0.3 V at code 15. This counts R_load at wcs and 85 C and the inductor's DC resistance at 85 C with ss_hot's TopMetal sheets (finding C2 of the shared design review). The inductor takes each corner's TopMetal1 and TopMetal2 sheet resistances in the model at that corner (doc/inductor_model.rst, Metal corners). For each R_load the inductor of most gain that peaks by at most 1.7 dB is kept, and of those the R_load whose least S21 comes nearest the designer's gain_target. A bisection within one step of the grid either side of the pick then brings R_load closer to the target, where neither the headroom nor the peaking limit stops it. Peaking above the band moves the lower -3 dB edge up and costs stability, and the most gain is not the aim, because the drain's swing limits IIP3 (finding L1). The IIP3 bench moves the load by that one entry, gain_target.

Steps 6 and 7 take turns, since the load sets the Miller capacitance and R_fM that the match sees and R_f sets the gain that the load is sized for. They stop once the input network sized for one load still meets the S11 target with the next, so that the load is the last choice, or after four rounds with a last input search. The default design stops after one round with the inductor of 3.000 nH and R_load at the headroom's limit. There S21 peaks by 1.65 dB at ff_cold, and the least S21 at ss_hot is 12.00 dB, 0.50 dB under the gain target and at the bound that the sizing holds it to. The peaking limit was 1.5 dB until the inductor model took the corners' metal. The low-end metal and the cold then raise the spiral's Q at ff_cold to 11.34 and its peak with it, while the high-end metal at ss_hot lowers the gain, and under 1.5 dB the best load reached 11.26 dB at ss_hot with 2.61 nH. doc/design.rst, Schematic figures, gives the lower band edge that the higher limit costs.

8. R_f, R_load and every other resistor are realised in the kit's rppd, rsil or rhigh of a set width with the length that gives the value at typ and 27 C, on the 5 nm grid. Every capacitor is a square cap_cmim, or equal squares where one square of 75 um cannot hold the value. Each is checked against the kit's limits, and the model uses the values at each corner's res and cap corner and temperature.

9. The buffer, the decoupling and the bias:

   * M3 has the designer's m3_width at buffer_current, with its drain fed from vdd_buf through 10 ohm of rsil. The process specification limits rsil by its contacts (section 2.7), and the kit's technology parameters give each head contact 0.11 mA. The resistor is therefore as wide as the head must be for the specification's buffer current of 4 mA at trim code 15 with three sigma of the plan's estimate, 4.98 mA, which takes 46 contacts and 15.6 um. It was 4 um wide, at half the 2 mA/um that the kit's rsil PCell states for the body, until the layout found that such a head holds 11 contacts, good for 1.21 mA. The resistor isolates M3's drain from vdd_buf's decoupling, through which the follower's current returns to the vss downbonds that M1's body shares. With eight downbonds and no resistor, mu fell under 1 near 7.4 GHz on a mismatch sample at ff_cold, and the package now has twelve as well (doc/design.rst, Stability over mismatch). C_sf is 20 times M3's gate capacitance, M3's gate is biased from vdd_buf through 20 kohm of rhigh, and C2 has a reactance of 0.2 x 50 ohm at the lower band edge. The sink M4 at L 0.2 um runs at 15 A/m and mirrors a diode M5 of one fortieth of its width, whose gate is bypassed by 4 pF.
   * Each supply gets the designer's decoupling_capacitance plain and four times that behind sqrt(L_bond/C) of rsil, 2 um wide, with L_bond the supply bond wire's inductance. The Q of the tank that the bond wire forms with them is computed at every corner from the cubic of the die node's admittance, and Lysq stops where it exceeds 2 (finding R6).
   * The bias (lib/lysq/bias.tcl) takes a reference diode of as many NMOS units as the legs hold at the default code, 22 + 12 = 34, so that the legs sum to I_ref there, each unit 0.3 um wide at L 4 um, and legs of 22 units always on and of 1, 2, 4 and 8 units behind switches of 0.5 um a unit at L 0.13 um. The PMOS diode has as many fingers of 4 um at L 1 um as carry I_ref at 6.25 uA each, eight, and the output into MB's cascode has the whole number of fingers nearest G = I1/(N I_ref) times the diode's, 20 for G of 2.501. The Vb2 branch takes the diode's current through its own eight fingers, and the buffer's sink the fingers nearest its reference current, twelve. The Vb2 branch's replica of M2 runs at M2's density, and its triode device has the width that carries the feed at 0.3 V of V_DS with its gate at Vb2, 0.3 V above the replica's V_GS, read from the triode tables at tt. Lysq stops where that width falls under the kit's 0.15 um, or where the branches (iref, the PMOS diode and its outputs) draw more than the reference branch of step 3 at code 15. It prints I1 from the ratios, I1 = N G I_ref (22 + code)/34, at codes 0, 12 and 15. R_B is 10 kohm of rhigh, MB's gate is bypassed by 4 pF, and Vb2 by 60 times M2's gate capacitance, 17.88 pF for the default design, so that M2's gate is near the AC ground that the model assumes.

The schematic writes M1 and M2 as one instance for each segment of their rows, 20, 52 and 20 fingers of M1 and 10, 28 and 10 of M2 for the default design, and MB and its cascode as one instance a finger. The segments put MB's single fingers at M1's centroid with the spread of its positions, and the layout draws each segment as a diffusion run of its own from the segments in sizes.json. The kit draws a length and a width once for each instance, so the split lowers the sigma that those draws give I1.

On this machine the whole sizing takes about 10 s for the default design, which takes two passes of step 3, and about 11 s for the case high_band of the tracking test, which takes two rounds.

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
     - R_load at the corner, then the inductor2 model's one-port impedance (doc/inductor_model.rst) at the corner's temperature, then the die's vdd node: the bond wire to the board's supply beside the decoupling
   * - follower
     - C_sf to M3's gate, its bias resistor, M3 from the follower tables, M4's drain from the V_DS 0.3 V tables at L 0.2 um, C2, the rf_out pad and bond wire and the 50 ohm termination, solved with the out node at one volt for the admittance that it puts on the out node and its gain to the termination
   * - L_s
     - the sized total from the src pad to ground, with the downbonds' resistance and the off-chip part's at Q 30
   * - vss
     - the twelve vss downbonds in parallel, from the die's vss to ground
   * - coupling
     - the rf_in wire's mutual inductance to the nearest src downbond, times that wire's share of the bundle's current, between the gate loop and the src bundle; and the change of the gate loop's inductance by the current that the rf_in wire drives round the src bundle

The gate's shunt in this model is the paper's branch through C_gs and L_s, the Miller C_gd (1 - A) with A the gain to M1's drain, and R_fM = R_f/(1 - A_v) with A_v the gain to the out node, each at the frequency of the point. Equations (1) and (2) fold R_fM into the series loop, which holds only where R_fM is well above omega_0 L_g (finding R8 of the shared design review), so they are printed beside the model and not used by the search.

The predicted Q is read from the model's Zin by the same reactance-slope definition as the simulated one, on a sweep of 400 points from f0/3 to 3 f0. The predicted S11 and S21 are given at 11 points from band_low to band_high. S21 is twice the gain from the source's voltage to the out node, times the follower's gain. The model takes the vdd_buf node, behind which M3's drain resistor lies, and M4's gate as AC ground.

Core current over mismatch
--------------------------

lib/lysq/mismatch.tcl predicts the core current's mean and sigma at a corner and trim code from the kit's mismatch parameters and the gm/ID tables. It reads the sigmas of sg13_lv_nmos and sg13_lv_pmos from sg13g2_moslv_mismatch.lib under PDK_ROOT each time it runs, and it checks that sg13g2_moslv_mod_mismatch.lib draws them as it assumes: the length and the width once an instance, and the threshold and the mobility factor over the root of m w l. A missing file, a missing parameter or another form stops Lysq with the file's name before anything is written.

.. list-table::
   :header-rows: 1

   * - kit parameter
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - threshold, sg13g2_lv_*_delvto_mm
     - 3.9 mV um
     - 2.2 mV um
   * - mobility factor, sg13g2_lv_*_factuo_mm
     - 0.5 % um
     - 0.33 % um
   * - width, sg13g2_lv_*_dw_mm
     - 4 nm
     - 4 nm
   * - length, sg13g2_lv_*_dl_mm
     - 2 nm
     - 2 nm

Each instance's current at a fixed bias then moves by gm/ID times its threshold draw, one to one with its mobility factor, by its width draw over its width and by dlnid_dl times its length draw, with gm/ID and dlnid_dl read from the tables at the instance's density. An instance of several fingers draws its length once, so that term does not fall with its area. The instances sum in quadrature, each weighted by its share of the device. Four groups make the sigma.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - moves
   * - replica
     - MB's two instances, and MB's cascode through MB's drain
     - I1, one to one against M1
   * - input
     - M1's three instances, and M2 through M1's drain
     - I1
   * - nmos_mirror
     - the reference diode and the legs that are on
     - every output of the PMOS mirror
   * - pmos_mirror
     - the PMOS diode and each output
     - the output's current, and the diode every output

A change of I1 moves M2's source by I1 over M2's g_m + g_mb, and M1's drain with it, so I1 follows a change of M1's or MB's current by 1/(1 + g_ds1/(g_m2 + g_mb2)), 0.93 at ff_cold. A cascode's draw moves its device's drain by its current change over its g_m + g_mb, which the drain conductance turns into current. The switches and the Vb2 branch are left out.

The mean is the mirror's ratios with the drift of the two mirrors' drain voltages. The legs' drains sit on the PMOS diode's gate, vdd less its V_SG, while the reference diode's drain sits at its V_GS, and the NMOS units follow that difference by their g_ds/I_D. MB's gate holds the output into MB's cascode at vdd less MB's V_GS, against the PMOS diode's V_SG. At ff_cold and code 12 the legs sit 280 mV above the reference diode, which the op bench reads as 274 mV, and the two drifts raise I1 by 3.7 and 2.0 %. The mean at every corner and code includes iref, the PMOS diode's current, MB's current, the Vb2 feed and the buffer's sink.

``bin/lysq size`` prints the mean, the sigma, the mean plus three sigma and each group's sigma at codes 0, 12 and 15 at every corner, and a mean plus three sigma over the specification's core_current is a miss. For the default design the prediction at ff_cold and code 15 is a mean of 6.993 mA and a sigma of 0.329 mA, where the 200-sample run of studies/bias/trim_mismatch gives 6.913 mA and 0.301 mA (doc/trim_bench.rst, Core current over mismatch). Both lie above the run, the sigma by 9 %, and nothing more is held back from the budget.

Result
------

``bin/lysq size designs/lna_uwb/spec.tcl`` gives these sizes of the default design. doc/design.rst gives the rest of the block and the gain budget. The command then holds its prediction to the s11 and s21 rows at every corner, to the gain target within 0.5 dB and to the core current's budget at codes 0, 12 and 15 at every corner, prints a line for each miss and exits with status 3 where there is one (README, Using Lysq). The default design meets all sixteen checks.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - I1 at code 12
     - 5.753 mA, 5.750 mA by the mirror's ratios
   * - M1
     - 391 um, 92 fingers of 4.25 um in instances of 20, 52 and 20, 14.71 A/m
   * - N
     - 46
   * - R_f
     - rppd 1 x 5.85 um, 1573 ohm at typ and 27 C
   * - C1
     - cap_cmim 63.19 x 63.19 um, 6.000 pF
   * - L_g total
     - 2.482 nH, the rf_in wire's 0.975 nH included
   * - L_s total
     - 0.467 nH, the src downbonds' 0.159 nH included
   * - R_load
     - rppd 10 x 2.03 um, 59.7 ohm
   * - L_load
     - inductor2 of w 5.5 um, s 2.1 um, d 100.22 um and 4 turns, 3.000 nH and Q 7.54 at f0
   * - Q_NB, Q_WB at f0
     - 0.862, 0.772
   * - predicted Q at tt
     - 0.507 at 3.890 GHz
   * - predicted worst S11 at tt
     - -13.01 dB at 3.1 GHz
   * - predicted least S21 at ss_hot
     - 12.02 dB at 3.1 GHz
   * - predicted core current at ff_cold and code 15
     - 6.993 mA, sigma 0.329 mA, 7.978 mA with three sigma

Known limits
------------

The M2 tables are at one bias, V_DS of 0.45 V with the source 0.3 V above the bulk, while the cascode's V_DS follows the load, and the follower tables at one source voltage, while M3's source moves with the corner by about 0.13 V. The first pass of step 3 uses the plan's sigma of 4.8 %, and the headroom rule of step 7 still does. The prediction of the core current leaves out the switches, the Vb2 branch and the buffer's own devices, takes the mobility factor one to one with the current, reads the drifts from tables at one V_DS and ignores the narrow-width effect of the 0.3 um units. The model holds I1 and the buffer's current at their design values at every corner, while the bias moves I1 by -1.5 % to +3.5 % from the sizing's value at ss_hot and ff_cold (doc/design.rst, Operating point). The mirror's output is a whole number of fingers, so I1 by the ratios may lie up to half a finger's share, about 2.5 % for the default design, from the sizing's value. The input search maximises the gain to the out node at tt, not S21 at every corner, and it does not read the gain target: R_f follows from the match and the load. The refinement moves R_load only, so a target between two inductors of the grid is met to within their step. The model returns the decoupling, M4 and the sink's bypass to an ideal ground, while the schematic returns them to the die's vss, which doc/design.rst names as the reverse path behind the stability dip. The peaking limit is checked on the model. On an earlier sizing of the change that brought the load's sizing, with 3.45 nH, the model's S21 peak above the band at ff_cold lay 0.3 dB under that of ``bin/lysq verify``, and the sp bench's, with the temporary bias of that time, lay 0.5 dB (Vb2 bypassed by 4 pF) to 1.3 dB (20 pF) above verify's.

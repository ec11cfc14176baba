op bench
========

benches/op.sp and its post script benches/op.tcl measure the operating point of lna_uwb in its package. Sign-off runs them at every corner and on every mismatch sample that a row asks for, for the rows core_current, buffer_current, m1_saturation and m2_saturation and the project's rows core_current_mismatch and buffer_current_mismatch, which take 20 samples at every corner.

Circuit
-------

The deck instantiates the package model and lna_uwb. vdd and vdd_buf are fed from {vdd} through their bond wires, and iref is a 50 uA source into the block through vsense_iref, a 0 V source that reads it. trim0 to trim3 come from the trim register of models/trim_register.lib, whose data, clock and load are tied to ground and whose power-on code is the deck's parameter ``code``, with a default of 12. Each pin is at vdd for a one and at ground for a zero, trim0 being the least significant bit (doc/trim_bench.rst). The block's src pin reaches the package's src pads through vsense_src, a 0 V source whose current is M1's, since nothing else in the block returns through those pads. The board side of L_g sees a 50 ohm source resistor to ground with no drive, and the board side of the rf_out bond wire is terminated in 50 ohm to ground. The analysis is a single operating point.

The deck prints core_current_ma and buffer_current_ma. It also writes op_nodes.txt into its run folder, one line ``name = value`` for each value below, written with numdgt 9, because ngspice's ``$&`` gives only six digits.

.. list-table::
   :header-rows: 1

   * - name
     - value
   * - gate_v
     - voltage of M1's gate
   * - src_v
     - voltage of M1's source
   * - mid_v
     - voltage of M1's drain, which is M2's source
   * - out_v
     - voltage of M2's drain
   * - vb2_v
     - voltage of M2's gate
   * - m1_current_a
     - M1's current in A, the current through vsense_src

Sign-off then runs ``tclsh benches/op.tcl`` in the project root with SIGNOFF_DIR naming the run folder and SIGNOFF_CORNER naming the corner. The script reads op_nodes.txt and prints the two saturation margins.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - core_current_ma
     - current into vdd plus the current through vsense_iref, in mA
     - core_current, core_current_mismatch
   * - buffer_current_ma
     - current into vdd_buf, in mA
     - buffer_current, buffer_current_mismatch
   * - m1_saturation_mv
     - V_DS of M1 less its saturation voltage from the gm/ID table, in mV
     - m1_saturation
   * - m2_saturation_mv
     - V_DS of M2 less its saturation voltage from the gm/ID table, in mV
     - m2_saturation

Method
------

The post script runs lysq::op::report of lib/lysq/op.tcl. V_DS of M1 is mid_v less src_v, and V_DS of M2 is out_v less mid_v. Each device's current density is m1_current_a over its width, with the width and length of m1 and m2 in lna_core taken from designs/lna_uwb/sizes.json. M2 carries M1's current, since nothing else joins the mid node.

The saturation voltage is 2/(gm/ID), read from the gm/ID table of the corner at the device's length and density. For a square-law device gm/ID is 2/(V_GS - V_T), so this is V_GS - V_T in strong inversion, and it tends to twice the thermal voltage times the slope factor in weak inversion. M1 reads data/CORNER.csv, the input bias at V_DS of 0.3 V with the source on the bulk. M2 reads data/CORNER_cascode.csv, the cascode bias at V_DS of 0.45 V with the source 0.3 V above the bulk. lysq::table::at interpolates between the two rows around the density, linearly in its logarithm. Each margin is V_DS less the saturation voltage, in mV, printed with three decimals.

The margins come from node voltages because the same script must judge the extracted netlist. Extraction splits M1 into its fingers, each a device of its own, and the extracted netlist carries no device parameters that the deck could probe under one name. The deck names the nets as the schematic has them, and signoff maps those names to the flat names under which the layout labels them, so the post script serves both netlists.

Comparison with the kit's saturation voltage
--------------------------------------------

The test op-schematic-vdss runs the bench on the schematic at tt and prints the kit's vdss and vds of M1 and M2 beside the nodes. It then runs the post script on the run folder and requires each margin to lie within 20 mV of vds less vdss. The test reports only whether each margin lies within that. The numbers below therefore come from ``studies/bias/op_mismatch/run.sh``, which runs the same deck and post script and also prints V_DS less the kit's vdss. They are from its run on the committed schematic of the bias mend, on the nominal sample at tt and code 12, where M1 and M2 carried 5.8541 mA. The kit's vdss is that of the middle instance of each device, XM1_2 and XM2_2.

.. list-table::
   :header-rows: 1

   * - device
     - V_DS
     - V_DSsat from the table
     - kit's vdss
     - margin from the table
     - margin from vdss
   * - M1
     - 301.35 mV
     - 172.60 mV
     - 178.07 mV
     - 128.75 mV
     - 123.29 mV
   * - M2
     - 509.61 mV
     - 206.50 mV
     - 194.33 mV
     - 303.11 mV
     - 315.28 mV

The table thus reads M1's margin 5.5 mV above the kit's and M2's 12.2 mV below it. The same run's nominal samples at ss_hot and ff_cold read M1's margin 3.1 and 3.9 mV above the kit's and M2's 14.1 and 13.6 mV below it. Over its mismatch samples at tt and ss_hot the table reads M1's margin from 1.0 mV below to 7.6 mV above the kit's and M2's 10.1 to 18.2 mV below it. A margin of M1 under 7.6 mV therefore does not show saturation by the kit's measure, while M2's figure errs on the safe side.

Failures
--------

The post script prints a line that names the fault and exits 1 in each of the cases below, and prints no figure.

- SIGNOFF_DIR or SIGNOFF_CORNER is not set.
- op_nodes.txt is missing or empty.
- A line is not ``name = number``, a value is not a number (such as nan or a value with a unit), a name is not one of the six, a name is given twice or a name is missing.
- m1_current_a is zero or negative.
- The corner has no gm/ID table in data, or is not a plain word.
- sizes.json is missing, is not JSON, does not give widths and lengths in um, or lacks m1 or m2 in lna_core or their width or length.
- A device's density lies outside its table at the device's length, or the table has no rows at that length.

No value is clamped and no line is skipped.

Tests
-----

tests/op.test holds the arithmetic to hand values from the rows of the tables, read in the test itself, and runs the bench once on the schematic. Its 31 cases take about two seconds. The tolerance is 0.01 mV on a margin from a written node file and 20 mV against the kit's vdss.

.. list-table::
   :header-rows: 1

   * - case
     - what it shows
   * - op-one-length
     - M1 and M2 share the length at which the test reads both tables
   * - op-m1-just-saturated, op-m1-just-triode
     - M1 at the row of tt.csv at V_GS = 0.55 V, 0.1 mV over and under 2/(gm/ID), reads +0.1 and -0.1 mV
   * - op-m2-just-saturated, op-m2-just-triode
     - M2 at the row of tt_cascode.csv at V_GS = 0.6 V, 0.1 mV over and under, reads +0.1 and -0.1 mV
   * - op-m1-lower, op-m2-lower
     - margins of 40 and 160 mV in both orders each land on their own device
   * - op-corners
     - the same nodes read a smaller margin at ss_hot and a larger one at ff_cold than at tt
   * - op-density-low, op-density-high
     - M1 1e-6 over the lowest density of tt.csv and M2 1e-6 under the highest of tt_cascode.csv pass, and 1e-6 past either end fails
   * - op-case-tt
     - the node file of the schematic at tt reads both figures
   * - op-missing-file, op-empty-file, op-missing-name, op-garbled-line, op-unit, op-nan, op-repeated-name, op-unknown-name
     - each fault of op_nodes.txt fails with its message
   * - op-zero-current, op-negative-current
     - a current of zero or below fails
   * - op-unknown-corner, op-corner-path
     - the corner nocorner and the corner ../data/tt fail
   * - op-sizes-missing, op-sizes-garbled, op-sizes-text-width, op-sizes-no-m2
     - a missing or cut sizes file, a width written as text and a missing m2 fail
   * - op-post-script, op-post-script-garbled, op-post-script-no-corner
     - benches/op.tcl prints both figures and exits 0, and exits 1 on a garbled node file and without SIGNOFF_CORNER
   * - op-schematic-vdss
     - on the schematic at tt each margin lies within 20 mV of the kit's

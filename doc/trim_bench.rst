trim bench
==========

benches/trim.sp and its post script benches/trim.tcl measure how the trim code of lna_uwb sets its core current, with every code loaded through the trim register. Sign-off runs them at every corner for the rows trim_range and trim_max_current, on 20 mismatch samples at tt for the row trim_steps, and on 20 mismatch samples at every corner for the project's rows trim_max_current_mismatch, trim_steps_mismatch and trim_range_mismatch.

Trim register
-------------

models/trim_register.lib holds the subcircuit trim_register, a model of the register that holds the trim code on the chip. It is written by hand in XSPICE digital devices and is part of the benches, not of the layout. signoff/lna_uwb.toml includes it in every bench through its [spice] include.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - data
     - input
     - serial data, most significant bit first
   * - clock
     - input
     - shift clock, data is taken on its rising edge
   * - load
     - input
     - load strobe, the shifted word reaches the outputs on its rising edge
   * - trim0 .. trim3
     - output
     - the held code, trim0 the least significant bit, at 0 V or at supply

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - function
   * - code
     - 12
     - the power-on state of every stage
   * - supply
     - 1.2
     - the high level of the outputs, and the inputs' thresholds at 0.3 and 0.7 of it

An adc_bridge takes the three inputs into the digital domain. Four d_dff stages form the shift register, shift0 taking data and each further stage the one before it, so after four clocks shift3 holds the first bit. Four holding d_dff stages take shift0 to shift3 on the load strobe, and a dac_bridge drives trim0 to trim3 from them. Each stage powers on at its bit of code, so an operating point, and with it the sp and noise analyses, sees that code without a clock. The sp, noise, im3 and op benches tie data, clock and load to ground and take the default code 12 from the power-on state, and the op bench passes its parameter ``code`` to it.

ngspice lowers trtol to 1 in any circuit that holds XSPICE devices. The im3 bench depends on trtol of 1000 for its even time grid, so it sets xtrtol=1000 as well, and its figures are unchanged by the register. The trim bench keeps the lowered trtol.

tests/register.test drives the register alone. It shifts every code from 0 to 15 in, pulses the load and compares the four outputs with the code's bits at the end of each slot. A second case pulses the clock without the load and must leave the outputs unchanged, and a third sets the power-on code 9 and reads it at an operating point. Three deliberate test bugs under tests/faults/, each applied to a copy of the register by the test itself, must fail the first two cases: the outputs in reverse order, the shift stages on the falling clock edge, and the holding stages on the clock instead of the load strobe.

Circuit
-------

The deck instantiates the package model and lna_uwb as the op bench does. vdd and vdd_buf are fed from {vdd} through their bond wires, iref is a 50 uA source into the block through vsense_iref, and the block's src pin reaches the package's src pads through vsense_src. The board side of L_g sees a 50 ohm source resistor to ground, and the board side of the rf_out bond wire is terminated in 50 ohm to ground. The register drives trim0 to trim3 with supply at {vdd}, and three PWL sources drive its inputs.

The transient runs for 51 us in slots of 3 us, with steps of at most 10 ns. The register powers on at code 12 and keeps it through the first slot. Slot N, for N from 1 to 16, loads code N - 1 and shifts the next code in, so the codes reach the pins in the order 0 to 15.

.. list-table::
   :header-rows: 1

   * - time in the slot
     - event
   * - 5 ns to 16 ns
     - load strobe, from the second slot on
   * - 100 ns to 180 ns
     - the next code's four bits on data, 20 ns each, most significant first
   * - 15 ns into each bit
     - clock rises, and falls 10 ns later, 5 ns into the next bit

A falling clock edge would thus take the next bit, which the register test relies on. The first slot shifts code 0 in without a load.

The slot is 3 us because M1's gate settles through R_B, which charges C1 and C_f, the latter multiplied by the gain of about 3.8 from gate to out. At ss_cold the time constant is near 0.27 us on every node of the bias and the core, with the gate furthest from its final value. With 2 us slots the settling check failed on code 0 at ss_cold and ff_cold_wcs, after the largest step, from code 12 to code 0.

After the transient the deck writes trim_current.txt into its run folder with one line for each time step, holding the time, the code at the pins and the core current in mA. The core current is the current into vdd plus the current through vsense_iref, as in the op bench. The code is the four pins read as bits. A time step gets code -1 when any pin lies within neither tenth of the supply at a rail, or when the load strobe is above a tenth of the supply. The pins are thus judged between loads only.

Figures
-------

Sign-off runs ``tclsh benches/trim.tcl`` in the project root with SIGNOFF_DIR naming the run folder. The script runs lysq::trim::report of lib/lysq/trim.tcl and prints three figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - rows
   * - min_step_pct
     - the least rise of core current from one code to the next, as a share of the current at code 12, in %
     - trim_steps, trim_steps_mismatch
   * - range_pct
     - current at code 15 less the current at code 0, as a share of the current at code 12, in %
     - trim_range, trim_range_mismatch
   * - max_current_ma
     - the largest current of any code, in mA
     - trim_max_current, trim_max_current_mismatch

max_current_ma is the current at code 15 on a monotonic mirror. Where a fault makes a lower code carry more, the figure takes that code instead.

The rows trim_steps, trim_range and trim_max_current of the specification judge the nominal sample at the three corners, and trim_steps also 20 mismatch samples at tt. The project's rows trim_max_current_mismatch, trim_steps_mismatch and trim_range_mismatch judge 20 mismatch samples at tt, ss_hot and ff_cold, from the same runs.

Method
------

The script splits the time steps into runs of one code, each ended by a change of code or by a step of code -1. The runs must read 12, 0, 1 and so on to 15, the power-on code followed by every loaded code in order. Each run must hold at least 20 time steps, and over its last 20 the current must change by at most 1e-4 of its last value. The last value of each run is that code's current. A run that is too short or has not settled fails the bench, and so does a sequence of codes other than the wanted one.

A missing, empty or garbled trim_current.txt fails too. This covers a line of other than three fields, a field that is not a number, a code that is not a whole number from -1 to 15, a time that does not follow the one before, and a current that is not above zero.

tests/trim.test holds the arithmetic to hand values on waveforms written from the current lists of tests/cases/trim_waveforms.tcl. The cases include figures just either side of 1 %, 40 % and 8 mA, the least step at either end of the codes, the largest current at code 7 and at code 15, a falling step, settling just either side of its bound and its count, and the garbled inputs above. The same file runs the bench on the schematic at tt and holds its currents at codes 0, 12 and 15 within 1 % of the op bench's core_current_ma at those codes.

Core current over mismatch
--------------------------

The fifth review found the core current at code 15 over the budget at ff_cold, where the current is highest: 200 samples of the trim bench gave a mean of 7.003 mA and a sigma of 0.339 mA, a mean plus three sigma of 8.02 mA, while trim_max_current_mismatch ran at tt only (finding F4 of the shared design review). The row now runs at the three corners, and the bias was mended. ``studies/bias/trim_mismatch/run.sh`` (studies/bias/README.md) runs the op bench at ff_cold and code 15, sample N with seed N.

The options below were run by that study, part options, on the schematic of commit e6033fa as it stood before the mend, 200 samples each. The kit draws each instance's mismatch in the netlist's order, so an option that adds instances draws other values for every device after them, and the options compare by their spread only. With 200 samples the sigma carries a sampling error near 5 %, about 0.017 mA.

.. list-table::
   :header-rows: 1

   * - option
     - core mean
     - core sigma
     - core highest
     - core mean + 3 sigma
   * - as built, M1 one instance of 94 fingers, MB one of 2
     - 7.028 mA
     - 0.347 mA
     - 7.932 mA
     - 8.070 mA
   * - MB and its cascode one instance a finger
     - 7.049 mA
     - 0.344 mA
     - 8.034 mA
     - 8.080 mA
   * - M1 in the three runs that the layout draws, 20, 54 and 20 fingers
     - 7.041 mA
     - 0.323 mA
     - 7.972 mA
     - 8.011 mA
   * - both splits
     - 7.044 mA
     - 0.300 mA
     - 7.896 mA
     - 7.945 mA
   * - MB of four one-finger instances, N = 23.5, the PMOS output doubled
     - 7.189 mA
     - 0.261 mA
     - 8.075 mA
     - 7.972 mA
   * - reference diode of 35 units instead of 34
     - 6.847 mA
     - 0.343 mA
     - 7.730 mA
     - 7.875 mA

The kit draws the length and the width of sg13_lv_nmos once an instance, with sigmas of 2 nm and 4 nm, while the threshold's sigma falls with the root of the area. At M1's density a length draw moves the current by about 2.7 %, so a device of many fingers keeps that floor however large it is, and separate instances average it. The split of M1 takes 7 % off the sigma and both splits 14 %, at no current, and the schematic then holds the devices that the layout already drew, M1's runs and MB's single-finger islands. MB split alone changed nothing measurable, because MB's threshold draw over its area of 1.1 um2 is its largest term. A larger replica halved MB's terms but carried twice MB's current, 0.16 mA more at the mean, and in the sizing its bias branches drew 0.512 mA at code 15 against the 0.4 mA that the budget leaves them. A reference diode of 35 units lowers every code by 3 % and lowers the trim range with it, from 15/34 to 15/35 of the default current, 1.3 points, where the least range over the 20 mismatch samples of each corner is 40.5 % against the row's 40 %. Moving the default code to 13 with 21 units always on would keep the default current and the range and lower code 15 by 2.7 %, but it shrinks the trim above the default from 8.8 to 5.9 % and moves the register's power-on code and every bench's code. It was not run.

The mend takes both splits, and Lysq's prediction of the core current sets I1 (doc/sizing.rst, Core current over mismatch). With both splits at N = 47 the prediction at ff_cold and code 15 is 8.144 mA at the mean plus three sigma, over the budget, and the sizing's second pass moved N to 46 and I1 by the ratios from 5.875 to 5.750 mA, where it predicts 7.978 mA. The gain held, since the lower current let R_load rise from 57.5 to 59.7 ohm.

The design of the mend at ff_cold and code 15, part design of the study, seeds 1 to 200, beside Lysq's prediction:

.. list-table::
   :header-rows: 1

   * - current
     - mean
     - sigma
     - highest
     - mean + 3 sigma
   * - core, 200 samples
     - 6.913 mA
     - 0.301 mA
     - 7.840 mA, sample 116
     - 7.816 mA
   * - core, Lysq's prediction
     - 6.993 mA
     - 0.329 mA
     - 
     - 7.978 mA
   * - buffer, 200 samples
     - 3.663 mA
     - 0.159 mA
     - 4.035 mA, sample 30
     - 4.139 mA

The prediction reads the mean 1.2 % and the sigma 9 % above the run. The buffer's sink is fed from the trimmed PMOS diode, so the buffer's current at code 15 lies 9 % above its default and passes 4 mA on three samples of 200. The buffer's row judges the default code, where the highest of 20 samples at ff_cold is 3.649 mA in ``signoff run``, and the mend did not change the buffer.

Where the sigma comes from, part contributors of the study, 40 samples each with the kit's mismatch left on one group of devices and mm_ok=0 on every other MOS instance:

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - sigma, 40 samples
     - sigma, Lysq
   * - replica
     - MB and its cascode
     - 0.250 mA
     - 0.302 mA
   * - input
     - M1 and M2
     - 0.098 mA
     - 0.116 mA
   * - nmos_mirror
     - every NMOS of lna_bias
     - 0.039 mA
     - 0.043 mA
   * - pmos_mirror
     - every PMOS of lna_bias
     - 0.034 mA
     - 0.037 mA

Lysq reads each group 10 to 20 % high. A sigma from 40 samples carries a sampling error near 11 %. The review's runs of the design before the mend, which gave 0.261 mA for MB and its cascode and 0.156 mA for M1 and M2, read 0.250 and 0.098 mA on the mended design.

The signoff run of the mend holds the rows over mismatch at the three corners on the schematic. trim_max_current_mismatch reads at most 7.336 mA, at ff_cold sample 4, trim_steps_mismatch at least 2.308 %, at ff_cold sample 19, and trim_range_mismatch at least 40.52 %, at ss_hot sample 6, 0.52 points inside its row. Over 200 samples at tt, studies/bias/trim_bench on the mended design reads the range under 40 % on two samples, 39.86 % at the least, where the design before the mend read 40.10 % at the least. The locked row trim_range judges the nominal sample and the project's row 20 samples, so neither fails on that tail (doc/design.rst, Known weaknesses).


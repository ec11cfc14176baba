im3 bench
=========

benches/im3.sp and its post script benches/im3.tcl measure the input third-order intercept of lna_uwb in its package. Sign-off runs them at every corner for the row iip3.

Circuit
-------

The deck instantiates the package model and lna_uwb, fed and biased as in the sp bench, with trim0 to trim3 held at code 12 by the trim register's power-on state. Two sine sources in series drive the board side of L_g through a 50 ohm source resistor, and the board side of the rf_out bond wire is terminated in 50 ohm to ground. The level of a run is the available power of each tone, so each source has the amplitude sqrt(8 x 50 ohm x P), which is 20 mV at -30 dBm.

The .control section runs three tone pairs 100 MHz apart, at 3.1 and 3.2 GHz, 4.0 and 4.1 GHz, and 4.9 and 5.0 GHz, each at five levels from -30 to -70 dBm, 10 dB apart. Each of the 15 runs sets its tones and level with alterparam and resets the circuit, so that its operating point is solved afresh, since a run started from the last run's end left a slow tail that spoiled the products at -40 dBm. It then simulates 30 ns, three periods of the spacing, with ``tran 9.765625p 30n 0 9.765625p``. linearize puts v(drive) and v(load) on the even grid of 9.765625 ps, 3073 points from 0 to 30 ns, and wrdata writes them into a record im3_P_L.txt, where P numbers the pair and L the level. The record starts at 0, because linearize spoils its first point when it starts later.

The deck prints no figure. It writes a manifest, im3_runs.txt, whose first line gives ``spacing_hz`` and the spacing in Hz, and whose every other line reads ``run FILE LOW HIGH LEVEL`` with a record, its tones in Hz and its level in dBm. Sign-off then runs the post script, named as the bench's post in signoff/lna_uwb.toml, which reads the manifest and the records from the folder that SIGNOFF_DIR names.

The deck sets the solver options ``reltol=1e-5 vntol=1e-9 abstol=1e-12 trtol=1000 xtrtol=1000``. reltol solves each time point to 1e-5 of its value, because the default of 1e-3 leaves errors the size of the products. trtol is high so that the step stays at 9.765625 ps, because a step cut by the truncation error breaks the even grid and its interpolation leaks into the products. The first steps are shorter, so every point lies the same fraction of a step off the grid, and linearize then acts as one filter on tones and products alike. vntol is 1 nV, because the products at the load are 6.8 to 7.8 uV at -40 dBm on the schematic at tt, in the run that gives the Results below, and ngspice's default of 1 uV would be 13 to 15 % of them. abstol is ngspice's default. ngspice lowers trtol to 1 in a circuit that holds XSPICE devices, as the trim register does, unless xtrtol is given, so xtrtol repeats trtol's 1000.

Figures
-------

The pairs are numbered in the manifest's order, so pair 1 is 3.1 and 3.2 GHz, pair 2 is 4.0 and 4.1 GHz, and pair 3 is 4.9 and 5.0 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - iip3_dbm
     - the least IIP3 over both sides of every pair, printed only when every pair has a clean pair of levels
     - iip3
   * - iip3_at_ghz
     - the lower tone of the pair that gives iip3_dbm, the first in the manifest's order where two pairs lie within 1e-6 dB of each other, printed with iip3_dbm
     - none
   * - iip3_pairN_low_dbm
     - IIP3 of pair N from its lower tone f_1 and the product 2 f_1 - f_2
     - none
   * - iip3_pairN_high_dbm
     - IIP3 of pair N from its upper tone f_2 and the product 2 f_2 - f_1
     - none
   * - iip3_pairN_level_dbm
     - the level per tone at which pair N was read
     - none
   * - iip3_pairN_steps
     - the number of 10 dB steps down that pair N took before a clean pair of levels, from 0 to 3
     - none

Method
------

The post script runs the measurement in lib/lysq/im3.tcl. It takes the last 2049 points of each record, two periods of the spacing and one point more. Their step must be even within 1e-4 of a step, and 1024 steps must make one period of the spacing within 1e-6. The window is rectangular and holds exactly the last period, 1024 points from 20 ns, and the period before it is kept for the settle check. The script computes the DFT of the window at the two tones and at the two products 2 f_1 - f_2 and 2 f_2 - f_1 and at no other frequency. It checks that each tone lies on the grid of the spacing and that the tones are one spacing apart, so all four frequencies fall on whole bins of the window and none leaks into another. ngspice's fft is not used, because it pads its record to a power of two, so that a window of whole periods leaks unless it holds exactly 2^k points (the shared design review, Review of the landed schematic).

IIP3 is P_in + (P_1 - P_3)/2 on each side, where P_in is the level per tone, P_1 the power of the tone into the termination and P_3 that of the product on the same side. P_in is the manifest's level and not a reading of the drive, because linearize moves every point by the same fraction of a step, which passes a tone up to 0.08 dB low at 5 GHz. Tones and products at the load pass the same filter, so their difference keeps. The drive still checks the level, and the available power of each tone in v(drive) must lie within 0.2 dB of the manifest's.

Each of the four amplitudes at the load must also have settled. It may differ from its value in the period before by 1 % of itself, or by 1e-5 of the larger tone where that is more. A run that fails this stops the script with a message that names the frequency.

The slope gate judges two adjacent levels of a pair. The slope of each tone and each product at the load is its rise in dB over the rise of the input, and the two levels are clean when both tones rise at 1 and both products at 3, each within 10 %. The gate tries -30 and -40 dBm first and reads IIP3 at the lower level of a clean pair, so a block that is clean there is read at -40 dBm. Where the levels are not clean, as near M1's g3 null (finding R13 of the shared design review), both levels step down by 10 dB, at most three times, so the last try reads at -70 dBm. The first clean pair of levels gives the figure, and the worse side of the worst tone pair gives iip3_dbm.

Where a tone pair has no clean pair of levels, the script prints a line that names the pair and the slopes of every try, prints the other pairs' figures but not iip3_dbm and iip3_at_ghz, and exits 1. A missing or garbled manifest or record, a record shorter than two periods, a pair with a single level or with levels not 10 dB apart, and each failed check above also stop the script with exit 1, after a line that names the fault.

Results
-------

The schematic of lna_uwb, as the bias mend commits it, reads as follows in the im3 runs of ``signoff run signoff/lna_uwb.toml``. Every pair at every corner was clean at -30 and -40 dBm and was read at -40 dBm with no step down.

.. list-table::
   :header-rows: 1

   * - corner
     - iip3_dbm
     - worst side
   * - tt, 1.2 V, 27 C
     - -7.42 dBm
     - 3.1 GHz and its lower product
   * - ss_hot, 1.14 V, 85 C
     - -7.99 dBm
     - 3.1 GHz and its lower product
   * - ff_cold, 1.26 V, -40 C
     - -6.86 dBm
     - 5.0 GHz and its upper product, printed as 4.9 GHz

Tests
-----

tests/im3.test holds the measurement to hand values in two ways. Most cases write records of their own, at the bench's step and length, with a drive at a set level and tones and products at the load at set powers, and run the measurement of lib/lysq/im3.tcl on them. The cases named im3-polynomial and its variants run the deck itself from its two tones down, with a polynomial stand-in y = A_1 x + A_3 x^3 + A_5 x^5 between a matched 50 ohm input and 50 ohm in series with the termination in place of the package and the block, each against a value computed by hand in the test's comments. The 54 cases take about 15 s, with 6 ngspice runs of the deck at 15 transients each. The tolerances are 1e-12 on an amplitude, 0.001 dB on IIP3 from written records, and 0.01 dB on IIP3 from the deck.

.. list-table::
   :header-rows: 1

   * - case
     - what it shows
   * - im3-amplitude-bins
     - 0.25 cos at 3.1 GHz and 0.5 sin at 4 GHz over 1024 points of one period read 0.25 and 0.5, and 0 on the bin at 3 GHz
   * - im3-ideal
     - an ideal third-order stage with IIP3 of -8 dBm at every pair reads -8 dBm at -40 dBm with no step down
   * - im3-lower-side-worse, im3-upper-side-worse
     - a product 1 dB higher on one side gives that side's -9 dBm, with -8 dBm printed for the other side
   * - im3-first-pair-worse, im3-last-pair-worse
     - of pairs at -9, -8 and -7 dBm in both orders the worst is taken, with 3.1 and 4.9 GHz printed
   * - im3-tie-first, im3-tie-reversed
     - of pairs written at -9, -8 and -9 dBm, the first at -9 dBm is named in both orders
   * - im3-tie-tolerance
     - a later pair 0.5e-6 dB lower ties with the first, which is named, and one 2e-6 dB lower is named as the worst
   * - im3-row-inside, im3-row-outside
     - IIP3 of -11.99 and -12.01 dBm, each on its side of the row's -12 dBm
   * - im3-slope-inside, im3-slope-outside
     - products rising at 3.29 and 2.71 dB a dB pass at the first pair, and at 3.31 and 2.69 at every level give no figure
   * - im3-tone-slope
     - tones rising at 1.09 dB a dB pass, and at 1.11 give no figure
   * - im3-steps-down
     - products rising at 5 dB a dB above -50 dBm step down twice and read -8 dBm at -60 dBm
   * - im3-steps-at-most-three
     - a fifth-order region down to -60 dBm is read at -70 dBm after three steps, and one down to -70 dBm gives no figure even with a sixth level at -80 dBm
   * - im3-no-figure
     - with no clean pair, iip3_dbm is not printed and the pair at 4.9 and 5 GHz is named
   * - im3-window-short, im3-record-short
     - a window of 9.6 ns and a record of 2000 points fail
   * - im3-window-tolerance
     - a step 0.99e-6 too long passes, and 1.01e-6 too long fails on its window
   * - im3-uneven-step
     - one point moved by 0.99e-4 of a step passes, and by 1.01e-4 fails as an uneven step at that point
   * - im3-settled
     - a product 0.5 % lower in the period before passes, and 2 % lower fails as not settled
   * - im3-settle-floor
     - a product 80 dB under the tones, whose floor is 10 % of it, passes 9.99 % lower in the period before and fails 10.01 % lower
   * - im3-drive-level
     - a drive 0.19 dB off its level passes, and 0.21 dB off fails
   * - im3-missing-manifest, im3-missing-record, im3-garbled-manifest, im3-garbled-record
     - a missing manifest or record, a short run line and a sample of nan fail with their messages
   * - im3-manifest-no-spacing, im3-manifest-no-run, im3-manifest-spacing-form, im3-manifest-unknown-line, im3-manifest-zero-tone
     - a manifest without its spacing line, with no run, with two values on the spacing line, with a line of another kind and with a tone of zero fails
   * - im3-record-fields, im3-record-times-differ, im3-record-backward
     - a record line of three fields, two time columns that differ and a record that runs back in time fail
   * - im3-one-level, im3-levels-apart, im3-tone-off-grid
     - a pair with one level, levels 5 dB apart and a tone at 3.15 GHz fail
   * - im3-levels-apart-tolerance
     - levels 10.0000009 dB apart pass, and 10.0000011 dB apart fail
   * - im3-tone-grid-tolerance
     - tones 99 Hz over the grid pass, and 101 Hz over fail
   * - im3-tones-apart, im3-tones-apart-tolerance
     - tones at 3.1 and 3.3 GHz fail, and tones 98 Hz more than 100 MHz apart pass and 102 Hz more fail
   * - im3-level-twice
     - a pair given -40 dBm twice, or as -40 and -40.0 dBm, fails
   * - im3-polynomial
     - A_1 = 4 and A_3 = -336 read -8.0016 dBm at every pair with no step down, that is A_1/(75 abs(A_3)) W less half the tones' compression at -40 dBm
   * - im3-polynomial-inside, im3-polynomial-outside
     - A_3 = -835.6 and -855.06 read -11.9705 and -12.0711 dBm, each on its side of the row's -12 dBm
   * - im3-polynomial-null
     - a fifth-order term with A_5/A_3 = 7200 over the cubic steps down once and reads -8.1226 dBm at -50 dBm (a listed miss, see Known limits)
   * - im3-polynomial-fifth
     - A_3 = 0, whose products rise at 5 dB a dB, steps down three times at each pair and gives no figure
   * - im3-polynomial-window
     - the deck at a step of 9.375 ps over 28.8 ns fails on its window
   * - im3-bench-pairs, im3-bench-short-form
     - the manifest holds 15 runs at 3.1, 4.0 and 4.9 GHz and -30 to -70 dBm, and the deck simulates 30 ns a run
   * - im3-post-script, im3-post-script-fails
     - benches/im3.tcl prints iip3_dbm once and exits 0 on the cubic stand-in, and exits 1 naming the missing clean pair on the fifth-order one

Known limits
------------

The case im3-polynomial-null is a listed miss in tests/misses. reltol of 1e-5 leaves the products at -50 dBm, about 84 dB under the tones, some 0.4 % off, so the stand-in reads -8.1416 dBm against -8.1226 dBm by hand. At reltol 1e-7 it read -8.1237 dBm, but the block then stopped with time steps too small.

At tt the bench has a numerical error of about 0.03 dB. Copies of the deck with the step halved and quartered, read by the same script over the same 10 ns window at 2048 and 4096 points and run as the im3 bench at tt on the schematic before the bias change, gave -7.555 and -7.559 dBm against the bench's -7.531 dBm. The copies are not kept in the repository.

The settle floor of 1e-5 of the tone lies 100 dB under it. In the run that gives the Results above, the louder product of each pair lies 104 to 107 dB under the louder tone at -60 dBm and 121 to 126 dB under it at -70 dBm, so readings at those levels lie under what the settle check can judge. At -50 dBm it lies 84 to 87 dB under the tone, and the floor lets it change by 15 to 23 %.

The deck runs all five levels at every pair whether the gate needs them or not, 15 runs a corner. The schematic needs only the 6 runs at -30 and -40 dBm, and the im3 runs of the bias change took 28 s for the three corners on two cores.

The full form of the bench for the datasheet is not built.

noise bench
===========

benches/noise.sp measures the noise figure of lna_uwb in its package. Sign-off runs it at every corner for the row nf.

Circuit
-------

The deck instantiates the package model and lna_uwb, fed and biased as in the sp bench, with trim0 to trim3 held at code 12 by the trim register's power-on state. A source of 1 V AC drives the board side of L_g through a 50 ohm source resistor, and the board side of the rf_out bond wire is terminated in 50 ohm to ground. Both resistors carry noisy=0. An AC analysis and a noise analysis sweep the same 39 points from 3.1 to 5 GHz, 50 MHz apart, with the output noise taken at the termination and referred to the input through the source.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - nf_max_db
     - largest 10 log10(1 + S_in/(4 k 290 K 50 ohm)) over the sweep, where S_in is the square of ngspice's input noise density
     - nf
   * - nf_max_at_ghz
     - the frequency of that largest NF, the highest of any tied points
     - none

Method
------

The noise figure is F = 1 + S_in/(4 k T_0 R_s), with T_0 = 290 K and R_s = 50 ohm, where S_in is the noise power density of the package and block alone, referred to the source. ngspice's input noise density holds the noise of every noisy element in the circuit, and it is printed in V/sqrt(Hz), so the deck squares it before the division.

The source resistor and the termination are noiseless, so that S_in holds nothing but the package and the block, which are simulated at the corner's temperature. The 290 K source term is added in the arithmetic instead of being simulated, because a noisy source resistor would sit at the corner's temperature, and ngspice's temp instance parameter on a resistor does not give 290 K at a set value. A source resistor with temp=16.85 was simulated at 317 K, and NF read 0.15 to 0.2 dB high (finding R11 of the shared design review). A noisy termination at T_L would add (T_L/290)/abs(S21)^2 to F, which is 0.26 dB at 85 C for S21 of 10 dB and NF of 3 dB (finding R12). The termination sets the block's gain but not its noise figure, since F of a linear two-port does not depend on a noiseless load.

ngspice refers the output noise to the input by dividing by the gain squared, which it floors at 1e-20. A deck with no path from the source to the output would then read 0 dB if nothing in it is noisy, or a clamped figure near 190 dB otherwise. The deck therefore measures the gain from the source to the output with the AC analysis, and where its least value over the sweep is under 1e-6 it prints the line "Error: no gain from vsource to load" in place of its figures, which voids the run.

Results
-------

The schematic of lna_uwb, as the bias mend commits it, reads as follows in the noise runs of ``signoff run signoff/lna_uwb.toml``. The worst point is at the top of the band at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - nf_max_db
     - frequency
   * - tt, 1.2 V, 27 C
     - 2.04 dB
     - 5 GHz
   * - ss_hot, 1.14 V, 85 C
     - 2.41 dB
     - 5 GHz
   * - ff_cold, 1.26 V, -40 C
     - 1.64 dB
     - 5 GHz

Tests
-----

tests/noise.test runs the deck's measurement on known networks put between the source resistor and the termination in place of the package and the block, each against a value computed by hand in the test's comments at the temperature of the simulation. It takes under a second for 19 ngspice runs. The tolerances are 0.02 dB on the noise figure, which is tight enough to catch a factor of 2 in the noise power or a network at 290 K instead of 300.15 K, 0.005 dB on the noiseless networks, and 0.1 % on the frequency.

.. list-table::
   :header-rows: 1

   * - case
     - what it shows
   * - the bench's own text
     - the sweep of 39 points from 3.1 to 5 GHz, noisy=0 on the source resistor and the termination, and each figure printed once as a plain number
   * - a noiseless buffer and a 3 dB pad of noiseless resistors
     - 0.00 dB, since loss alone adds no noise
   * - a matched 3 dB pad at 27 C, 16.85 C and 85 C
     - F = 1 + (L - 1) T/290, that is 3.09, 3.01 and 3.49 dB, so that the source term stays at 290 K while the pad's noise follows the simulation's temperature
   * - a noisy resistor through 1 pF and through 1 nH at the output of a transconductance
     - the worst NF and its frequency at 5 GHz and then at 3.1 GHz
   * - the same resistor in a series resonance at 4 GHz
     - the worst point between the band's ends
   * - a noisy resistor of 35 and of 33.5 ohm at the output of a transconductance
     - NF at 3.94 and 4.06 dB, on either side of the limit of 4 dB
   * - a noiseless stage matched at its output, in the bench and in a copy with a noisy termination
     - 0.00 dB in the bench, and (T/290)/abs(S21)^2 more in the copy
   * - a noiseless buffer in a copy with a noisy source resistor
     - 3.09 dB, the source counted once by ngspice and once in the arithmetic
   * - the matched 3 dB pad at 27 C, whose NF is the same at every point
     - the highest frequency of the tie, 5 GHz
   * - a buffer behind a noisy 50 ohm series resistor, with a gain of 1.1e-6 and of 0.9e-6 to the termination
     - 113.30 dB just above the gain check's floor of 1e-6, and a failed run just under it
   * - a missing source resistor, nothing between source and termination, a garbled resistor line
     - the run fails on the gain check

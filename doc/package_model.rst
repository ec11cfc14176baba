Package model
=============

lna_uwb sits in a QFN package with an exposed paddle that is soldered to board ground. L_g and L_s stay off-chip, as in the paper, and the design's gate_inductance and source_inductance are the totals from the source to the rf_in pad and from the src pad to ground, bond wires included. The package model states every bond wire of the block with its self and mutual inductances and its resistance, the off-chip inductors that make up the rest of L_g and L_s, and the pad capacitances. Every bench includes it.

The model is the subcircuit ``package`` in models/package.spice. The command ``bin/lysq package designs/lna_uwb/spec.tcl`` writes that file from the design's entries, and its first line names the command and the specification it came from. The file is generated and is not edited by hand.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - side
     - connection
   * - source
     - board
     - the node behind the 50 ohm generator
   * - load
     - board
     - the node of the output
   * - supply, supply_buf
     - board
     - the board supplies of the core and of the buffer
   * - rf_in, src, rf_out, vdd, vdd_buf, vss
     - die
     - the pads of the block, which are the ports of lna_uwb

Board ground and the grounded paddle are node 0. The subcircuit takes three parameters. lg and ls are the totals of L_g and L_s, and f0 is the frequency at which the off-chip inductors have a Q of 30. Their defaults are the design's gate_inductance and source_inductance, and f0 is the geometric centre of the band, 3.937 GHz for 3.1 to 5 GHz. An instance may pass other values of all three.

Elements
--------

All bond wires are gold, 25 um in diameter. The leads of rf_in, rf_out, vdd and vdd_buf are reached by one wire of 1.1 mm each. The src pads and the twelve vss pads are downbonds of 0.5 mm to the paddle at a pitch of 150 um. The vss count is twelve because the die's vss carries the follower's return current past M1's body: with two downbonds the sp bench gave S12 of -28 dB and mu of 0.65 to 0.75 near 7.2 GHz, and with eight one mismatch sample at ff_cold still gave mu of 0.982 at 7.37 GHz (doc/design.rst, Stability over mismatch). The count, length and pitch of the src downbonds are the designer entries src_downbond_count, src_downbond_length and src_downbond_pitch, so that a designer can trade pads for inductance. The design has four src downbonds. Every other dimension is fixed in Lysq.

The values below are those of the design's entries, with lg of 2.07 nH, ls of 0.465 nH and f0 of 3.937 GHz. Wire resistances are taken at f0.

.. list-table::
   :header-rows: 1
   :widths: 14 22 18 46

   * - element
     - nodes
     - value
     - formula or reason
   * - Lg, Rg
     - source to the rf_in lead
     - 1.426 nH, 1.176 ohm
     - The off-chip L_g is lg less the rf_in wire, and Rg is 2 pi f0 L/30 for a Q of 30. Both are written as expressions in lg and f0.
   * - Lrf_in, Rrf_in
     - rf_in to its lead
     - 0.975 nH, 0.287 ohm
     - self inductance and resistance of a 1.1 mm wire
   * - Lsrc1 to Lsrc4, Rsrc1 to Rsrc4
     - src to the downbonds' landing node, one each
     - 0.366 nH, 0.131 ohm each
     - self inductance and resistance of a 0.5 mm wire
   * - Ksrc1_2, Ksrc2_3, Ksrc3_4
     - neighbouring src downbonds
     - 0.321
     - M/sqrt(L1 L2) with the mutual inductance of equal filaments 150 um apart
   * - Ksrc1_3, Ksrc2_4
     - src downbonds two apart
     - 0.196
     - the same at 300 um
   * - Ksrc1_4
     - the outer src downbonds
     - 0.140
     - the same at 450 um
   * - Ls, Rs
     - landing node to ground
     - 0.309 nH, 0.255 ohm
     - The off-chip L_s is ls less the four coupled downbonds in parallel (0.159 nH), and Rs is 2 pi f0 L/30. Both are written as expressions in ls and f0.
   * - Krf_in_src1
     - the rf_in wire and the nearest src downbond
     - 0.301
     - The mutual inductance of 0.180 nH is that of unequal parallel filaments of 1.1 mm and 0.5 mm, 150 um apart, both starting at the die edge.
   * - Lvdd, Rvdd
     - vdd to supply
     - 0.975 nH, 0.287 ohm
     - a 1.1 mm wire
   * - Lvdd_buf, Rvdd_buf
     - vdd_buf to supply_buf
     - 0.975 nH, 0.287 ohm
     - a 1.1 mm wire
   * - Lrf_out, Rrf_out
     - rf_out to load
     - 0.975 nH, 0.287 ohm
     - a 1.1 mm wire
   * - Lvss1 to Lvss12, Rvss1 to Rvss12
     - vss to the paddle, one each
     - 0.366 nH, 0.131 ohm each
     - twelve 0.5 mm downbonds, 0.078 nH in parallel
   * - Kvss1_2 to Kvss11_12
     - each pair of vss downbonds
     - 0.321 to 0.041
     - equal filaments 150 um to 1650 um apart
   * - Crf_in, Crf_out
     - rf_in and rf_out to vss
     - 50 fF each
     - one pad each
   * - Csrc1 to Csrc4
     - src to vss
     - 50 fF each
     - one pad for each src downbond

Each wire's inductor starts at its die pad, so the dots of every K element lie on the die edge and every coupling factor is positive. In the input loop the gate current flows inward along the rf_in wire while the source current flows outward along the src downbond, so the coupling lowers the loop's inductance, as it does in the package.

Formulas
--------

The inductances are the low-frequency formulas for round wires, with uniform current and a relative permeability of 1, from F. W. Grover, "Inductance Calculations: Working Formulas and Tables", the part on circuits whose elements are straight filaments. The mutual inductances come from its chapters on parallel filaments of equal length and on unequal parallel filaments. Here mu0 is 4 pi 1e-7 H/m, l is a wire's length, r its radius and d the distance between two wires.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - formula
   * - self inductance of a straight round wire
     - L = (mu0/2 pi) (l ln((l + sqrt(l^2 + r^2))/r) - sqrt(l^2 + r^2) + l/4 + r), which tends to (mu0/2 pi) l (ln(2l/r) - 3/4) for a wire much longer than its radius
   * - mutual inductance of two equal parallel filaments
     - M(l) = (mu0/2 pi) (l asinh(l/d) - sqrt(l^2 + d^2) + d)
   * - mutual inductance of parallel filaments of lengths l1 and l2 that start on one perpendicular
     - (M(l1) + M(l2) - M(\|l1 - l2\|))/2
   * - n wires in parallel
     - 1/(sum of the entries of the inverse of their inductance matrix), found by solving M x = 1 by Gaussian elimination
   * - coupling factor
     - k = M/sqrt(L1 L2)
   * - resistance at frequency f
     - R = rho l/(pi (2 r delta - delta^2)) where the skin depth delta = sqrt(rho/(pi f mu0)) is below r, and rho l/(pi r^2) otherwise

The resistivity rho of 2.44e-8 ohm m is the usual handbook value for gold at 20 C. The alloy of the bond wire is not known, and a gold alloy has a higher resistivity.

Two wires in parallel never give L/2, because they share most of their flux. Two 1.1 mm wires 50 um apart on one pad have a mutual inductance of 0.622 nH and give 0.80 nH together, not 0.49 nH. The design's four src downbonds give 0.159 nH together, where four uncoupled wires would give 0.091 nH.

Refused designs
---------------

Lysq writes no library where the design cannot be built. It stops with a message that names the procedure, the entry and both values where source_inductance is not above the src downbonds' inductance in parallel, or gate_inductance is not above the rf_in wire's self inductance, since the off-chip inductor would then be zero or negative. This is the design review's finding S1. It also stops where src_downbond_count is not a whole number of at least 1, where the src downbonds are shorter than their pitch, where the pitch is not above the wire's diameter, and where any entry is missing or is not a number. The inductance of wires in parallel is refused for a matrix that is not square, not symmetric or not positive definite.

An instance that passes an lg or ls below the wires' inductance is not checked, and ngspice then sees a negative off-chip inductor.

Verification
------------

The tests in tests/package.test compare one self inductance and one mutual inductance with hand calculations to 1e-6, check that coupled wires in parallel come out above L/n and at L/n only without coupling, and hold each guard just past and just inside its limit. One test runs ngspice at 4 GHz on the written library, with vss on ground and 1 A into src, and compares the impedance into src and the voltage induced along the open rf_in wire with a complex calculation in Tcl, within 1 % in real and imaginary parts. A coupling factor that is dropped or doubled moves the impedance by more than 1 %.

Limits of the model
-------------------

The plan lands the src downbonds on the grounded paddle, which leaves no place for the off-chip L_s. The model follows the input-stage probe of the plan (Lysq architecture, section Operating point and budgets), which put the off-chip L_s between the downbonds' landing and ground. The downbonds therefore land on a node of their own, and the package as built must give the off-chip L_s a path of its own between that landing and ground, for example an isolated paddle segment.

Bond wires are arched, while the formulas treat each wire as a straight filament of its length in free space, with no paddle or ground plane beneath it. The rf_in wire and the nearest src downbond are taken as parallel filaments from one line at the die edge, although in the package they diverge towards the lead and the paddle. Only that pair of the input loop is coupled. The other leads are coupled to nothing, and the vss downbonds are not coupled to the src downbonds.

The inductances are low-frequency values with uniform current. At f0 the skin depth of 1.24 um is a tenth of the radius, so the internal term l/4 has mostly vanished, and each 1.1 mm wire is overstated by up to 0.055 nH and each 0.5 mm downbond by up to 0.025 nH. The resistances do include the skin effect, but they are taken once at the design's f0 and do not follow an instance's f0 or the frequency of an analysis. The off-chip inductors are a series L and R with a Q of 30 at f0, with no self-resonance. The pad capacitances go to vss and not to the substrate.

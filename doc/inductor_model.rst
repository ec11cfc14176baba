inductor2 model
===============

The kit's inductor2 PCell draws a symmetric octagonal spiral on TopMetal2 with TopMetal1 underpasses, but the kit gives it no simulation model. Lysq therefore derives a lumped model from the drawn geometry and the process data. The model is written twice, in lib/lysq/inductor.tcl for the sizing and as the parametric subcircuit ``inductor2 la lb sub`` in models/inductor2.lib for the benches and the extracted netlist, and tests/inductor.test holds the two together. Lysq computes the spiral's low-frequency inductance by Greenhouse's sum and gives it to the subcircuit as the instance parameter l0, since no closed form holds it.

Network
-------

The model is the single pi section of Yue and Wong ("Physical Modeling of Spiral Inductors on Silicon", IEEE Transactions on Electron Devices, 2000). A series branch joins la and lb, and each end reaches the substrate pin through the oxide and a substrate network.

.. list-table::
   :header-rows: 1

   * - element
     - between
     - role
   * - L1
     - la and 1
     - low-frequency inductance of the winding and the leads, less L2
   * - R1
     - 1 and 2
     - series resistance at DC
   * - R2 parallel to L2
     - 2 and lb
     - rise of the series resistance with the skin effect
   * - C1
     - la and lb
     - overlap of the TopMetal1 underpasses with the winding
   * - C2, C4
     - each end and its substrate node
     - TopMetal2 to the substrate through the oxide
   * - R3 parallel to C3, R4 parallel to C5
     - each substrate node and sub
     - the substrate below the spiral

Instances give the PCell's parameters w, s, d and nr_r and two more, f0, the frequency about which the series resistance follows the skin effect, and l0, the low-frequency inductance in henry. The kit's LVS reads only w, s, d and nr_r, so f0 does not disturb the comparison. l0 has not been through LVS yet, because lna_load is not laid out. An instance without l0 stops ngspice. The schematic ties sub to vss.

Geometry
--------

The model follows the PCell's own drawing code. The inner diameter d is measured across the flats of the octagon. Each further turn steps out by w + s + 0.01 um, so the outer diameter is d + 2 (nr_r - 1)(w + s + 0.01 um) + 2 w. The winding's length is the sum of the octagonal perimeters 8 tan(pi/8) D at the centre line D of each turn. Each lead runs 30 um beyond the outer turn, on TopMetal2 for one turn and on TopMetal1, under the turns, for more. A spiral of nr_r turns has nr_r - 1 crossings, each with one TopMetal1 path and two TopVia2 arrays, and each lead has one more TopVia2 array. Each array holds as many vias as the PCell places, round((w + 0.06 um)/1.96 um - 0.5) squared.

Lysq refuses a geometry that the PCell cannot draw as asked.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - source
   * - w
     - at least 2 um, on a 0.01 um grid
     - the PCell's Wmin, and TM2.a of the layout rules
   * - s
     - at least 2.1 um, on a 0.005 um grid
     - the PCell's Smin
   * - d
     - at least the PCell's minimum for w, s and nr_r, and at least 15.48 um, on a 0.01 um grid
     - the PCell's minimum-diameter function and its Dmin
   * - nr_r
     - a whole number, at least 1
     - the PCell

The PCell itself enlarges a d below its minimum without a message, while its LVS label keeps the requested d. A schematic and a layout drawn from such a d would disagree, which is why Lysq stops instead.

Elements
--------

The process data come from the "IHP SG13G2 open source Process Specification", Rev. 1.2, at the typical values. The sheet resistances of TopMetal1 and TopMetal2 follow the corner (Metal corners below).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - TopMetal2 sheet resistance, thickness, width delta
     - 11 mohm, 3.0 um, -0.14 um
     - Process Specification, sections 2.13 and 2.16
   * - TopMetal1 sheet resistance, thickness, width delta
     - 18 mohm, 2.0 um, -0.10 um
     - Process Specification, sections 2.13 and 2.16
   * - temperature coefficient of TopMetal2
     - 3800 ppm/K
     - Process Specification, section 2.13
   * - TopVia2 resistance
     - 1.1 ohm a via
     - Process Specification, section 2.14
   * - height of TopMetal2 over the substrate, under field oxide
     - 11.23 um
     - the sum of the layer thicknesses of section 2.16, with the 0.4 um of STI
   * - TopMetal1 to TopMetal2 dielectric
     - 2.8 um
     - Process Specification, section 2.16
   * - relative permittivity of the oxides
     - 4.1
     - Process Specification, figures of section 1.1
   * - substrate resistivity and permittivity
     - 50 ohm cm, 11.9
     - Process Specification, section 2.13 (RSBLK) and the figures of section 1.1

Inductance. The low-frequency inductance l0 is Greenhouse's sum ("Design of Planar Rectangular Microelectronic Inductors", IEEE Transactions on Parts, Hybrids, and Packaging, 1974) over the winding taken as concentric closed octagons on its turns' centre lines, each turn w + s + 0.01 um out from the one inside it. Each side is a bar with Grover's partial self inductance, and each pair of sides adds its partial mutual inductance with its sign, by Grover's formula for parallel filaments at the centre distance and by Neumann's integral for the sides at 45 and 135 degrees (Grover, "Inductance Calculations: Working Formulas and Tables"). The eight-fold symmetry lets one side of each turn stand for all eight. The two leads add their partial self inductance as flat bars less their mutual inductance as filaments at the lead pitch. L1 is l0 less L2, so that the series branch holds l0 at DC and loses inductance with frequency, as the strip's internal inductance does. The modified Wheeler formula for an octagonal spiral (Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999), L = 2.25 mu0 n^2 d_avg/(1 + 3.55 rho), with d_avg the mean of the inner and outer diameters and rho their difference over their sum, only ranks the geometries in the search below.

Resistance. R1 is the sheet resistance times the length over the drawn width less the width delta, for the winding on TopMetal2, the underpasses and leads on TopMetal1, and the TopVia2 arrays. The skin effect raises the resistance of each metal by the factor (t/2 delta)/(1 - exp(-t/2 delta)), Yue and Wong's form with the current on both faces of the strip, with delta the skin depth of the metal's resistivity. The filament solution of the strip supports both faces (Independent check below). One section, R2 in parallel with L2, carries the rise. It is fitted so that the branch's resistance equals the skin-effect value at f0/sqrt(2) and at f0 sqrt(2), which holds it close over an octave about f0 and gives the DC value at DC.

Overlap. C1 counts three overlaps of w by w for each crossing (the crossing and one under each lead) at 2.8 um of oxide.

Oxide. The gaps between turns are much narrower than the winding's height above the substrate, so the winding is taken as one plate across its whole band, with the fringe term of Sakurai and Tamaru ("Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Transactions on Electron Devices, 1983): C = epsilon P (1.15 b/h + 2.80 (t/h)^0.222), with P the mean perimeter of the band, b its width and h its height. Each end has half.

Substrate. The substrate under the PWell block is taken as a half-space fed from a disk of the outer octagon's area, of diameter D = 1.027 times the outer diameter. Holm's spreading resistance of such a disk ("Electric Contacts: Theory and Application") is rho/(2 D) for both ends together, so each end has R = rho/D, and the same field gives C = epsilon_si D at each end.

Resistance at DC
----------------

R1 alone is the DC resistance, and its temperature coefficient makes it follow the metal. ``bin/lysq inductor`` prints it at 27 C and 85 C with the typical metal for the geometry it chooses, and the headroom at ss_hot (finding C2 of the design review) counts the 85 C value with ss_hot's metal. R2 carries half the coefficient, because the skin-effect resistance goes with the square root of the resistivity.

Metal corners
-------------

The specification's corners carry the sheet resistances of TopMetal1 and TopMetal2 as the parameters topmetal1_sheet and topmetal2_sheet, which signoff's header writes as .param lines before the includes.

.. list-table::
   :header-rows: 1

   * - corner
     - TopMetal1
     - TopMetal2
   * - tt
     - 18 mohm
     - 11 mohm
   * - ss_hot
     - 21 mohm
     - 15 mohm
   * - ff_cold
     - 15 mohm
     - 7 mohm

models/inductor2.lib takes R1 and the skin-effect section from them, and the thickness, the width delta and the via resistance stay typical. The library holds no default for either parameter, because ngspice keeps the last .param of a name and a default included after the header would override the corner's. A deck without them stops. In lib/lysq/inductor.tcl the same two values come from the corner's params, or are the typical ones for a corner that has none, so that ``bin/lysq inductor`` and the choice of a geometry work on the typical metal. The sizing models the inductor at each corner with that corner's metal, and the headroom at ss_hot counts the DC resistance at 85 C with ss_hot's metal. Lysq's own decks, ``bin/lysq verify`` and the studies, write the corner's values as signoff does.

The design's inductor at the three corners, from ``studies/inductor/check/run.sh`` on the committed design of this change. Q at f0 is given with the metal at 27 C, at the corner's temperature, and at the corner's temperature from the SPICE form in ngspice.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - R at DC
     - Q at f0, 27 C
     - Q at f0
     - Q at f0, ngspice
   * - tt
     - 27 C
     - 6.148 ohm
     - 7.54
     - 7.54
     - 7.54
   * - ss_hot
     - 85 C
     - 9.122 ohm
     - 6.36
     - 5.49
     - 5.49
   * - ff_cold
     - -40 C
     - 3.593 ohm
     - 9.33
     - 11.34
     - 11.34

At 27 C the metal alone moves Q at f0 by -16 % at ss_hot and +24 % at ff_cold. The temperature, through the metal's coefficient of 3800 ppm/K, moves it by a further -14 % and +22 %. Q does not scale with the sheet, because a thinner skin depth in the lower resistance raises the skin-effect factor. The gain at ss_hot fell with the lower Q and the peak above the band at ff_cold rose with the higher one, so the sizing's peaking limit was raised from 1.5 to 1.7 dB to keep the gain target (doc/sizing.rst). The sp bench's figures at the three corners after the change are in doc/design.rst, Schematic figures.

Choosing a geometry
-------------------

``bin/lysq inductor --l L --f0 F --dmax D`` tries one to six turns, w from 2 to 20 um in steps of 0.5 um and s at 2.1 um and 3 um. For each it finds the inner diameter that gives L at f0, as read from the model's impedance, and it keeps the geometry with the best Q at f0 whose outer diameter is at most D and whose self-resonance is at least three times f0, or at least the frequency given with ``--srf-min``. The search ranks the geometries on models with the modified Wheeler formula in place of l0, because Greenhouse's sum is too slow for its thousands of models. It then takes them in that order and sets each one's inner diameter again with Greenhouse's sum, keeping the first that still fits within D and resonates high enough. Since the Wheeler formula reads high, the diameter grows at that step, and a geometry near D drops out. L and Q are read at la with lb and sub grounded, as L = X/omega and Q = X/R, and the self-resonance is where X falls through zero.

The run ``bin/lysq inductor --l 3n --f0 3.937e9 --dmax 200u`` gives the design's load inductor.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - geometry
     - w 5.5 um, s 2.1 um, d 100.22 um, 4 turns
   * - outer diameter
     - 156.88 um
   * - L at 3.937 GHz
     - 3.000 nH
   * - R at 3.937 GHz
     - 9.84 ohm
   * - Q at 3.937 GHz
     - 7.54
   * - self-resonance
     - 24.0 GHz
   * - R at DC, 27 C and 85 C
     - 6.15 ohm and 7.50 ohm

Its elements are l0 3.074 nH, L1 2.861 nH, R1 6.148 ohm, R2 3.260 ohm, L2 0.213 nH, C1 3.53 fF, C2 and C4 38.6 fF, R3 and R4 3.10 kohm, and C3 and C5 17.0 fF. The modified Wheeler formula gives the same spiral 3.289 nH. The Wheeler ranking put three-turn spirals of 6 and 7 um first, and Greenhouse's sum took their diameters past 200 um.

Tests
-----

tests/inductor.test compares the Tcl and SPICE forms on L, Q and the self-resonance for one, three and five turns within 1 %, and on the DC resistance at 27 C and 85 C, with l0 from the Tcl form on the instance. An instance without l0 must stop ngspice. It holds l0 within 2 % of Greenhouse's sum on the spiral that the kit's PCell draws, at one, three and five turns of w 7 um, s 2.1 um and d 146.74 um. At ss_hot's metal and 85 C the two forms must agree on the DC resistance and on Q at f0 within 1 %, and a deck without the sheet parameters must stop ngspice. The corners' sheets are read from a corner's params, taken as typical where it has none, and refused where one is not a number. Q at f0 must rise from ss_hot's metal to the typical and from the typical to ff_cold's, and a single turn, whose leads are TopMetal2 too, must double its DC resistance with TopMetal2's sheet. It checks the Wheeler formula and the DC resistance against hand calculations, the Wheeler value of the PCell's default geometry against the PCell's own estimate of 33.303 pH within 10 %, the skin factor on both faces by hand, the fit of R2 and L2 at its two frequencies, a self-resonance above 15 GHz for a geometry of 2 to 3 nH, and every limit above.

Independent check
-----------------

A second calculation holds the model's L and its skin-effect factor to the drawn spiral. ``studies/inductor/check/run.sh`` makes the figures of this section. It first ran on the model as it stood before this change, with the modified Wheeler formula for L and the current on one face of the strip, at commit 7b3e438. That run found the faults that the change mends, and its figures are given as found. The run on this change gives the figures after the mend.

Inductance from the drawn geometry. layout/inductor_polygons.py draws the kit's inductor2 PCell through KLayout and writes every TopMetal2, TopMetal1 and TopVia2 shape as drawn. lib/lysq/spiral.tcl reads each metal polygon as a strip of width w, pairing the points across it into a centre line, and joins strips where their end squares meet on one metal or overlap with a via between the two metals. It then walks the centre line from LA to LB, each joint cutting both lines at its centre. lib/lysq/greenhouse.tcl sums the partial self inductance of every straight segment as a bar (Greenhouse, "Design of Planar Rectangular Microelectronic Inductors", IEEE Transactions on Parts, Hybrids, and Packaging, 1974) and the partial mutual inductance of every pair with its sign, by Grover's formula for parallel filaments of unequal length and offset at the centre distance, and by Neumann's integral for the pairs at 45 and 135 degrees, which an octagon holds and a rectangular spiral does not. The sum is a low-frequency inductance.

.. list-table::
   :header-rows: 1

   * - turns
     - modified Wheeler
     - leads
     - their sum
     - former model at 1 GHz
     - Greenhouse, drawn
     - former model over Greenhouse
   * - 1
     - 0.374 nH
     - 0.014 nH
     - 0.389 nH
     - 0.456 nH
     - 0.377 nH
     - 1.211
   * - 3
     - 2.878 nH
     - 0.025 nH
     - 2.903 nH
     - 3.123 nH
     - 2.671 nH
     - 1.169
   * - 5
     - 7.424 nH
     - 0.025 nH
     - 7.449 nH
     - 7.920 nH
     - 7.046 nH
     - 1.124

All three have w 7 um, s 2.1 um and d 146.74 um, the former design's inductor being the one of three turns. The drawn centre line is 569, 1791 and 3284 um long, against 583, 1820 and 3298 um of winding and leads in the model's geometry.

The diameter is read as the model reads it. The innermost turn's inner edges lie across the flats at d, and the outermost turn's outer edges at the model's outer diameter, d + 2 (nr_r - 1)(w + s + 0.01 um) + 2 w, 197.18 um for the three-turn spiral (test spiral-three-turns of tests/spiral.test).

The former model lay 12 to 21 % above the Greenhouse sum, and two of its terms were wrong.

- The skin-effect section R2 in parallel with L2 added inductance below f0. L1 was lowered only by what the section added at f0, so at lower frequencies the branch carried up to L2 more than the formulas. At 1 GHz this is 0.068 nH on one turn, 0.220 nH on three and 0.471 nH on five, 17 %, 7.6 % and 6.3 % of the formulas' L. A single section changes its reactance by its change of resistance times omega L2/R2, so the fit of the resistance fixes the inductance that it adds. The skin effect can remove only the strip's internal inductance, which for a round wire is mu0/(8 pi) a metre, about 0.09 nH over the design's 1.8 mm.
- The modified Wheeler formula lies 1.6 %, 7.3 % and 5.4 % above the Greenhouse sum on one, three and five closed concentric octagons on the winding's centre lines, the spiral that the formula describes. On the drawn spirals the crossings, the gap that the leads leave in the innermost turn and the leads under the winding change the sum by 2.3 % on one turn, where the leads add their share, and by less than 0.5 % on three and five, so the difference lies in the formula, not in the drawing. Greenhouse's centre distances give adjacent turns a little less mutual inductance than their geometric mean distance would. A hand estimate with the geometric mean distance of two thin strips at the winding's pitch puts the three-turn sum about 1 % higher, which narrows the gap by that much.

The leads' share is 0.5 to 4 % of L and is not the cause.

AC resistance. lib/lysq/filament.tcl splits the strip's cross-section into 16 by 8 filaments, couples them by the exact mean logarithmic distance of rectangles, and solves their currents at one voltage drop per length. It does so for one strip alone and for three strips at the winding's pitch, each carrying the same current, which is the cross-section of one side of a three-turn winding. The doubled grid changes the factor at f0 by 0.36 %.

.. list-table::
   :header-rows: 1

   * - frequency
     - lone strip
     - middle of three
     - outer of three
     - mean of three
     - Yue and Wong, one face
     - current on both faces
   * - 1 GHz
     - 1.016
     - 1.010
     - 1.079
     - 1.056
     - 1.607
     - 1.282
   * - 2 GHz
     - 1.061
     - 1.038
     - 1.236
     - 1.170
     - 1.907
     - 1.411
   * - 3.937 GHz
     - 1.191
     - 1.128
     - 1.517
     - 1.387
     - 2.360
     - 1.602
   * - 6 GHz
     - 1.343
     - 1.246
     - 1.761
     - 1.589
     - 2.759
     - 1.767

The calculation supports the current on both faces. TopMetal2 is about twice the skin depth thick at f0, and its field reaches both faces, so the one-face factor of Yue and Wong reads the winding's resistance 70 % high at f0, where the mean of three strips is 1.39. The two-face factor still lies 15 % above that mean, so the model keeps a margin on Q. Neighbours carrying the same current relieve the middle strip's edges and load the outer ones. The calculation is two-dimensional and leaves out the field of the far side of the winding and of the turns beyond the nearest, which cross the strips and crowd their current further. In the first run, the two-face factor in place of the one-face one raised Q of the former design's inductor (w 7 um, d 146.74 um, 3 turns) at f0 from 7.75 to 10.48.

The mend. The model now takes l0 from Greenhouse's sum on closed octagons with the leads, its skin factor has the current on both faces, and its branch holds l0 at DC, L1 being l0 less L2. With the two-face factor L2 is smaller too. The run on this change gives:

.. list-table::
   :header-rows: 1

   * - turns
     - l0
     - model at 1 GHz
     - Greenhouse, drawn
     - model over Greenhouse
   * - 1
     - 0.383 nH
     - 0.375 nH
     - 0.377 nH
     - 0.995
   * - 3
     - 2.708 nH
     - 2.690 nH
     - 2.671 nH
     - 1.007
   * - 5
     - 7.068 nH
     - 7.096 nH
     - 7.046 nH
     - 1.007

The model now lies within 1 % of the Greenhouse sum at 1 GHz on all three. l0 itself lies 1.6 %, 1.4 % and 0.3 % above the sum on the drawn spiral, for the leads and the gap that the model does not draw. Between DC and f0 the series branch loses L2 (omega tau)^2/(1 + (omega tau)^2), with tau = L2/R2. For the design's inductor below that is 0.154 nH of its l0 of 3.074 nH, by hand from its elements, about twice the strip's internal inductance that the skin effect can remove, so the model reads L at f0 a little low.

The design moved with the model. Its load inductor is now w 5.5 um, s 2.1 um, d 100.22 um and 4 turns, 3.000 nH at f0 with Q of 7.54, where the former model had put w 7 um, d 146.74 um and 3 turns, which Greenhouse's sum gives 2.671 nH at low frequency against 3.000 nH. The sizing's load search also gained a step: each inductor is tried at the largest R_load that keeps the headroom, besides the grid, since an inductor whose peaking holds only near that limit can fall between two values of the grid (doc/sizing.rst). A form of the mend in which the branch held l0 at f0 lost the 3 nH inductor that way and sized the load at 2.27 nH. On the model as committed the grid alone picks the same load as the grid with the new step. doc/design.rst gives the block's figures on the new design.

tests/spiral.test holds the reading of the drawn polygons on hand-made strips, bends, via joints and garbled drawings, and on a three-turn spiral as the PCell draws it, and it refuses a geometry that the PCell would enlarge before KLayout runs. tests/greenhouse.test holds the bar and filament formulas to a direct sum of Neumann's integral at two points each, since Grover's printed tables are not on this machine, a square turn to Grover's closed form within 0.5 %, pairs given in both orders, signs, and garbled segments. tests/filament.test holds the filament solution at DC, at the centre of a wide strip to the exact slab, and in convergence. Its case neighbours-middle, which expected neighbours to raise the middle strip's factor, is a listed miss in tests/misses.

Limits of the model
-------------------

Nothing here has been compared with an EM solver or a measurement, since the machine has no EM solver and the kit's EM overview shows its inductor results only as figures. The independent check above compares it with a second calculation on the drawn geometry instead, which shares the model's low-frequency view of the spiral and its process data. The design's inductor has Q of 7.54 at f0, below the 10 to 17 at 4 GHz that the plan quotes for 2.25 to 2.5 nH, because the 200 um limit on its diameter leaves it 5.5 um wide on four turns once Greenhouse's sum sets its diameter. The two-face factor lies 15 % above the filament solution's mean of three strips, and the filament solution leaves out the field of the far side of the winding, so the model's AC resistance may read high or low. The substrate is a half-space, while the die has an epitaxial layer of 20 ohm cm over the bulk and ptap rings near the spiral, which both lower the substrate resistance. The lateral capacitance between turns is not modelled. Magic gives the design's spiral, drawn as its metals alone, 120.8 fF to the substrate: 101.9 fF for the TopMetal2 winding and 18.9 fF for the TopMetal1 underpass and leads. The model's plate is 77.2 fF and leaves the underpass out, 36 % under Magic's figure, outside the 30 % of the plan's check (tests/extract.test, spiral-capacitance, a listed miss). The model follows the corners' sheet resistances, but not the metals' thickness, which sets the skin-effect factor besides the sheet. The search ranks geometries on the modified Wheeler formula, which reads high, so a geometry that Greenhouse's sum would rank higher may be passed over.

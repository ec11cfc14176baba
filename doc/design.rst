lna_uwb design
==============

lna_uwb is the resistive shunt-feedback cascode LNA of the plan, for 3.1 to 5 GHz at 1.2 V on IHP SG13G2. It is built cell by cell. This page describes the cells that are drawn so far, the gain core lna_core and the feedback network lna_feedback. Both pass drc, lvs and pex in `signoff run signoff/lna_uwb.toml`, and every other part of the block stands in signoff/pending.

Sizes
-----

The sizes come from designs/lna_uwb/spec.tcl through ``bin/lysq size``. M1's width, the ratio N and R_f's length come from the input sizing of doc/sizing.rst, and M2's width, the finger widths and C_f are designer entries. MB is two of M1's fingers, so N is M1's fingers over two, and MC puts one finger of M2's width over N above each of MB's.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - W (um)
     - fingers
     - finger (um)
     - L (um)
   * - M1
     - input transistor
     - 416.5
     - 98
     - 4.25
     - 0.13
   * - M2
     - cascode
     - 240
     - 48
     - 5
     - 0.13
   * - MB
     - bias replica of M1 at 1:49
     - 8.5
     - 2
     - 4.25
     - 0.13
   * - MC
     - cascode replica of M2 over MB, at 1:49
     - 4.9
     - 2
     - 2.45
     - 0.13
   * - MD1, MD2
     - dummies at the ends of M1's row
     - 8.5 each
     - 2 each
     - 4.25
     - 0.13
   * - R_f
     - feedback resistor, rppd
     - 1
     - 
     - 
     - 8.295
   * - C_f
     - feedback capacitor, cap_cmim
     - 36.5
     - 
     - 
     - 36.5

The input sizing chooses R_f of 2201 ohm, and C_f is sized for about 2 pF, the value of the paper's Section III. The size table of ``bin/lysq size`` gives 2201.1 ohm and 2.004 pF for them from the kit's models at the typical corner and 27 C, and tests/kit.test holds those models to ngspice within 2 %.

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

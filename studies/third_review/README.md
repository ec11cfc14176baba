# Third review studies

The third review of the landed schematic found that mu held over 1 on the nominal sample at ff_cold but fell to 0.982 at 7.37 GHz on mismatch sample 15, as signoff seeds it (finding D1 of the shared design review). stability_loop finds the loop behind that dip, tries the mends, and measures the margin that the chosen mend leaves. Unlike the second review's stand-ins, it runs lna_uwb itself in its package model, with the sp bench of benches/sp.sp.

```
studies/third_review/stability_loop/run.sh
```

The runner uses studies/study.sh, as the other studies do. It needs PDK_ROOT, clears build/studies/stability_loop, runs ngspice one job at a time with one thread, and exits non-zero when a run fails or a figure is missing. It writes the sp bench into its run folder with a result line added, and writes each corner's include as signoff's header does, with `.option seed=N` for mismatch sample N and the corner's models without mismatch for the nominal sample. Its 351 runs took 100 s on one core of the development machine.

## Inputs

| file | contents |
|---|---|
| before_cells.spice | the cells of lna_uwb as `bin/lysq netlist` wrote them before the mend (netlist/ at commit 08299ff), joined in one file |
| package.tcl | writes the package model for the design's spec with a given count of vss downbonds and given totals of L_g and L_s, through Lysq's own package writer |
| stability.cir | the deck, which includes the corner, the package, models/inductor2.lib, the cells and the bench |

The runs before the mend use before_cells.spice and a package for its L_g of 2.41479 nH and L_s of 0.467993 nH. The runs after the mend use netlist/ and models/package.spice as committed, so they follow the design. An edit either ties one cell's or one device's vss terminal to the ideal ground 0 outside the package, adds an element, or changes one wire of the package.

## Before the mend

Each run opens, damps or grounds one path of the design before the mend, and reads the least mu above 1 GHz with its frequency on the nominal sample and on sample 15 at ff_cold, with the least S21 in the band at both, and S21 and S11 on the nominal sample at ss_hot. mu at the bottom of the sweep is left out because there it is 1/abs(S22) of a port behind C2, near 1.02 in every run.

| run | what it changes |
|---|---|
| as_built | nothing |
| vss_without_inductance | every vss downbond at 1e-6 of its inductance |
| core_on_ground, m1_body_on_ground, m2_body_on_ground | lna_core's vss, then M1's body alone, then M2's body alone, on the ideal ground |
| buffer_on_ground, m3_body_on_ground | lna_buffer's vss (M3's body, M4, M5, the sink's bypass), then M3's body alone, on the ideal ground |
| vdd_buf_decoupling_on_ground, vdd_decoupling_on_ground | the decoupling of vdd_buf, then that of vdd, returned to the ideal ground |
| bias_on_ground | lna_bias's vss, with the bypasses of Vb2 and MB's gate, on the ideal ground |
| vb2_stiff_to_vss, vb2_stiff_to_ground | 1 nF more on Vb2, to the die's vss and then to the ideal ground |
| rf_out_wire_removed, vdd_buf_wire_removed | the rf_out or the vdd_buf bond wire at 1e-15 H |
| vss_resistance_raised | 2 ohm more in each of the eight vss downbonds |
| drain_20_bypassed_to_vss, drain_20_bypassed_to_ground | 20 ohm from vdd_buf to M3's drain, with 10 pF from the drain to the die's vss and then to the ideal ground |
| gate_stopper_30, 50, 100 | that many ohm between C_sf and M3's gate |
| vdd_buf_plain_2p5, vdd_buf_without_plain | the plain decoupling capacitor of vdd_buf at 2.5 pF, then removed |
| drain_10, 20, 30 | that many ohm from vdd_buf to M3's drain |
| vss_10, 12, 16 | that many vss downbonds |
| vss_10_drain_20, vss_12_drain_10 | both |
| drain_20_inductance_130, vss_12_inductance_130, vss_12_drain_10_inductance_130 | mends with each vss downbond's inductance 30 % higher |

## After the mend

The committed design runs on the nominal sample and on seeds 1 to 20 at each corner, first as it is, then with each vss downbond's inductance 30 % and 50 % higher, and then with 2 ohm more in each vss downbond. Each row gives the least mu above 1 GHz with the sample and frequency where it falls, and the least S21.

The tables of both parts, with the run that made them, are in doc/design.rst under Stability over mismatch.

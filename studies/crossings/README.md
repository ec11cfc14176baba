# Crossings of the corners

The specification's three corners each tie a process corner to one set of passives, one supply and one temperature. The studies here run the benches where those ranges cross in ways that the three corners do not reach, outside CI.

```
studies/crossings/sp_noise_im3/run.sh
```

sp_noise_im3 runs the sp, noise and im3 benches of benches/ on the committed schematic of lna_uwb, on the nominal sample, at the three corners and at the four crossings below. For each run it writes the corner as signoff's header does, followed by models/package.spice, models/inductor2.lib, the cells of netlist/ and the bench as committed, so it follows the design and the benches. The im3 figures come from benches/im3.tcl, run on each im3 folder as signoff runs the post script.

| run | MOS | res and cap | temp | vdd | TopMetal1 and TopMetal2 sheets |
|---|---|---|---|---|---|
| tt | tt | typ | 27 C | 1.2 V | 0.018 and 0.011 ohm |
| ss_hot | ss | wcs | 85 C | 1.14 V | 0.021 and 0.015 ohm |
| ff_cold | ff | bcs | -40 C | 1.26 V | 0.015 and 0.007 ohm |
| ss_cold | ss | wcs | -40 C | 1.14 V | 0.021 and 0.015 ohm |
| ff_hot_low | ff | bcs | 85 C | 1.14 V | 0.015 and 0.007 ohm |
| ss_hot_bcs | ss | bcs | 85 C | 1.14 V | 0.015 and 0.007 ohm |
| ff_cold_wcs | ff | wcs | -40 C | 1.26 V | 0.021 and 0.015 ohm |

The sheet resistances follow the passives. models/inductor2.lib reads them, so they set the inductor's resistance in each run.

The runner uses studies/study.sh, as the other studies do. It needs PDK_ROOT, clears build/studies/sp_noise_im3, runs ngspice one job at a time with one thread, and exits non-zero when a run or the post script fails or a figure is missing. Each run has a folder of its own under the run folder, because the im3 bench writes its records beside its deck. The table it prints gives S11, S21, mu, NF and IIP3, the level each tone pair was read at, and the seconds of the noise run and of the im3 runs with the post script. In the run on the committed schematic of the bias mend, its 21 ngspice runs and seven post scripts took 179 s on the development machine. The figures, with the run that made them, are in doc/design.rst under Crossings of the corners.

# Bias studies

These studies hold the bias of lna_uwb to its operating point and its trim over mismatch and at the crossings of the specification's ranges, outside CI. All use studies/study.sh, as the other studies do. They need PDK_ROOT, run one ngspice thread a job, write the corner as signoff's header does, and include models/package.spice, models/inductor2.lib, models/trim_register.lib and the committed cells of netlist/, so they follow the design. A sample numbered N carries `.option seed=N` with the kit's mismatch libraries, as signoff's sample N does, and sample 0 is the nominal one.

```
studies/bias/mirror_units/run.sh
studies/bias/op_mismatch/run.sh
studies/bias/im3_extremes/run.sh
studies/bias/trim_bench/run.sh
```

## mirror_units

mirror_units takes one NMOS unit of the binary mirror, 0.3 um wide, as a diode at its share of iref, 50 uA/34, and a second unit beside it with its drain swept from 0.3 to 0.8 V, at tt, for L of 0.5, 1 and 4 um. It prints the diode's V_GS and the output's current over the diode's at each drain voltage. Its three runs take under a second. In its run on the bias change it gave:

| L | V_GS | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V |
|---|---|---|---|---|---|---|---|
| 0.5 um | 0.398 V | 0.9487 | 1.0008 | 1.0485 | 1.0928 | 1.1340 | 1.1726 |
| 1 um | 0.418 V | 0.9590 | 0.9942 | 1.0257 | 1.0543 | 1.0806 | 1.1058 |
| 4 um | 0.554 V | 0.9558 | 0.9789 | 0.9932 | 1.0062 | 1.0168 | 1.0263 |

Near 0.5 V the unit at L 4 um moves by 1.3 % per 0.1 V of V_DS, and the one at L 0.5 um by 4.8 %, which is why lna_bias uses L 4 um for its NMOS units.

## op_mismatch

op_mismatch runs benches/op.sp at trim codes 12 and 15 on 200 mismatch samples at tt and at ss_hot, and on the nominal sample at ff_cold and at the four crossings of the crossings study (studies/crossings/README.md). SAMPLES sets the number of samples (200) and JOBS the number of parallel ngspice jobs (4). Each run also prints the device's own saturation margins, V_DS less the kit's vdss of M1 and M2, and M1's current. At the specification's corners the post script benches/op.tcl adds the margins that signoff judges, from the gm/ID tables. The crossings have no tables, so they get the device's margins alone.

The run writes figures.txt, a line for each run, and prints, for each corner and code with samples, the mean and sigma of the core current, the highest sample, the mean plus three sigma, and the least device margins of M1 and M2 with their samples, followed by the nominal lines. It exits non-zero when a run or the post script fails.

## im3_extremes

im3_extremes runs benches/im3.sp and its post script at ss_hot on two samples, where the plan expects the least linearity (finding C2 of the shared design review). One is the mismatch sample of the highest core current at code 12 in op_mismatch's figures.txt, which must exist. The other is the nominal sample at code 15, where V_DS of M2 is least. It prints IIP3 and the frequency of its worst tone pair for each. It sets the code on the trim register's line of the bench and stops when that line is not found.

## trim_bench

trim_bench runs benches/trim.sp and its post script on the nominal sample at tt, ss_hot and ff_cold and at the four crossings, and on 200 mismatch samples at tt. SAMPLES sets the number of samples (200) and JOBS the number of parallel ngspice jobs (4). It writes figures.txt, a line for each run with the three figures, the currents at codes 0, 12 and 15 and the two codes of the least step, and prints the nominal lines and, over the samples, the least, mean, sigma and greatest of each figure with the count past its row's bound. It exits non-zero when a run or the post script fails, which includes a code that has not settled. Its run of 207 ngspice jobs on the committed schematic of the metal corners took 279 s on three cores.

The figures of op_mismatch and im3_extremes, with the runs that made them, are in doc/design.rst under Operating point, and those of trim_bench under Trim.

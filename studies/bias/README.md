# Bias studies

These studies hold the bias of lna_uwb to its operating point and its trim over mismatch and at the crossings of the specification's ranges, outside CI. All use studies/study.sh, as the other studies do. They need PDK_ROOT, run one ngspice thread a job, write the corner as signoff's header does, and include models/package.spice, models/inductor2.lib, models/trim_register.lib and the committed cells of netlist/, so they follow the design. A sample numbered N carries `.option seed=N` with the kit's mismatch libraries, as signoff's sample N does, and sample 0 is the nominal one.

```
studies/bias/mirror_units/run.sh
studies/bias/op_mismatch/run.sh
studies/bias/im3_extremes/run.sh
studies/bias/trim_bench/run.sh
studies/bias/trim_mismatch/run.sh [design | contributors | options | all]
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

op_mismatch runs benches/op.sp at trim codes 12 and 15 on 200 mismatch samples at tt and at ss_hot, and on the nominal sample at ff_cold and at the four crossings of the crossings study (studies/crossings/README.md). SAMPLES sets the number of samples (200) and JOBS the number of parallel ngspice jobs (4). Each run also prints the device's own saturation margins, V_DS less the kit's vdss of the middle instances of M1 and M2, XM1_2 and XM2_2, and M1's current. At the specification's corners the post script benches/op.tcl adds the margins that signoff judges, from the gm/ID tables. The crossings have no tables, so they get the device's margins alone.

The run writes figures.txt, a line for each run, and prints, for each corner and code with samples, the mean and sigma of the core current, the highest sample, the mean plus three sigma, and the least device margins of M1 and M2 with their samples, followed by the nominal lines. It exits non-zero when a run or the post script fails.

## im3_extremes

im3_extremes runs benches/im3.sp and its post script at ss_hot on two samples, where the plan expects the least linearity (finding C2 of the shared design review). One is the mismatch sample of the highest core current at code 12 in op_mismatch's figures.txt, which must exist. The other is the nominal sample at code 15, where V_DS of M2 is least. It prints IIP3 and the frequency of its worst tone pair for each. It sets the code on the trim register's line of the bench and stops when that line is not found.

## trim_bench

trim_bench runs benches/trim.sp and its post script on the nominal sample at tt, ss_hot and ff_cold and at the four crossings, and on 200 mismatch samples at tt. SAMPLES sets the number of samples (200) and JOBS the number of parallel ngspice jobs (4). It writes figures.txt, a line for each run with the three figures, the currents at codes 0, 12 and 15 and the two codes of the least step, and prints the nominal lines and, over the samples, the least, mean, sigma and greatest of each figure with the count past its row's bound. It exits non-zero when a run or the post script fails, which includes a code that has not settled. Its run of 207 ngspice jobs on the committed schematic of the bias mend took 299 s on three cores.

## trim_mismatch

trim_mismatch runs benches/op.sp at ff_cold and trim code 15 on mismatch samples, on the committed design, with the kit's mismatch left on one group of devices at a time, and on five options for the bias that were weighed on the design of commit e6033fa. The argument PART chooses the runs, and without it the study runs all three parts.

| PART | cells | samples a case |
|---|---|---|
| design | the committed cells of netlist/ | SAMPLES (200) |
| contributors | the committed cells with mismatch on one group | CONTRIBUTOR_SAMPLES (40) |
| options | the cells of e6033fa in options/cells.spice, changed by each option | SAMPLES (200) |

The contributors part appends `mm_ok=0` to every sg13_lv_nmos and sg13_lv_pmos instance outside the group. Instance names are matched by their start within the cell, so that split devices such as XMB_1 still belong to their group. The study prints the instances that each group keeps and stops when a group matches none. The buffer's devices keep no mismatch in any group, and the resistors and capacitors keep theirs in every group.

| group | instances that keep their mismatch |
|---|---|
| replica | those of lna_core whose names start with XMB or XMC, MB and its cascode |
| input | those of lna_core whose names start with XM1 or XM2 |
| nmos_mirror | every sg13_lv_nmos instance of lna_bias |
| pmos_mirror | every sg13_lv_pmos instance of lna_bias |

The options part edits a copy of options/cells.spice with sed for each option and stops when an expression changes nothing. It includes options/package.spice, the package model of e6033fa, and the working tree's inductor2.lib and trim_register.lib, and it stops when models/inductor2.lib no longer matches that of e6033fa.

| option | change |
|---|---|
| as_built | none |
| replica_split | XMB as XMB1 and XMB2 of one 4.25 um finger each, and XMC as XMC1 and XMC2 of one 2.555 um finger each |
| input_split | XM1 as XM1A, XM1B and XM1C of 20, 54 and 20 fingers, the runs that the layout draws |
| both_splits | replica_split and input_split together |
| larger_replica | XMB and XMC as four single fingers each, and XPB of lna_bias from 20 to 40 fingers, so that M1 over MB is 23.5 and I1 stays |
| lower_reference | XMR and its switch XSR from 34 to 35 units, which lowers every code's current by 34/35 |

The kit draws each instance's mismatch in the order of the netlist, so a change that adds instances moves the draws of every later device. Sample N of one option is therefore not the same die as sample N of another, and the options compare by their spread alone.

JOBS sets the number of parallel ngspice jobs (4). The run writes figures.txt, a line for each run with the case, the sample and the core and buffer currents. It prints, for each case, the count of samples and, for the core and the buffer current, the mean, the sigma, the highest sample with its number and the mean plus three sigma, in mA. It exits non-zero when a run fails or its log lacks a current. Its whole run on the committed schematic of the bias mend, 1560 ngspice jobs, took 121 s with four jobs, of which the options part takes about 97 s.

The figures of op_mismatch and im3_extremes, with the runs that made them, are in doc/design.rst under Operating point, those of trim_bench under Trim, and those of trim_mismatch in doc/trim_bench.rst.

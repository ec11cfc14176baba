# Second review studies

These testbenches are the stand-ins behind the three cases S1 to S3 in the section "Cases of the second review" of the design review. Each is a small circuit built from the PDK's transistor models with ideal sources and mostly ideal passives, not the lna_uwb block, so its absolute figures describe the stand-in and not the design.

| folder | case | question | ngspice runs | time |
|---|---|---|---|---|
| case1_src_bond_wire | S1 | what a bond wire between the src pad and the off-chip L_s does to the match and the gain | 13 | 3 s |
| case2_vb2_branch | S2 | whether the planned Vb2 branch holds 0.3 V across M1 under mismatch, and a branch that does | 154 | 34 s |
| case3_trim_current | S3 | how far the binary trim mirror spreads I1, and what that leaves of the 8 mA budget at code 15 | 135 | 28 s |

The times are wall-clock for each runner alone on one core of the development machine. The whole set takes about 65 s.

## Running a study

Each folder holds its decks, its fixed includes and one runner. From the top of the repository:

```
studies/second_review/case1_src_bond_wire/run.sh
studies/second_review/case2_vb2_branch/run.sh
studies/second_review/case3_trim_current/run.sh
```

A runner needs PDK_ROOT and sets PDK=ihp-sg13g2 itself. It clears its run folder, build/studies/ followed by the study's folder name, and copies the PDK's ngspice .spiceinit and the decks into it. There it runs ngspice one job at a time with one thread, through `set num_threads=1` added to the copied .spiceinit, keeps every log and every generated include, and prints the result table on standard output. It exits non-zero when an ngspice run fails or when a log lacks a figure that the table needs. A run folder belongs to one runner, so a study is not started twice at once, while different studies may run side by side.

Mismatch samples use the seeds 1 to 30 in case 2 and 1 to 40 in case 3. The runner writes each seed as `.option seed=N` into the include seed.inc. With the ngspice 45 installed here, `ngspice -D rndseed=N` gave different draws on two runs with the same N, while the option in an included file gave the same draws every time.

## Case 1, src bond wire

The stand-in input stage is M1 (340 um in 68 fingers) under its cascode M2 (240 um in 48 fingers) on an 80 ohm load at 1.2 V, at mos_tt and 27 C. A 50 ohm source drives M1's gate through L_g, a 50 fF pad and a 100 pF DC block. The src pad (50 fF) returns to ground through the bond wire and the off-chip L_s, whose series resistance gives a Q of 30 at 4 GHz. Where the case has feedback, R_f of 1.5 kohm in series with 10 pF runs from M2's drain to M1's gate. The deck finds the gate voltage that gives 6.7 mA in a copy of M1 at a V_DS of 0.3 V, sets Vb2 for 0.3 V at M1's drain, and retunes L_g for resonance at 4 GHz before it reads the AC points.

One src wire is 1 nH with 0.1 ohm, and n wires in parallel are entered as L/n and R/n. An inductance of 1e-15 H stands for a missing element, and an R_f of 1e12 ohm is printed as open.

| column | meaning |
|---|---|
| L_wire | bond wire inductance from the src pad |
| L_ext | off-chip L_s below the wire |
| R_f | feedback resistor |
| I1 | supply current of the stage, which is the drain current of M1 |
| L_g | gate inductor after the retuning |
| R_in | real part of the input impedance at 4 GHz |
| S11 | input reflection at 3.1, 4 and 5 GHz |
| gain | 20 log10(2 v(out)/v_s), the gain to M2's drain from the matched input voltage, at 3.1, 4 and 5 GHz |

Result of run.sh of case1_src_bond_wire, tt:

```
case                         L_wire L_ext   R_f    I1    L_g  R_in     S11     S11     S11    gain    gain    gain
                                 nH    nH   ohm    mA     nH   ohm    3.1G      4G      5G    3.1G      4G      5G
no_wire                        0.00  0.35  open  6.54  2.625  31.2   -7.38  -12.70   -8.28   19.13   17.50   15.03
one_wire                       1.00  0.35  open  6.48  4.587  61.6   -9.16  -19.68   -8.71   14.50   12.91   10.55
two_wires                      0.50  0.35  open  6.51  3.552  56.6  -10.56  -24.17  -11.13   16.40   14.59   12.36
four_wires                     0.25  0.35  open  6.52  3.017  46.6  -10.13  -29.10  -11.05   17.65   15.86   13.55
four_wires_ext_0n1             0.25  0.10  open  6.64  2.603  31.6   -7.52  -12.94   -8.45   19.22   17.57   15.11
wire_only                      1.00  0.00  open  6.64  3.899  60.7  -10.23  -20.31  -10.61   15.80   14.03   11.81
feedback_ls_0n1                0.00  0.10  1500  6.65  2.454  27.8   -9.41  -10.90   -6.06   18.60   17.92   16.03
feedback_ls_0n2                0.00  0.20  1500  6.61  2.449  36.0  -10.90  -15.74   -8.37   18.05   17.22   15.42
feedback_ls_0n35               0.00  0.35  1500  6.54  2.543  48.2  -11.95  -34.70  -11.37   17.22   16.19   14.47
feedback_four_wires            0.25  0.35  1500  6.52  2.936  66.7  -10.88  -16.90  -12.88   15.98   14.73   13.06
feedback_four_wires_ext_0n1    0.25  0.10  1500  6.64  2.516  48.7  -12.07  -37.66  -11.59   17.31   16.27   14.55
feedback_wire_only             1.00  0.00  1500  6.64  3.963  83.9   -8.37  -11.94  -11.15   14.31   13.02   11.37
feedback_one_wire              1.00  0.35  1500  6.48  4.771  83.8   -7.42  -11.96   -9.19   13.05   11.91   10.07
```

## Case 2, Vb2 branch

The stand-in bias takes 50 uA into a PMOS diode of 6 um. An 18.6 um PMOS output feeds MB (8.5 um) through its cascode (6 um) on Vb2, and M1 (340 um) sits on MB's gate through 10 kohm under M2 (240 um) with an rppd load of w 10 um and l 2.9 um. A third PMOS output, of width wfeed, feeds the Vb2 branch, which is a diode-connected M2 replica of 6 um over a lower device. All PMOS and NMOS devices are at L 0.13 um.

| variant | lower device of the Vb2 branch | tuned width |
|---|---|---|
| plan | MB replica of 8.5 um with its gate on MB's gate | wfeed, from 18.6 to 30 um |
| fix | NMOS of width wlow with its gate on Vb2, so that it works in triode | wlow, from 0.5 to 10 um, with wfeed at 18.6 um |

The runner first tunes each variant for 0.300 V across M1 at tt without mismatch, by 14 steps of bisection on its tuned width, and rounds the width to four significant figures. It then runs the plan with wfeed equal to the 18.6 um of MB's feed, untuned, at both corners. Last, it runs each variant at each corner without mismatch and for every seed.

| corner | models | resistors | supply | temperature |
|---|---|---|---|---|
| tt | mos_tt, and mos_tt_mismatch for the samples | res_typ | 1.2 V | 27 C |
| ss_hot | mos_ss, and mos_ss_mismatch for the samples | res_wcs | 1.14 V | 85 C |

In the tables, margin1 and margin2 are V_DS less V_dsat of M1 and M2, and gain is the voltage gain at 4 GHz from M1's gate to M2's drain. Sigma is the sample standard deviation over the seeds.

Result of run.sh of case2_vb2_branch, tt and ss_hot, seeds 1 to 30:

```
tuned at tt, nominal: wfeed 25.23 um in the plan, wlow 0.8012 um in the fix

plan with the feed equal to I_B, nominal
  corner      vb2 mV   vds1 mV   vds2 mV vdsat1 mV     i1 uA   gain dB
  tt          671.46     58.81    602.64    231.42   6542.69     -6.60
  ss_hot      693.56     59.22    545.01    233.66   5927.53     -7.03

plan tt: 30 samples
  vb2      nominal    958.56  min    807.53  max   1082.37  sigma    71.63 mV
  vds1     nominal    300.06  min    169.48  max    424.41  sigma    64.64 mV
  vds2     nominal    345.78  min    282.85  max    458.33  sigma    53.38 mV
  margin1  nominal    109.98  min    -29.61  max    245.04  sigma    69.21 mV
  margin2  nominal    137.78  min     71.35  max    253.78  sigma    55.81 mV
  i1       nominal   6732.39  min   5831.14  max   7759.10  sigma   436.55 uA
  gain     nominal     10.61  min      8.25  max     10.97  sigma     0.63 dB
  M1 below vdsat in 2, M2 below vdsat in 0, gain loss from nominal up to 2.36 dB
plan ss_hot: 30 samples
  vb2      nominal    948.64  min    841.48  max   1029.81  sigma    47.80 mV
  vds1     nominal    269.05  min    177.76  max    357.14  sigma    44.19 mV
  vds2     nominal    309.88  min    259.97  max    383.99  sigma    34.74 mV
  margin1  nominal     73.04  min    -24.80  max    170.44  sigma    47.94 mV
  margin2  nominal     96.79  min     39.29  max    171.89  sigma    36.99 mV
  i1       nominal   6207.50  min   5399.78  max   6878.16  sigma   353.13 uA
  gain     nominal      9.88  min      8.05  max     10.18  sigma     0.51 dB
  M1 below vdsat in 3, M2 below vdsat in 0, gain loss from nominal up to 1.83 dB
fix tt: 30 samples
  vb2      nominal    958.51  min    928.75  max    978.47  sigma    11.88 mV
  vds1     nominal    300.02  min    276.19  max    326.10  sigma    12.16 mV
  vds2     nominal    345.82  min    272.50  max    400.63  sigma    31.23 mV
  margin1  nominal    109.94  min     85.96  max    143.79  sigma    14.68 mV
  margin2  nominal    137.82  min     52.20  max    201.83  sigma    36.26 mV
  i1       nominal   6732.38  min   5801.37  max   7800.81  sigma   448.82 uA
  gain     nominal     10.39  min      9.85  max     10.78  sigma     0.23 dB
  M1 below vdsat in 0, M2 below vdsat in 0, gain loss from nominal up to 0.54 dB
fix ss_hot: 30 samples
  vb2      nominal    985.84  min    963.52  max   1000.88  sigma     8.80 mV
  vds1     nominal    299.76  min    281.42  max    322.20  sigma    10.06 mV
  vds2     nominal    278.48  min    222.58  max    330.22  sigma    26.57 mV
  margin1  nominal    104.94  min     83.75  max    134.36  sigma    12.59 mV
  margin2  nominal     63.67  min     -2.45  max    125.11  sigma    31.42 mV
  i1       nominal   6215.14  min   5394.38  max   6910.93  sigma   364.12 uA
  gain     nominal      9.87  min      9.39  max     10.08  sigma     0.16 dB
  M1 below vdsat in 0, M2 below vdsat in 1, gain loss from nominal up to 0.49 dB
```

## Case 3, trim current

The stand-in mirror takes 50 uA into an NMOS diode of 34 unit devices of 5 um. Twenty-two units are always on, and legs of 1, 2, 4 and 8 units stand behind NMOS switches of 5 um at L 0.13 um for each unit. Their sum enters a PMOS diode of width wdiode, and two PMOS outputs of width wout feed MB with its cascode and the Vb2 node, which an ideal source holds at 0.9585 V. MB (8.5 um) biases M1 (340 um), which sits under M2 (240 um) on an 80 ohm load at 1.2 V. The ideal_ib variant replaces the mirror with an ideal I_B into MB.

| variant | L of the mirror | wdiode | starting wout or I_B |
|---|---|---|---|
| mirror_l013 | 0.13 um | 6.0 um | 18.6 um |
| mirror_l050 | 0.5 um | 23.1 um | 71.5 um |
| ideal_ib | | | 156 uA |

The runner scales wout, or I_B, four times by 6.70 mA over the simulated I1 at code 12, at tt without mismatch. The runs use the final value at five significant figures, and the table prints it at four. It then runs the nominal case and 40 mismatch samples (mos_tt_mismatch, 27 C). Each run reads code 12, then code 15 with trim0 and trim1 switched on, or with I_B raised by 37/34. The core figures are the whole supply current from vdd, which holds I1 and the mirror, MB and feed branches.

The lines below the samples are arithmetic on these figures. The plan lines take an I1 of 6.5 or 6.8 mA at code 12, a reference branch of 0.3 or 0.5 mA, and a sigma of 4 % on I1 at code 15. The share of dice over 8 mA is the normal tail beyond the margin, and a 20-sample row fails when any one of 20 samples lies over 8 mA. The mirror lines take the nominal ratio of I1 at code 15 to I1 at code 12, the nominal reference current (core current less I1 at code 15), and the sample sigma of the core current at code 15. The 3-sigma ceiling is 8 mA/(1 + 3 sigma), and the largest I1 at code 12 follows from it. The last line scales the sigma of I1 in the ideal_ib run as one over the square root of MB's area, down to 1.5 %.

Result of run.sh of case3_trim_current, tt, seeds 1 to 40:

```
mirror_l013: wout 12.75, 40 samples
  i1_12    nominal  6.700  mean  6.631  sigma 0.491 mA (7.40 %)  min  5.839  max  7.775
  i1_15    nominal  7.138  mean  7.073  sigma 0.515 mA (7.28 %)  min  6.259  max  8.291
  core_12  nominal  7.055  mean  6.983  sigma 0.508 mA (7.28 %)  min  6.166  max  8.176
  core_15  nominal  7.518  mean  7.451  sigma 0.534 mA (7.16 %)  min  6.606  max  8.724
  core current above 8 mA at code 15 in 5 of 40
mirror_l050: wout 47.85, 40 samples
  i1_12    nominal  6.700  mean  6.684  sigma 0.320 mA (4.78 %)  min  6.117  max  7.346
  i1_15    nominal  7.202  mean  7.186  sigma 0.333 mA (4.64 %)  min  6.591  max  7.874
  core_12  nominal  7.083  mean  7.065  sigma 0.322 mA (4.56 %)  min  6.498  max  7.743
  core_15  nominal  7.615  mean  7.598  sigma 0.336 mA (4.42 %)  min  7.001  max  8.301
  core current above 8 mA at code 15 in 8 of 40
ideal_ib: ibias 159.2, 40 samples
  i1_12    nominal  6.700  mean  6.814  sigma 0.299 mA (4.39 %)  min  6.351  max  7.560
  i1_15    nominal  7.264  mean  7.381  sigma 0.311 mA (4.21 %)  min  6.901  max  8.157
  core_12  nominal  6.859  mean  6.973  sigma 0.299 mA (4.29 %)  min  6.510  max  7.719
  core_15  nominal  7.437  mean  7.555  sigma 0.311 mA (4.12 %)  min  7.074  max  8.330
  core current above 8 mA at code 15 in 3 of 40

code 15 factor 1.0882
I1 6.5 mA, reference 0.3 mA: code 15 I1 7.074, total 7.374, margin 0.626 mA = 2.21 sigma, dice over 8 mA 1.3 %, 20-sample row fails 24 %
I1 6.5 mA, reference 0.5 mA: code 15 I1 7.074, total 7.574, margin 0.426 mA = 1.51 sigma, dice over 8 mA 6.6 %, 20-sample row fails 74 %
I1 6.8 mA, reference 0.3 mA: code 15 I1 7.400, total 7.700, margin 0.300 mA = 1.01 sigma, dice over 8 mA 15.5 %, 20-sample row fails 97 %
I1 6.8 mA, reference 0.5 mA: code 15 I1 7.400, total 7.900, margin 0.100 mA = 0.34 sigma, dice over 8 mA 36.8 %, 20-sample row fails 100 %
I_ref 50 uA, G 4, N 40 at code 12: I1 8.00 mA
mirror L 0.13 um: code 15 total 7.518 mA, margin 0.89 sigma, dice over 8 mA 18.5 %, 3-sigma ceiling 6.585 mA, code 12 I1 at most 5.82 mA
mirror L 0.5 um: code 15 total 7.615 mA, margin 1.14 sigma, dice over 8 mA 12.6 %, 3-sigma ceiling 7.063 mA, code 12 I1 at most 6.19 mA
MB area for 1.5 %: 8.6 x, width 73 um, N 4.7, I_B 1.43 mA
```

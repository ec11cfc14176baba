# Temporary bias study

op_point runs the committed schematic of lna_uwb, with its temporary bias cell lna_bias, in the package model at tt, ss_hot and ff_cold, fed as the sp bench feeds it: 50 uA into iref, the trim pins at code 12 and 50 ohm on both ports. It prints the core current (into vdd, plus iref), I1 (M1's drain current), the buffer's current and V_DS of M1 and M2. The sp bench prints no currents, and the op bench comes with the bias issue, so this study gives the operating point behind doc/design.rst until then.

```
studies/temporary_bias/op_point/run.sh
```

The runner uses studies/study.sh, as the second review's studies do: it needs PDK_ROOT, clears build/studies/op_point, runs ngspice once a corner with one thread, and exits non-zero when a run fails or a figure is missing. The deck includes netlist/, models/package.spice and models/inductor2.lib from the repository, so it follows the committed schematic. The three runs take under a second.

| corner | core current | I1 | buffer current | V_DS of M1 | V_DS of M2 |
|---|---|---|---|---|---|
| tt | 6.660 mA | 6.305 mA | 3.181 mA | 0.288 V | 0.507 V |
| ss_hot | 6.267 mA | 5.932 mA | 2.842 mA | 0.271 V | 0.450 V |
| ff_cold | 7.099 mA | 6.722 mA | 3.548 mA | 0.288 V | 0.582 V |

These figures are from the run on the schematic of the change that mended the stability over mismatch.

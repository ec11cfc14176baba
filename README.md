# Lysq

Lysq is a Tcl sizing tool for the resistive shunt-feedback cascode low-noise amplifier of "An Ultra-Wideband CMOS Low Noise Amplifier for 3–5-GHz UWB System" (Kim et al.), retargeted to IHP SG13G2. From a design specification it sizes each device, realises every resistor and capacitor in the kit's devices, writes the schematic as SPICE subcircuits, and drives the KLayout generator that draws the layout from the same sizes. The first release is one LNA, `lna_uwb`, for 3.1 to 5 GHz at 1.2 V that passes `signoff run` after extraction.

The block is a schematic of seven cells: the gain core (`lna_core`, the cascode M1 and M2 with the bias replica of M1 and its cascode), the feedback network (`lna_feedback`, R_f in rppd and C_f in cap_cmim), the load (`lna_load`, R_load and an inductor2), the 50 ohm source-follower buffer (`lna_buffer`), the damped decoupling of each supply (`lna_decoupling`) and the bias (`lna_bias`), a binary trim mirror of iref with the triode Vb2 branch. The gain core and the feedback network are drawn and pass drc, lvs and pex. Lysq sizes the whole block from gm/ID tables of the kit's transistor, predicts the input Q, S11, S21 and the gain budget stage by stage, and compares them with ngspice. It models the kit's resistors and MIM capacitors, derives a lumped model of the kit's inductor2 PCell, which the kit leaves without one, and writes the package model with its coupled bond wires. The sp bench measures S11, S21, the band edges, S22, S12 and mu on the schematic at every corner, and mu and S21 over mismatch samples. The noise bench measures the noise figure and the im3 bench the input third-order intercept, both on the schematic at every corner. The op bench measures the core and buffer currents and the saturation margins of M1 and M2, at every corner and over mismatch samples. The trim bench loads every trim code through a model of the trim register and measures the least step, the range and the largest core current. Every part and row that is not built or not met stands in signoff/pending with its reason.

## Set-up

| need | where it comes from |
|---|---|
| Tcl 8.6 and tcllib | Debian packages tcl and tcllib; .ci/run installs them when they are missing |
| GNU make | Debian package make |
| GNU patch | Debian package patch, with which tests/register.test applies its deliberate test bugs to copies of the register; .ci/run installs it when it is missing |
| KLayout, Magic, Netgen, ngspice | the machine image |
| IHP SG13G2 PDK | the machine image, under PDK_ROOT |
| `signoff` | the machine's sign-off command, which the project needs and does not ship |

Two commands build and check everything:

| command | what it does |
|---|---|
| `make` | sizes the cells, writes the schematics, layouts, the layouts' pictures and the project's own extraction of lna_load into build/, and runs `signoff run signoff/lna_uwb.toml` on them |
| `make test` | runs the tcltest suite, which ends with the line `N passed, N failed` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending, and `SIGNOFF FAIL` means that something failed that is not on that list. The Makefile sets PDK=ihp-sg13g2 and KLAYOUT_PATH for the kit's PCells itself. `signoff run` also applies each [[fault]] of signoff/lna_uwb.toml, a deliberate test bug under tests/faults/, to a copy of the project, rebuilds the committed views there with `make schematic-update`, and passes the fault only when the row that it names fails. undamped_decoupling must fail the stability row, open_feedback_resistor the s11 row and swapped_trim_bits the trim_steps row.

Lysq uses tcllib's json::write for sizes.json. The plan also names tcllib's cmdline and math, which this slice does not need yet.

## Using Lysq

| command | result |
|---|---|
| `bin/lysq size designs/lna_uwb/spec.tcl` | sizes the block, prints the size table, the paper's Q_NB and Q_WB, the predicted input Q, S11 and S21 at 11 points of the band at every corner, the load, buffer and decoupling, the gain budget, the bias with I1 from the mirror's ratios at trim codes 0, 12 and 15, and the predicted core current's mean and sigma over mismatch at those codes at every corner, and writes build/lna_uwb/sizes.json; it reads the kit's mismatch parameters under PDK_ROOT |
| `bin/lysq verify designs/lna_uwb/spec.tcl` | simulates the sized network in ngspice at every corner with an ideal bias and prints the simulated Q, S11 and S21 beside the prediction; it exits non-zero when Q or S11 misses the stated error |
| `signoff sim signoff/lna_uwb.toml sp --schematic` | runs the sp bench on the schematic at every corner and prints its figures |
| `signoff sim signoff/lna_uwb.toml noise --schematic` | runs the noise bench on the schematic at every corner and prints the worst noise figure in the band and its frequency |
| `signoff sim signoff/lna_uwb.toml im3 --schematic` | runs the im3 bench on the schematic at every corner and prints IIP3 for each side of each tone pair with the level it was read at and the steps down taken, and the worst IIP3 with its tone pair |
| `signoff sim signoff/lna_uwb.toml op --schematic` | runs the op bench on the schematic at every corner and over 20 mismatch samples at each, and prints the core and buffer currents and the saturation margins of M1 and M2 |
| `signoff sim signoff/lna_uwb.toml trim --schematic` | runs the trim bench on the schematic at every corner and over 20 mismatch samples at each, and prints the least step, the range and the largest core current |
| `bin/lysq characterize` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of signoff/lna_uwb.limits.toml and writes the gm/ID tables into data/ |
| `bin/lysq netlist designs/lna_uwb/spec.tcl` | writes one SPICE subcircuit a cell into netlist/ |
| `bin/lysq package designs/lna_uwb/spec.tcl` | writes the package model into models/package.spice |
| `bin/lysq inductor --l 2.4n --f0 3.94e9 --dmax 250u` | prints the inductor2 geometry with the best Q at f0 for that L within that outer diameter, with its L, R, Q, self-resonance and DC resistance |
| `bin/lysq help` | lists the commands |

The specification is a Tcl file of `spec` entries (band edges in Hz, source resistance in ohm, supply in V, core current budget in A) and `designer` entries. These give the finger widths, the widths of the cascode and the follower, C1, C_f, R_f's and R_load's widths, the gain target in dB at ss_hot, the largest diameter of the load's inductor, the buffer's current, the plain decoupling capacitance, and the count, length and pitch of the src downbonds. Lysq chooses I1, M1's width, R_f, R_load, L_load, the totals of L_g and L_s and the rest of the block itself (doc/sizing.rst). The specification is run in a safe interpreter. A missing, garbled, zero or negative entry stops Lysq with a message that names the file, the line and the entry, and nothing is written. So does a band that no R_f, L_g and L_s can match, with the best S11 reached and the values that gave it.

After sizing, `bin/lysq size` holds its own prediction to the specification. The s11 and s21 rows of signoff/lna_uwb.limits.toml are checked at every corner against the worst of the band's predicted points, and the least predicted S21 at ss_hot must lie within 0.5 dB of the gain target on either side. The core current's predicted mean plus three sigma at codes 0, 12 and 15 must fit the core_current row at every corner, and the sizing lowers I1 until it does (doc/sizing.rst, Core current over mismatch). sizes.json is written first, so that the designer can look at the sizes of a design that misses. Then each miss is printed on a line of its own that begins with `miss:` and names the row, the corner, the predicted figure and the bound, and a summary line follows. A missed figure is printed with two decimal places, or with as many more as it takes to stand past its bound, so that 9.996 dB under a 10 dB row reads 9.996 and never 10.00. Lysq predicts only the s11 and s21 rows and the core current before ngspice runs. The other rows of the specification are left to the benches under `signoff run`, as the table below shows.

| rows | judged by |
|---|---|
| s11, s21 and the gain target | Lysq's prediction at 11 points of the band at every corner, then the sp bench |
| core_current at codes 0, 12 and 15 with three sigma | Lysq's prediction from the kit's mismatch parameters, then the op and trim benches |
| band_low, band_high, s22, s12, stability, s21_mismatch, stability_mismatch | the sp bench |
| nf | the noise bench |
| iip3 | the im3 bench |
| core_current, buffer_current, core_current_mismatch, buffer_current_mismatch, m1_saturation, m2_saturation | the op bench and its post script |
| trim_steps, trim_range, trim_max_current, trim_max_current_mismatch, trim_steps_mismatch, trim_range_mismatch | the trim bench and its post script |
| track_s11, track_q | the track bench, not built yet |

The exit status of `bin/lysq size` tells the cases apart.

| exit status | meaning |
|---|---|
| 0 | the block is sized, sizes.json is written, and every checked row and the gain target are met |
| 1 | an error, such as a specification that cannot be read or sized, and nothing is written |
| 2 | no command was given, and the usage text is printed |
| 3 | the block is sized and sizes.json is written, but the prediction misses a checked row at some corner, the gain target or the core current's budget |

The committed schematics under netlist/, designs/lna_uwb/sizes.json and models/package.spice are generated. `make schematic-update` renews them, and sign-off compares them with the ones that `make` has just built. The layout pictures under doc/layout/ are generated as well: `make picture-update` renews them from the layouts, and sign-off compares them with the ones that `make` has just drawn. The package model is a SPICE library and takes the schematics' extension, because sign-off reads a committed .lib as Liberty. tests/package.test also compares it with a fresh build. models/inductor2.lib is written by hand, and tests/inductor.test holds it to Lysq's own model. Its instances give l0, the spiral's low-frequency inductance, which Lysq computes by Greenhouse's sum and the netlist writer puts on the instance in netlist/lna_load.spice, because no closed form in the library holds it. models/trim_register.lib, the XSPICE model of the trim register that the benches drive the trim pins from, is written by hand too, and tests/register.test checks it. The gm/ID tables under data/ are generated by `bin/lysq characterize`, which `make` does not run, and tests/table.test holds points of them to a fresh ngspice run.

## Repository

| path | contents |
|---|---|
| bin/lysq | command-line entry |
| lib/lysq/ | the Tcl package: the paper's equations, the specification reader, the kit's passives, the gm/ID tables, the input model and its sizing, the ngspice comparison, the bias and the prediction of its current over mismatch, cell sizing, the netlist writer, reports, the package model, the inductor2 model with the Greenhouse sum that gives its l0, and its independent check (the drawn spiral's centre line, Greenhouse's partial inductances and the strip's filament solution), the two-tone measurement of the im3 bench, the saturation margins of the op bench and the trim figures of the trim bench |
| data/ | the gm/ID tables, one a corner and bias (generated by `bin/lysq characterize`) |
| models/ | inductor2.lib, package.spice (generated) and trim_register.lib, which every bench includes through signoff/lna_uwb.toml |
| benches/ | sp.sp, the sp bench (doc/sp_bench.rst), noise.sp, the noise bench (doc/noise_bench.rst), im3.sp, the im3 bench, with its post script im3.tcl (doc/im3_bench.rst), op.sp, the op bench, with its post script op.tcl (doc/op_bench.rst), and trim.sp, the trim bench, with its post script trim.tcl (doc/trim_bench.rst) |
| designs/lna_uwb/ | spec.tcl (inputs) and sizes.json (generated) |
| netlist/ | the schematic of each cell (generated) |
| layout/ | the KLayout generator of the cells: lna_uwb.py, its entry, one module a cell, records.py, which reads sizes.json, and devices.py, the drawing helpers; picture.py, which draws a cell's layout as the SVG picture in doc/layout/; strip_spiral.py and extract.tcl, which make the project's own extraction of a cell that holds an inductor2 (`make extraction`); and inductor_polygons.py, which writes the shapes of the kit's inductor2 PCell for the model's check |
| signoff/ | lna_uwb.toml, the locked limits lna_uwb.limits.toml and the open items in pending |
| tests/ | all.tcl, the *.test files, cases/ (inputs written here, among them the sizing cases of the tracking test), fixtures/ (taken from elsewhere), faults/ (deliberate test bugs, applied to copies only, by signoff for the [[fault]] entries and by tests/register.test for the register's three) and misses (cases known to fail) |
| doc/ | design.rst (the block, its cells and their layouts, the current density, gain budget and schematic figures), layout/ (the cells' pictures, generated by `make picture-update`), sizing.rst (the tables, the sizing and the model), tracking.rst (the model against ngspice), sp_bench.rst, noise_bench.rst, im3_bench.rst, op_bench.rst, trim_bench.rst, inductor_model.rst, package_model.rst and design_review.rst (the review findings and the rules they set) |
| studies/ | stand-in testbenches behind the second review's cases, the runs that found and mended the stability loop of the third review, studies/crossings/, the runs of the benches at the crossings of the specification's ranges, and studies/bias/, the op bench over 200 mismatch samples and at the crossings, the im3 bench on the bias's extremes, the trim bench at the crossings and over 200 samples, and the mirror's unit devices, and studies/inductor/check, the inductor2 model against the Greenhouse sum on the drawn spiral and the filament solution of its strip, and the design's inductor at the corners' metal |
| .ci/run | CI |

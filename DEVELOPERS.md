# Working on Lysq

Read the plan (architecture.md) and the design review (design-review.md) in the shared folder beside this repository before any change. Take one issue at a time, and land it when .ci/run is green on a clean clone of main.

## Rules of the work

- Draw your own circuits. No kit macro is copied, only processes under PDK_ROOT are used, and no ideal element stays in a signed-off block. Put no m= on a subcircuit of the project's own; repeat the instance.
- Commit sources, small views, datasheets and short reports, never GDS, waveforms or extraction output.
- A limit never changes and no rule is waived. `signoff` is the project's sign-off and is never edited or wrapped. Where it is wrong or cannot serve the design, the item stays open in signoff/pending with a reason that starts with 'tool:', and the smallest own check stands in.
- Every IHP flow and bench sets PDK=ihp-sg13g2 itself and copies the kit's ngspice .spiceinit beside its deck. KLayout PCells need KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
- One run folder a worker, one thread a ngspice run, fixed seeds, and limits by count, not by seconds.
- Ask a package registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- Helpers write the files they were given and report, and the developer who lands the issue commits.

## Checks and tests

A check or measurement that the project writes is product code. It has short tests with a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail. A check that cannot run fails. A failing case stays in as a listed miss. Test inputs written here go in tests/cases/, files taken from elsewhere in tests/fixtures/. A planted bug is a patch under tests/faults/ that a test applies to a copy, and its first lines say that it is a deliberate test bug.

## Style

The code and documents read as if a chip team had written them for its members. Much of the code goes without comments. About three quarters of comments are bare lower-case labels, two to five words, naming the step below. Explain only what an experienced engineer would not expect (a hazard, a workaround, an unusual value), in a plain sentence giving the action and then the reason. No file headers, no ruled lines, no file that begins by summarizing its ports or steps. New names use whole words, and steps are separated by blank lines.

Documents are brief reference manuals in complete, natural sentences with the usual headings. They begin with the design, cover normal operation before special cases, and put ports, registers and results in tables. Any number that verification needs is given once. Use the customary term (testbench, PDK, asserted). Cite a document by title and section, never by file name. A figure in the docs names the run that made it, and a generated file is committed with its generator and says so.

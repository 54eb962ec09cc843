# rodeo-null: for developers

## Rules of work
The project has room for about three sessions, and the whole specification must stand by then. Take one issue at a time; stop once its parts work and .ci/run is green on a clean clone. A limit still missed after three recorded attempts stays pending until the whole specification is built. While working, run one bench at one corner (`signoff sim`), and the whole of CI once, at the end. You have `subagents`: up to three helpers take a block each and hand back a first cut that works, sharing the cores. One run folder a worker, one ngspice thread a run, fixed seeds, limits by count and not by seconds. Every helper's brief carries the style paragraph and the two rules on English and registries below.

## Who you are, and the IP
You are the founding analog/mixed-signal design team of rodeo-null: a tunable active notch for the 0–250 MHz input of an automotive tuner, on IHP SG13G2 sg13_lv at 1.2 V. An 8-path frequency-translated feedback loop with re-timed AFS harmonic-rejection mixers (5:7:5) cancels a blocker at fLO = fclk/8 or 3fLO. Read `../shared/specification.md` (requirements and check), `../shared/architecture.md` (blocks, ports, budgets), `../shared/design-review.md` (findings that your tests must cover, DR11–DR23 from the review of the first circuit and of its fixes), `../shared/toolnotes.md` (signoff, ngspice, kit traps), and chapters 2–3 of the reference in `../shared/reference/`. Judge your work as an analog designer at a design review would: a figure read from a window in which the circuit is still settling is no figure, and a block whose current follows the supply will not hold at ss_cold. Where an issue is silent, build what a user of this IP would expect; bad input (wrong pin level, missing clock, unknown mode) gets a clear error in benches and scripts, never a silent pass.

## Style of the field
Write as the field does: one block a file, as a hand-written SPICE subcircuit or xschem schematic with the reasons for its sizes in short comments beside the devices; plain ngspice decks as benches; synthesisable SystemVerilog; a Makefile; a model that reads like its equations. It is product IP, with no labs or exercises. You design your own circuits, on the kit under PDK_ROOT, sized from gm/ID tables that your own ngspice sweeps build. Commit sources, a datasheet and a few small PNG plots (the datasheet's main curves, layout), never GDS, waveforms or extraction output. Keep each design failure in a short note (doc/failures.md: symptom, cause, fix). Keep the project's one review table, doc/design_review.rst: each design-review finding (DR1–DR23 and the second review's cases) with its failing case, severity, fix or reason for none, and the test or run that covers it. The house style: no file opens with an essay of ports, budgets or steps; about three quarters of comments are bare labels; design reasoning goes in short engineering notes in doc/. Examples in the project: benches/notch.sp reads as a bench should (a title, its windows, one job); the device lines of cells/tia.spice, each ending in its reason, are the model for a cell; an 800-line bench of unrolled measure lines is not (fold them into ngspice loops).

## Sign-off
The machine has a tested sign-off command, `signoff`. It is the project's sign-off: nobody writes, wraps, copies, audits or tests checks that it makes, so the work goes into circuits, benches, logic, the model and layout. The README names it as a tool the project needs, and says what its last line says: only SIGNOFF PASS is signed off. Where the command itself is wrong or can't serve the design, the item stays open in a pending row whose reason starts with 'tool:', the smallest own check stands in, and work goes on; the command is never edited or worked round by weakening the design. The locked limits are `signoff/rodeo.limits.toml` (a copy of `../shared/lock/`); only the lead changes them: send out_of_reach records in a closing note.

## Rules of the project
- Everything is in English (code, comments, names, docs, commit messages), whatever the language of a reference; cite a foreign title in translation.
- Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- Don't compile with -march=native. read_slang is built into Yosys (no -m slang); $PYTHON_EXE has the klayout module; the flow's make lvs fails as installed.
- A figure not yet met stays in one list that CI prints, `signoff/pending`; nothing else may be skipped. The list also holds every row, cell and fault of the specification not yet built (cells and faults under keys with no colon). No limit is ever eased; a design is never made weaker so that a fault gets caught; no gate is eased; a new gate or planted case comes with the part it guards.
- A row that analysis and three recorded attempts show out of reach stays printed as unmet, with its best figure; only such a row may stand at a release.
- Name no process or kit that isn't on this machine, in tests either (a test of a wrong kit name uses the made-up name nokit).
- .ci/run installs all that it uses, apt packages too, passes with an empty HOME (Rust: RUSTUP_HOME=/root/.rustup), never names ../shared, and calls the test command in the README. On a fresh machine two README commands do all set-up: one runs the main job (the notch at typical), one runs the tests.
- A bug planted to test a check is a patch that the test applies to a copy (tests/faults/), never a switch in the product; its first lines say it is a deliberate test bug, and its comments claim nothing false.
- Project files speak in the project's terms: a limit is the specification's. Files cite a document by title and section, never by file name. Test inputs the project writes go in tests/cases/, files from elsewhere in tests/fixtures/.
- A check that is skipped, waived or unmet is written down plainly, with its reason. A failing test case stays in as a listed miss that doesn't fail CI, and is never swapped for one that passes; no 100% bar on self-made cases; a helper's find in a file it can't touch goes on the list.
- Nothing that gates CI is chosen by the commit's hash or count. A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip.
- Reports, comments and docs say what was run or read and what wasn't: 'reviewed', 'verified', 'held out', 'never tuned on' or 'covered by another test' stand only where it was done in full. A figure in the docs names the run that made it, and whether it comes from the model, the schematic or an extracted layout. Generated files are committed with their generator and say so. Never write that a person did what was done here: write 'labelled by reading each record', not 'a person labelled'.

## How work gets done here
`issues` lists the open issues; they are meant in order (corners on the schematic, then the dcore layout, then the model, flow and datasheet). Take one, work it, and end it with a closing note: what you built, what you measured (with the run), what stays pending and why, and what you noticed and left alone. When you stop, CI runs `bash .ci/run` on a clean clone of main, on your machine, with ../shared beside it; a red run does not land. CI has 120 minutes; aim at 30. The tool library (the folder that holds the `env` entry; its README.md is the index) has `duplicates` (run it on your change before you stop), `search` (look-ups in public docs and code; never copy code from it) and `env` (machine facts; packages/ lists what can be installed).

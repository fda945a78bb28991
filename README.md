# lumen-hyst

lumen-hyst is a library of single-input Schmitt-trigger receivers for the pad ring of IHP SG13G2, built on the ihp-sg13g2 process kit. A receiver stands beside the kit's sg13g2_io cells, takes a slow 3.3 V signal from the pad on A and drives a 3.3 V output Y with hysteresis, and out_core carries that output into the 1.2 V core. Ring cells fill and tie the ring between them. Every cell is generated from source: the xschem schematic is the reference netlist, a KLayout Python generator draws the layout from the kit's PCells, and the kit's DRC and LVS decks, Magic extraction, ngspice and `signoff run` judge the result. Every figure in the datasheets is measured on an extracted netlist.

## 1. Set-up

The machine must carry the ihp-sg13g2 kit under `PDK_ROOT` and the tools xschem, KLayout, Magic, Netgen, ngspice and `signoff`. On a fresh machine the two commands in the next table do all the set-up. Each installs any missing Debian packages and the package with its test runner into a virtual environment inside the clone (.venv), so the system interpreter is left as it was.

| Command | Result |
|---|---|
| `make` | the main job: every cell drawn, extracted and given its LEF, characterised at both CI corners, the short sizing sweep, the comparison at typ and 27 C, `signoff run` of every configuration with the pending list and the verdict lines, and last the check of every datasheet against this run |
| `make test` | the tests |

`make` exits non-zero when a verdict is SIGNOFF FAIL, a run ends without a verdict, or a datasheet disagrees with the run. `make JOBS=N` sets the number of parallel jobs, which defaults to the cores that the process may use. On a clean clone at commit e9487bb, `taskset -c 0,1 make` with an empty HOME took 16 min 42 s of wall time and 29.4 core-min of CPU time on two cores, as `/usr/bin/time` reported it (doc/budget.rst, section 2).

`.ci/run` runs the tests and then the same steps as `make`, and it passes with an empty HOME.

## 2. Cells

The cells of the library are listed in the next table. Each is 180 um tall on sg13g2_ioSite, and the receivers and out_core share one width, so that any receiver can replace another in the ring.

| Cell | Topology | Sense | Width | Datasheet |
|---|---|---|---|---|
| st_conventional | conventional six-transistor trigger (the thesis "Design of High-Speed Low Voltage CMOS Schmitt Trigger", Section 6.1) | inverting | 20 um | [st_conventional](doc/datasheets/st_conventional.rst) |
| st_steyaert | Steyaert trigger (the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits", Section 2.2) | non-inverting | 20 um | [st_steyaert](doc/datasheets/st_steyaert.rst) |
| st_alsarawi | Al-Sarawi low-power trigger (the paper, Section 2.4), input pair on the inner rails vn and vp | inverting | 20 um | [st_alsarawi](doc/datasheets/st_alsarawi.rst) |
| out_core | output stage into the 1.2 V core: a thick-oxide inverter on iovdd, two thick-oxide inverters on vdd, a thin-oxide inverter on vdd | non-inverting | 20 um | [out_core](doc/datasheets/out_core.rst) |
| ring_filler_10 | pad-pitch filler with iovdd to iovss decoupling on thick-oxide MOS capacitors | none | 10 um | [ring_filler_10](doc/datasheets/ring_filler_10.rst) |
| ring_filler_20 | the same filler, wide | none | 20 um | [ring_filler_20](doc/datasheets/ring_filler_20.rst) |
| ring_tap | pad-pitch tie cell, substrate and n-well ties under via arrays to each rail | none | 10 um | [ring_tap](doc/datasheets/ring_tap.rst) |

The Dokic N-type, P-type and CMOS-type triggers and the Pedroni trigger of the paper are not drawn yet, and they stand in signoff/pending. The ranking of the drawn receivers for slow 3.3 V inputs is given in doc/study.rst.

The committed views are in lef/, lib/ (Liberty of the receivers and of out_core at the typ and slow corners) and verilog/. The ring cells are CLASS PAD SPACER in their LEF and have no Liberty cell, as the kit's fillers have none.

## 3. Sign-off

The project needs the `signoff` command, which is installed with the machine and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. Three configurations are signed off: signoff/receivers.toml (the receivers and the ring cells on iovdd), signoff/out_core.toml (out_core on vdd, with a 3.3 V input) and signoff/ring_segment.toml (a row of lanes, each the kit's sg13g2_IOPadAnalog, a receiver and out_core, with the ring cells between them). Each includes a locked copy of the specification's limits, which is never edited here. The verdict lines mean the following for the library.

| Verdict | Meaning |
|---|---|
| SIGNOFF PASS | Every check of the configuration passed. Only this signs the library off, and a release needs it for all three configurations. |
| SIGNOFF OPEN | Some items failed, and each of them stands in signoff/pending with its reason. The exit status is 0, but the library is not signed off and is not released while the list holds a row. |
| SIGNOFF PARTIAL | The run left checks out (`--only`), so it says nothing of the checks not run. It is never a sign-off. |
| SIGNOFF FAIL | An item failed that is not on the pending list, or a check could not run. `make` and `.ci/run` fail. SIGNOFF ERROR is the same for a configuration that cannot be read. |

signoff/pending lists every row, cell and fault of the specification that is not met yet, and `make` prints it before the verdict lines. Today it holds the four group-3 receivers with their rows and lanes, the next release's st_bodybias and esd_input, `make corners` over the five process corners, and the Dokic gate-swap fault. In `.ci/run` on a clean clone at commit e9487bb, receivers and ring_segment ended SIGNOFF OPEN, with only rows of signoff/pending open, and out_core ended SIGNOFF PASS.

## 4. Documentation

The detailed documents are listed in the next table.

| Document | Contents |
|---|---|
| [doc/datasheets/](doc/datasheets/) | one datasheet a cell, generated from the comparison and the sign-off run |
| [doc/flow.rst](doc/flow.rst) | make targets, the lumen-hyst commands, job count and progress, configurations, checks left to other levels |
| [doc/cells.rst](doc/cells.rst) | the pad-ring template, how the ring cells are drawn, adding a receiver |
| [doc/benches.rst](doc/benches.rst) | the spec benches of the receivers and out_core, the stated benches of the ring cells, hysteresis floors, second measurements |
| [doc/views.rst](doc/views.rst) | Liberty, Verilog, LEF and the committed views |
| [doc/ring.rst](doc/ring.rst) | the ring segment, the junction rows and the reversal bench |
| [doc/sweep.rst](doc/sweep.rst) | the paper's hand equations, the square-law fit and the Al-Sarawi sizing sweep |
| [doc/compare.rst](doc/compare.rst) | the comparison table, the datasheets and their check |
| [doc/study.rst](doc/study.rst) | the ranking of the receivers for slow 3.3 V inputs |
| [doc/design_review.rst](doc/design_review.rst) | findings of the design review with their fixes and runs |
| [doc/budget.rst](doc/budget.rst) | CI cost, measured and projected |

`lumen-hyst --help` lists the commands with a line on each, and `lumen-hyst COMMAND --help` gives the arguments of one. Every output goes under build/, which is never committed.

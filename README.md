# sisamp-sizer

sisamp-sizer turns a biopotential amplifier specification into sized SKY130 1.8 V devices and carries the sized circuit through schematic, layout and sign-off. Its first block is biopot_amp, a capacitively coupled amplifier for ECG and neural field potentials (`doc/biopot_amp.md`). Its cells are drawn as xschem schematics, and six small-signal testbenches let the sign-off judge every small-signal row of the specification on the schematic at every corner and over mismatch. The first cell laid out is biopot_pair, the input pair of its OTA (`doc/biopot_pair.md`), which is clean in DRC, LVS and extraction in the sign-off. The block is not signed off, since the sign-off's verdict stays SIGNOFF OPEN while items stand in the pending list.

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job on the default specification: builds the device tables of every corner (`build/tables/`), sweeps both OTA topologies and sizes biopot_amp with the winner (`build/sweep/`), and builds every layout (`build/gds/`), every schematic, symbol and netlist (`build/schematic/`) and every testbench (`build/benches/`) from source |
| `make test` | builds, checks that the committed sizing is the one just made, runs the prediction check, the guard check and the sign-off, holds the sizer's figures against the sign-off's figures of the schematic, prints the pending list, and passes the tcltest suites, whose last line is `N passed, N failed` |

`.ci/run` installs the Debian packages that the build uses (tcl, tcllib, make, patch, python3, gnuplot-nox) and calls `make test`. Both commands work with an empty HOME and no standard input.

Other targets: `make tables` (the device tables alone), `make sweep` (the sweep, its region check and the winner's sizing and biasing report), `make figures` (the feasible-region plots in `doc/figures/` from the last sweep), `make size` (the telescopic OTA's search alone, in one process, in `build/size/`), `make design` (copies the sweep's sizing and report into `design/biopot_amp/` and runs `make views`), `make check-op` (the prediction check), `make check-guard` (the guard-ring check on every guarded cell), `make picture` (the layout picture and the schematic picture in `doc/figures/`), `make benches` (the testbenches alone), `make views` (copies the schematics, symbols, netlists and testbenches just drawn over the committed ones in `design/biopot_amp/` and `benches/`), `make signoff`, `make check-schematic` (the sizer's figures against the last whole sign-off run) and `make clean`.

The tool itself is `bin/sisamp` (`sisamp help` lists its commands). Its reference is `doc/sisamp.md`, and the table format and lookup are described in `doc/tables.md`.

## Topology and hot-corner margins

`bin/sisamp sweep specs/biopot_amp.spec --pending signoff/pending`, which `make sweep` runs, evaluates 576 telescopic and 144 folded-cascode candidates at every corner. Its run on the working tree of the issue 16 change picks the telescopic OTA, candidate 480. Eleven telescopic candidates and no folded one meet every binding row, since the folded cascode draws 7.510 uA or more (candidate 133). The study, with the feasible-region plots, is the reference Topology study of the biopot_amp OTA (`doc/topology.md`).

The winner's sizing predicts at ff_hot an f_H of 7.147 kHz, 2.1 % above the 7 kHz of the f_high row, and a supply current of 4.666 uA, 6.7 % under the 5 uA of the supply_current row. The biasing report `design/biopot_amp/biasing.md` gives them with every other row.

The sweep's region check runs the winner in ngspice at every corner, with 10 pF on OUT, and prints each figure predicted against simulated. The simulated figures of the run above are given here. The midband gain holds the gain row with the sizer's 0.3 dB margin (39.3 dB) at every corner.

| corner | gain (dB) | f_H (kHz) | noise (uVrms) | supply current (uA) |
| --- | --- | --- | --- | --- |
| tt | 39.41 | 7.717 | 5.112 | 4.643 |
| ss_cold | 39.46 | 8.441 | 4.733 | 4.593 |
| ff_hot | 39.39 | 7.486 | 5.265 | 4.666 |
| ss_1v62 | 39.42 | 7.693 | 5.130 | 4.627 |

## Headroom

Every device in the OTA's signal path holds VDS at or above the larger of VDSsat + 50 mV and 4 UT at every corner, with VDSsat as ngspice reports it. `make check-op` (`bin/sisamp check-op --sizing design/biopot_amp/sizing.tcl --netlist design/biopot_amp/biopot_amp.spice`), run on the working tree of the issue 16 change, puts all 36 signal-path rows in saturation, and its predicted VDS lies within 4.3 mV of ngspice. The least margins over the rule are all at ff_hot.

| device | role | VDS in ngspice (V) | needed (V) | margin (mV) |
| --- | --- | --- | --- | --- |
| M8 | mirror load | 0.1647 | 0.1286 | +36.1 |
| M7 | mirror load | 0.1694 | 0.1286 | +40.7 |
| M6 | PMOS cascode | 0.1762 | 0.1307 | +45.6 |

## Run times

`sisamp tables` starts 4 ngspice processes, one for each corner of the specification, and runs them in parallel. On this machine, with 8 cores and nothing else running, `time tclsh bin/sisamp tables` took 81.7 s on the working tree of the issue 16 change. The tables reach L 20 um and carry the 0.5 um finger width, which makes them slower to build than before.

The sweep above evaluated its candidates in 170 s, and the whole command took 264 s with 8 workers (`/usr/bin/time`). A whole `.ci/run` on a clean clone of commit a739f5e, with an empty HOME, took 27 min 59 s on 8 cores, including the Debian package step. Pinned to two cores with `taskset -c 0,1`, a clone of commit 0376edd, which changes a test's candidates and documents, took 33 min 51 s. Of the tcltest suites, the sweep and specs suites, which run the case sweeps, took 834 s in a separate run of those two.

## Tools

The project needs these tools on PATH, as the machine image provides them: `signoff`, Magic, Netgen, ngspice, xschem and KLayout, with the sky130A kit under `$PDK_ROOT`. Tcl 8.6 with tcllib runs the tool and its tests, and Python 3.11 or later reads the limits file through its tomllib. Debian 13 serves no Magic and older ngspice (44.2), xschem (3.4.4) and Netgen (1.5.133) than the image's ngspice 45, xschem 3.4.7 and Netgen 1.5.321, so the image's tools are used and `.ci/run` only checks that each is present.

`signoff` is the project's sign-off. `make test` runs `signoff run signoff/biopot_amp.toml` whole, and its last line is the verdict. Only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Specification and open items

The specification is `signoff/biopot_amp.limits.toml`, copied unchanged from the locked specification. `signoff/biopot_amp.toml` includes it and names the cells, their layouts and schematics, the simulator options and the faults. Every figure not met and every cell, bench, fault and part of the plan not built yet stands in `signoff/pending`, which `make test` prints.

## Layout

| path | content |
| --- | --- |
| `bin/sisamp` | the command-line entry of the tool |
| `specs/` | specification files; `biopot_amp.spec` is the default |
| `layout/` | Magic Tcl generators (`draw`, `guard`, `pair`) and the batch driver `build.tcl` |
| `lib/sisamp/` | Tcl packages: `config` (sign-off configuration and corners), `spec` (specification files), `models` (kit model cards), `runs` (ngspice run folders and pool), `tables`, `lookup`, `device` (operating points from the tables), `amplifier` (feedback network and closed-loop figures), `ota` (what both topologies share), `telescopic` and `folded` (the sizers), `sweep` (both topologies over their full lists), `region` (the sweep's ngspice check), `plot` (its CSV reader and gnuplot figures, with `feasible.gp`), `report` (sizing file and biasing report), `emit` (the sizer's netlist), `schematic` (xschem schematics, symbols and their netlists), `benches` (xschem testbenches), `check` (prediction check), `predict` (the sizer's figures against the sign-off's), `grid` (device size rules), `sizing`, `guard` (ring check), the Magic driver of the guard check, and the xschem scripts in `xschem/` |
| `design/biopot_amp/` | the sizing and biasing report that `sisamp sweep` writes, and the schematics, symbols and netlists that xschem draws from it through `sisamp emit --schematic` |
| `benches/` | the testbenches that xschem draws through `sisamp emit --benches`, each with its ngspice deck |
| `signoff/` | sign-off configuration, locked specification, pending list |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted bugs) |
| `tools/` | shell helpers for Magic, xschem, the layout picture and the extracted coupling of mirrored nets (`coupling.sh`) |
| `doc/` | reference documents, the design review table and figures |

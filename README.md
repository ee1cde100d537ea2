# sisamp-sizer

sisamp-sizer turns a biopotential amplifier specification into sized SKY130 1.8 V devices and carries the sized circuit through schematic, layout and sign-off. Its first block is biopot_amp, a capacitively coupled amplifier for ECG and neural field potentials (`doc/biopot_amp.md`). The first cell drawn and signed off is biopot_pair, the NMOS input pair of its OTA (`doc/biopot_pair.md`).

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job on the default specification: builds the device tables of every corner (`build/tables/`), sweeps both OTA topologies and sizes biopot_amp with the winner (`build/sweep/`), and builds every layout (`build/gds/`) and every netlist (`build/schematic/`) from source |
| `make test` | builds, checks that the committed sizing is the one just made, runs the prediction check, the guard check and the sign-off, prints the pending list, and passes the tcltest suites, whose last line is `N passed, N failed` |

`.ci/run` installs the Debian packages that the build uses (tcl, tcllib, make, patch, python3, gnuplot-nox) and calls `make test`. Both commands work with an empty HOME and no standard input.

Other targets: `make tables` (the device tables alone), `make sweep` (the sweep, its region check and the winner's sizing and biasing report), `make figures` (the feasible-region plots in `doc/figures/` from the last sweep), `make size` (the telescopic OTA's staged search alone, in `build/size/`), `make design` (copies the sweep's sizing and report into `design/biopot_amp/` and emits the netlist), `make check-op` (the prediction check), `make check-guard` (the guard-ring check on every guarded cell), `make picture` (the layout picture in `doc/figures/`), `make views` (copies the schematics just drawn over the committed ones in `design/biopot_amp/`), `make signoff` and `make clean`.

The tool itself is `bin/sisamp` (`sisamp help` lists its commands). Its reference is `doc/sisamp.md`, and the table format and lookup are described in `doc/tables.md`.

## Table build time

`sisamp tables` starts 4 ngspice processes, one for each corner of the specification, and runs them in parallel. On this machine, with 8 cores, `/usr/bin/time -f "elapsed %e s" bin/sisamp tables --out build/timing/eight` took 38.5 s. Pinned to two cores with `taskset -c 0,1` in front of the same command (out folder `build/timing/two`), it took 74.4 s.

## Topology and hot-corner margins

`bin/sisamp sweep specs/biopot_amp.spec --pending signoff/pending`, which `make sweep` runs, evaluates 1458 telescopic and 1944 folded-cascode candidates at every corner and picks the telescopic OTA. It is the only topology with candidates that meet every binding row; the folded cascode draws 8.37 uA or more. The study, with the feasible-region plots, is the reference Topology study of the biopot_amp OTA (`doc/topology.md`). In the run whose figures the study gives, the candidates took 59 s and the whole command 84 s with 8 workers on this machine. A whole `.ci/run` on a clean clone took 4 min 10 s on 8 cores and 5 min 41 s pinned to two with `taskset -c 0,1`.

The winner's sizing predicts at ff_hot an f_H of 7.256 kHz, 3.7 % above the 7 kHz of the f_high row, and a supply current of 4.890 uA, 2.2 % under the 5 uA of the supply_current row. The biasing report `design/biopot_amp/biasing.md` gives them with every other row. In the sweep's region check ngspice puts f_H at ff_hot at 7.787 kHz and the current at 4.916 uA.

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
| `lib/sisamp/` | Tcl packages: `config` (sign-off configuration and corners), `spec` (specification files), `models` (kit model cards), `runs` (ngspice run folders and pool), `tables`, `lookup`, `device` (operating points from the tables), `amplifier` (feedback network and closed-loop figures), `ota` (what both topologies share), `telescopic` and `folded` (the sizers), `sweep` (both topologies over their full lists), `region` (the sweep's ngspice check), `plot` (its CSV reader and gnuplot figures, with `feasible.gp`), `report` (sizing file and biasing report), `emit` (netlist), `check` (prediction check), `grid` (device size rules), `sizing`, `guard` (ring check), the Magic driver of the guard check, and xschem schematic scripts |
| `design/biopot_amp/` | the sizing and biasing report that `sisamp sweep` writes, the netlist that `sisamp emit` writes, and the committed schematics and LVS netlists that xschem generates |
| `signoff/` | sign-off configuration, locked specification, pending list |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted bugs) |
| `tools/` | shell helpers for Magic, xschem, the layout picture and the extracted coupling of mirrored nets (`coupling.sh`) |
| `doc/` | reference documents, the design review table and figures |

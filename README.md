# sisamp-sizer

sisamp-sizer turns a biopotential amplifier specification into sized SKY130 1.8 V devices and carries the sized circuit through schematic, layout and sign-off. Its first block is biopot_amp, a capacitively coupled amplifier for ECG and neural field potentials (`doc/biopot_amp.md`). The first cell drawn and signed off is biopot_pair, the NMOS input pair of its OTA (`doc/biopot_pair.md`).

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job on the default specification: builds every layout (`build/gds/`) and schematic netlist (`build/schematic/`) from source |
| `make test` | builds, runs the guard check and the sign-off, prints the pending list, and passes the tcltest suites, whose last line is `N passed, N failed` |

`.ci/run` installs the Debian packages that the build uses (tcl, tcllib, make, patch) and calls `make test`. Both commands work with an empty HOME and no standard input.

Other targets: `make check-guard` (the guard-ring check on every guarded cell), `make picture` (the layout picture in `doc/figures/`), `make views` (copies the schematics just drawn over the committed ones in `design/biopot_amp/`), `make signoff` and `make clean`.

## Tools

The project needs these tools on PATH, as the machine image provides them: `signoff`, Magic, Netgen, ngspice, xschem and KLayout, with the sky130A kit under `$PDK_ROOT`. Tcl 8.6 with tcllib runs the tool and its tests. Debian 13 serves no Magic and older ngspice (44.2), xschem (3.4.4) and Netgen (1.5.133) than the image's ngspice 45, xschem 3.4.7 and Netgen 1.5.321, so the image's tools are used and `.ci/run` only checks that each is present.

`signoff` is the project's sign-off. `make test` runs `signoff run signoff/biopot_amp.toml` whole, and its last line is the verdict. Only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Specification and open items

The specification is `signoff/biopot_amp.limits.toml`, copied unchanged from the locked specification. `signoff/biopot_amp.toml` includes it and names the cells, their layouts and schematics, the simulator options and the faults. Every figure not met and every cell, bench, fault and part of the plan not built yet stands in `signoff/pending`, which `make test` prints.

## Layout

| path | content |
| --- | --- |
| `layout/` | Magic Tcl generators (`draw`, `guard`, `pair`) and the batch driver `build.tcl` |
| `lib/sisamp/` | Tcl packages: `grid` (device size rules), `guard` (ring check), the Magic driver of the guard check, and xschem schematic scripts |
| `design/biopot_amp/` | the sizing, and the committed schematics and LVS netlists that xschem generates |
| `signoff/` | sign-off configuration, locked specification, pending list |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted bugs) |
| `tools/` | shell helpers for Magic, xschem and the layout picture |
| `doc/` | reference documents, the design review table and figures |

# Device tables

The sizer reads every device figure from tables that `sisamp tables` builds with ngspice from the kit's combined model library. Each corner of the limits file gets a folder `build/tables/CORNER/` with seven files. Every transistor model has one table at each finger width, 10 um and 0.5 um. The 10 um table keeps the plain name of the model, and the table at another width carries the width in its name.

| file | content |
| --- | --- |
| `nfet_01v8.tbl` | dc grid and noise grid of nfet_01v8, 10 um finger |
| `pfet_01v8.tbl` | dc grid and noise grid of pfet_01v8, 10 um finger |
| `pfet_01v8_lvt.tbl` | dc grid and noise grid of pfet_01v8_lvt, 10 um finger |
| `nfet_01v8_w0.5.tbl` | dc grid and noise grid of nfet_01v8, 0.5 um finger |
| `pfet_01v8_w0.5.tbl` | dc grid and noise grid of pfet_01v8, 0.5 um finger |
| `pfet_01v8_lvt_w0.5.tbl` | dc grid and noise grid of pfet_01v8_lvt, 0.5 um finger |
| `pfet_01v8_pseudo.tbl` | pseudo-resistor grid of pfet_01v8 with its well on its own source |

The kit's parameters are binned by width, so a table holds for its own finger width only. A 0.5 um nfet_01v8 diode at L = 10 um and 0.1 uA at tt reads 23 mV less VGS from the 10 um table than from its own. The sizer draws every finger at one of the two widths, 10 um in the bin of 7 um and wider and 0.5 um in the narrowest bin of each model, and refuses a device at any other width (see sisamp, size). `tests/narrow.test` holds one point of the 0.5 um table of each model against a single-device `.op` within 15 %.

## Building

All sweeps of a corner run in one ngspice process, so that the models load once. The deck is written to `build/runs/OUT/CORNER/ngspice/deck.sp` with the ngspice start-up file beside it, where OUT is the last name of the output folder (`tables` for the default `--out build/tables`), so that a build into another folder leaves the run files of `build/tables` alone. It holds every device of the corner side by side, loads the transistor section of the corner with its passive corners swapped in as the sign-off swaps them, sets the corner's temperature with `.temp`, and takes its simulator options (gmin of 1e-18) from the `[spice]` table of `signoff/biopot_amp.toml`. Corners run in parallel, one ngspice thread each, at most as many as the machine has cores (`--jobs` sets another count). The command prints its progress as `tables CORNER STEP/8 steps`, and it stops with the corner's run folder named when ngspice fails or its output holds an error. Without ngspice on PATH it stops before any run with `tables: ngspice was not found on PATH`. Each noise density that a device does not reach is printed before the corner's last step, one line for each device, width and L, as in `tables ff_hot: pfet_01v8_lvt W 0.5 um L 0.35 um has no noise point at 1e-10, 1e-9, 1e-8, 1e-7 A/um, under its current at VGS 0`.

Each model and L is present once at each finger width of the list `widths_um` in `lib/sisamp/tables.tcl`, with nf = 1. The first width of the list is the one whose files keep the plain names. Each instance carries ad, as, pd, ps, nrd and nrs as the kit's xschem symbol writes them, because without junction geometry the model gives every junction 1e-14 A, more than a pseudo-resistor carries. An NMOS device sits at +VGS, +VDS and -VSB from its grounded source, and a PMOS device at the negatives, so that one swept gate source and one drain source serve every device. PMOS figures are given as magnitudes.

## Grids

| grid | values |
| --- | --- |
| finger width | 10 and 0.5 um |
| L | 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 4, 6, 8, 10, 14 and 20 um |
| VSB | 0 to 0.8 V in 0.2 V |
| VDS | 25 mV to 0.3 V in 25 mV, then 0.4, 0.6, 0.9, 1.2, 1.5 and 1.8 V |
| VGS | 0 to 1.8 V in 10 mV |
| noise current density | 1e-10, 1e-9, 1e-8, 1e-7 and 1e-6 A/um, at VDS 0.6 V and VSB 0, at each L |
| pseudo-resistor W | 1 and 2 um |
| pseudo-resistor L | 2, 3, 4, 6, 8, 10, 14 and 20 um |
| pseudo-resistor VSD | 0, 5, 10, 25 and 50 mV, then every 50 mV to 0.3 V, both signs, and 0.6, 0.9, 1.2, 1.5 and 1.8 V |
| pseudo-resistor VSG | 0 to 0.8 V in 10 mV |

## File format

A table file is plain text. Its header names the format, the generator, the device and the corner.

```
sisamp-table 1
generator sisamp tables
device nfet_01v8
corner tt
conditions process tt temp_c 37 res typ cap typ
```

Sections follow, each opened by `section NAME` and closed by `end NAME`. A section gives its fixed conditions (the dc and noise sections open with the finger width, `width_um 0.5`), its grids (`grid NAME VALUES`) and its columns, and then its data in blocks. Each block line names the grid values of the outer dimensions, in grid order, and is followed by one row for each value of the innermost grid. Rows are numbers one space apart, and the first number of each row is its innermost grid value.

| section | outer dimensions of a block | rows over | columns after the first |
| --- | --- | --- | --- |
| dc | L, VSB, VDS | VGS | ID/W (A/um), gm/ID (1/V), gm/gds, ft = gm/(2 pi Cgg) (Hz), Cgg/W (F/um), VDSsat (V) |
| noise | L | current density | VGS (V), gm/ID (1/V), thermal drain-current noise over ID (A/Hz), flicker constant K (V^2 um^2), flicker exponent |
| pseudo | W, L, VSD | VSG | source current (A), well current (A), gds (S) |

A noise row whose density the device does not reach between VGS of 0 and 1.8 V holds dashes in place of its five figures. Short pfet_01v8_lvt devices leak more than the lowest densities at VGS = 0, and the 0.5 um finger leaks more per um than the 10 um finger. In the tables of `build/tables`, ff_hot misses the most. There the 10 um finger misses up to 1e-8 A/um at L of 0.35 um, 1e-9 A/um at 0.5 um and 1e-10 A/um at 0.7 and 1 um, and the 0.5 um finger up to 1e-7 A/um at L of 0.35 um, 1e-9 A/um at 0.5 and 0.7 um and 1e-10 A/um at 1 to 3 um. At tt only L of 0.35 and 0.5 um miss, at ss_1v62 only the 0.5 um finger at L of 0.35 um, and at ss_cold none. nfet_01v8 and pfet_01v8 reach every density at both widths and every corner.

## Noise figures

Each noise point is one `.noise` run of one device, biased at its density by a measure on a gate sweep and read at the drain through a current-controlled source of 1 ohm. The spectrum is fitted as a thermal floor plus a power law in frequency. The power law comes from the points at 10 and 100 Hz, and the floor from the point at 1 MHz less the power law's tail there, because the model's spectrum rises again by a few percent above 1 MHz. The flicker constant is K = en^2 f W L at f = 100 Hz, where en is the gate-referred noise density, so that en^2 = K / (W L f) at 100 Hz and falls as f to the power of the exponent. The models give exponents of 0.84 for nfet_01v8, 0.88 for pfet_01v8_lvt and 1.0 for pfet_01v8.

The thermal figure is the drain-current noise density over ID. In weak inversion it is near 3.5 q, not the 2 q of a plain weak-inversion model. `bin/sisamp lookup nfet_01v8 --corner tt --l 1 --density 1e-7 --noise` prints 5.57e-19 A/Hz there, with K = 6.43e-10 V^2 um^2.

## Pseudo-resistor table

The pseudo-resistor device is one pfet_01v8 whose source and well are held by sources of their own at the same voltage, so that the channel current is read at the source without the drain junction's current. The well current is the drain junction's. A positive VSD has the drain below the source, and a negative VSD has it above, where the drain junction to the well is forward biased. The sizer composes the series pair of a pseudo-resistor from this table over plus and minus 0.3 V.

## Lookup

The package `sisamp::lookup` in `lib/sisamp/lookup.tcl` reads a table file once and answers these requests.

| proc | returns |
| --- | --- |
| `load PATH` | a handle to the table |
| `point HANDLE L VGS VDS VSB` | the dc figures at a point, with gm/W and gds/W |
| `at_density HANDLE L DENSITY VDS VSB` | the same at the VGS that carries a current density |
| `at_gm_over_id HANDLE L GM_OVER_ID VDS VSB` | the same at a gm/ID, on the strong-inversion side of the curve's peak |
| `noise HANDLE L DENSITY` | thermal noise over ID, K and the flicker exponent |
| `pseudo HANDLE W L VSG VSD` | source current, well current and gds of a pseudo-resistor device |
| `resistance HANDLE W L VSG` | 1/gds of a pseudo-resistor device at VSD = 0 |

Interpolation is multilinear in the grid cell that holds the request, with L and W on their logarithms. ID, gm, gds, the noise densities, K and the pseudo-resistor currents are interpolated on their logarithms, because they vary exponentially near the knee. Across VSD = 0 the pseudo-resistor currents change sign and are interpolated linearly. The lookup never extrapolates. A request outside a grid stops with an error that names the table file, the quantity and the grid's bounds, for example `table .../tt/nfet_01v8.tbl: L 0.3 um is outside the table's 0.35 to 10 um`. A current density is bounded by the currents at VGS of 0 and 1.8 V at the requested L, VDS and VSB. A file cut short, a row with a value that is not a number, a row with the wrong count of values and a block out of grid order each stop the reading with the file and line named.

`bin/sisamp lookup DEVICE` prints one point from the command line. DEVICE names the table file of the corner, so `nfet_01v8` reads the 10 um table and `nfet_01v8_w0.5` the 0.5 um one.

The package `sisamp::device` loads the tables of a list of corners and picks one by its finger width.

| proc | returns |
| --- | --- |
| `tables FOLDER CORNERS` | a dict from corner to key to handle, under the keys `nfet_01v8`, `pfet_01v8`, `pfet_01v8_lvt` (10 um), `nfet_01v8@0.5`, `pfet_01v8@0.5`, `pfet_01v8_lvt@0.5` and `pseudo` |
| `table_for TABLES MODEL FINGER_UM` | the handle of the model's table at that finger width, from the dict of one corner |

`tables` stops with the path named when a file is missing or when the width_um of a file is not the width of its name, as in `table .../tt/nfet_01v8_w0.5.tbl: width_um 10, not the 0.5 um that its name stands for`. `table_for` compares the finger width with each table's width_um after rounding both to 1 nm, and stops on any other width with the model, the width and the widths that have tables named, for example `device: no table of nfet_01v8 at a finger width of 0.42 um; its tables are at 10, 0.5 um`.

The sizer reads each device from the table at its own finger width where there is one, and from the model's 10 um table otherwise. Its bias units are whole fingers of 10 um and its cascode gate diodes are copies of a 0.5 um unit, so that both are read at their own width.

## Checks

The suites `tests/lookup.test` and `tests/tables.test` hold the tables and the lookup to these checks.

| check | test |
| --- | --- |
| interpolation against hand calculation on a table written for the test (`tests/cases/lookup_small.tbl`, `pseudo_small.tbl`) | lookup-1 to lookup-4, lookup-7, lookup-9, lookup-11, lookup-14, lookup-15 |
| a point just inside and just past each bound of L, VGS, VDS, VSB, current density, gm/ID, noise density and the pseudo-resistor grid | lookup-5, lookup-6, lookup-8, lookup-10, lookup-13, lookup-16, and on the built tt table lookup-24, lookup-25 |
| a file cut short, a garbled number, a short row, a block out of order, a missing file, a missing section | lookup-17 to lookup-22 |
| the built grid is the plan's | lookup-23 |
| one point of each device against a single-device `.op` at the same bias and corner (nfet_01v8 at tt, pfet_01v8 at ss_cold, pfet_01v8_lvt at ff_hot at VDS 0.15 V), ID/W, gm/ID and gm/gds within 2 %, and twice the figure or its negative outside | tables-2 to tables-4 |
| K and the thermal figure of nfet_01v8 against a diode-connected device fed by a current source, within 10 % | tables-5 |
| the pseudo-resistor point nearest 10 fA against the same device written as the kit's xschem symbol writes it, within 2 %, and the same device without junction geometry, whose well current is more than twice the table's | tables-6 |
| the noise fit against a spectrum made from a known floor and power law | tables-7 |
| an ngspice error line, a missing sweep, a garbled data file, a failing run, a process that the kit lacks | tables-8 to tables-13 |
| passive corners swapped as the sign-off swaps them | tables-14 |
| the 10 um tables and the pseudo-resistor table at every corner of the limits file | tables-15 |
| the pseudo-resistor point nearest 10 fA against MPA as `sisamp emit` writes it, within 2 % | tables-16 |
| a 0.5 um table of each model at every corner, with width_um 0.5 | tables-17 |
| a 0.5/10 um nfet_01v8 diode at 0.1 uA at tt against a single-device `.op` with the corner's cards, VGS within 2 mV, and the 10 um table more than 10 mV off | tables-18 |
| `table_for` at 0.5 and 0.5004 um, and refused at 0.42 and 0.5006 um, at an empty width and for the model nokit | tables-19 |
| a missing 0.5 um file and one whose width_um is 10 | tables-20 |
| noise densities just inside and just past the currents at VGS of 0 and 1.8 V | tables-21 |

The second simulations load the kit's library section by name, and bias the PMOS devices from a rail rather than from negative voltages. They share with the table builder only the path of the model library, the ngspice start-up file and the run pool. The diode of tables-18 is the exception: it loads the corner's cards through `sisamp::models::cards`, as the builder does.

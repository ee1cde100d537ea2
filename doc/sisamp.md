# sisamp

sisamp is the Tcl tool that sizes biopot_amp from a specification file and carries the sized circuit to sign-off. It runs on Tcl 8.6 with tcllib, from the project's root, and drives ngspice and xschem. Its packages live in `lib/sisamp/`, and its entry is `bin/sisamp`.

## Commands

| command | what it does |
| --- | --- |
| `sisamp tables` | builds the device tables of every corner of the limits file from ngspice (see the reference Device tables) |
| `sisamp spec [SPEC]` | reads a specification file, `specs/biopot_amp.spec` by default, and prints its keys and corner definitions |
| `sisamp lookup DEVICE` | prints one point of a table, at a VGS, a current density or a gm/ID, with `--noise` for the noise figures, or one pseudo-resistor point |
| `sisamp size [SPEC]` | sizes biopot_amp with a telescopic or a folded-cascode OTA from the tables and writes the sizing and the biasing report (see size below) |
| `sisamp sweep [SPEC]` | evaluates every candidate of both topologies, checks the region in ngspice, picks the winner and writes its sizing (see sweep below) |
| `sisamp plot [SPEC]` | draws the feasible regions of the last sweep (see plot below) |
| `sisamp emit --netlist` | writes the sizer's own SPICE netlist of the cells of a sizing file (see emit below) |
| `sisamp emit --schematic` | draws every cell of a sizing and its symbol with xschem, and netlists each cell against the sizer's netlist (see emit below) |
| `sisamp emit --benches` | draws the six testbenches of biopot_amp with xschem and netlists each into an ngspice deck (see emit below) |
| `sisamp emit --picture` | exports the schematic of biopot_amp as SVG (see emit below) |
| `sisamp check-op` | holds the sizer's predictions against ngspice at every predicted corner (see check-op below) |
| `sisamp check-schematic` | holds the sizer's predicted figures against the sign-off's figures of the schematic (see check-schematic below) |
| `sisamp help` | lists the commands; `sisamp COMMAND --help` lists a command's options |

`sisamp tables` takes `--config` (the sign-off configuration, `signoff/biopot_amp.toml` by default), `--corners`, `--out` (`build/tables`) and `--jobs`. It starts one process for each corner, which runs one ngspice process and then writes that corner's tables. Where PATH holds no ngspice, the command stops with `tables: ngspice was not found on PATH` before any run starts. A failure of any command stops it with a non-zero exit status and a message on standard error that names the file and the key, bound or corner at fault.

Every ngspice run of the tool has a folder of its own under `build/runs/`, which holds the deck, the ngspice start-up file and the run's output in `output.txt`. The start-up file sets one thread, as the sign-off's does, so that the tool's own pool shares the cores. The pool starts no more runs at once than it is given and waits for each to end; no run is stopped on a time limit.

## Specification file

A specification file holds the figures that the sizer works to. The default one is `specs/biopot_amp.spec`, which carries the values of the project's plan. The locked specification stays in `signoff/biopot_amp.limits.toml`, and the spec file takes only its corner definitions from there.

### Format

The file is a Tcl script that sets the variable `spec` to a dict. Comments may stand above and below the `set`.

```tcl
set spec {
    vdd_v          1.8
    band_hz        {10 7000}
    corners        {tt ss_cold ff_hot ss_1v62}
    margins        {f_high_pct 2 current_pct 2 noise_pct 10 gain_db 0.3}
    ...
}
```

The script is read in a safe Tcl interpreter that holds no command but `set`, so a spec carries values and no code. It can neither reach files, programs or the network nor loop. A number is written in decimal digits, with an optional sign, fraction and exponent, such as `40`, `0.28` or `700e3` (see Checks).

### Keys

Each key carries its unit in its name. Every key of the first table must be present, the keys of the second table are optional, and no other key is taken.

| key | unit | default | meaning |
| --- | --- | --- | --- |
| `vdd_v` | V | 1.8 | nominal supply |
| `vdd_min_v` | V | 1.62 | lowest supply at which the sizing must hold |
| `current_max_ua` | uA | 5 | supply current budget, bias current included |
| `gain_db` | dB | 40 | midband gain |
| `gain_tol_db` | dB | 1 | allowed error of the gain |
| `band_hz` | Hz | {10 7000} | lower and upper edge of the band that the amplifier must pass |
| `noise_max_uv` | uV | 6 | input-referred noise over the band |
| `load_pf` | pF | 10 | load capacitance |
| `swing_pk_v` | V | 0.28 | output swing held each way from VREF, for the ECG rows |
| `cmrr_hz` | Hz | 50 | frequency at which the cmrr bench measures its row |
| `psrr_hz` | Hz | 700e3 | frequency at which the psrr bench measures its row |
| `corners` | | {tt ss_cold ff_hot ss_1v62} | corners at which the sizing holds, named as in the limits file |
| `margins` | | see below | margin kept on each predicted figure |

The optional keys give a designed lower band edge. They are given together or not at all, and the default spec gives neither. A spec without them is returned without them.

| key | unit | meaning |
| --- | --- | --- |
| `high_pass_hz` | Hz | designed high-pass corner f_L |
| `high_pass_tol_pct` | % | allowed error of f_L at every corner |

`margins` is a dict of four margins, each in the unit of its name.

| margin | unit | default | kept on |
| --- | --- | --- | --- |
| `f_high_pct` | % | 2 | the upper band edge |
| `current_pct` | % | 2 | the supply current |
| `noise_pct` | % | 10 | the input-referred noise |
| `gain_db` | dB | 0.3 | the midband gain |

### Reading a spec

| proc | returns |
| --- | --- |
| `sisamp::spec::read ROOT PATH ?CONFIG?` | the checked spec, with the keys `config_path` and `corner_defs` added |
| `sisamp::spec::margin SPEC NAME` | the margin NAME of a spec that `read` returned |

ROOT is the project root. PATH names the spec file, relative to ROOT or absolute. CONFIG names the sign-off configuration relative to ROOT. It is `signoff/NAME.toml` by default, where NAME is the file name of the spec without `.spec`, so `specs/biopot_amp.spec` is read with `signoff/biopot_amp.toml`. Where `signoff/NAME.toml` does not exist, the project's configuration `signoff/biopot_amp.toml` is read in its place. A CONFIG that is given is read as given, and a missing one fails. `config_path` holds the configuration that was read, and every command that reads a spec prints it once on standard output, as in `spec: corners from signoff/biopot_amp.toml`. The package is `sisamp::spec` 0.1 in `lib/sisamp/spec.tcl`.

The returned dict holds `band_hz` and `corners` as plain lists and `margins` as a plain dict, whatever their spacing in the file.

### Corner definitions

A spec names its corners and does not define them. `read` reads the sign-off configuration with `sisamp::config::read`, which follows its `include` to the limits file, and copies the definition of each corner of `corners` into `corner_defs`, in the order of `corners`. Each definition is a dict of these fields.

| field | values |
| --- | --- |
| `process` | tt, ss, ff, sf or fs |
| `vdd` | supply in V |
| `temp` | temperature in C |
| `res` | typ, low or high (typ where the limits file gives none) |
| `cap` | typ, low or high (typ where the limits file gives none) |

A change to a corner is therefore made in the limits file, and every spec that names the corner follows it.

### Checks

`read` stops at the first fault with an error whose message begins with the path of the spec file as given and names the key. A check with a bound names the bound. The checks run in the order of the table, except that each scalar is checked for a number and then for its bound before the next scalar.

| fault | message |
| --- | --- |
| file missing, a folder or unreadable | `PATH: no such file`, `PATH: not a readable file` |
| the script stops or uses any command but `set`, so that it can neither reach the machine nor loop | `PATH: the script fails (...)` with the Tcl error |
| the script does not set `spec` | `PATH: the script does not set spec` |
| `spec` is not a dict, or sets a key twice | `PATH: spec is not a dict`, `PATH: spec sets KEY twice` |
| an unknown key, then a missing key | `PATH: spec key KEY is not known (known: ...)`, `PATH: spec has no KEY` |
| a scalar that is not a number | `PATH: KEY 'VALUE' is not a number` |
| a supply, the current, the gain, the gain tolerance, the noise, the load, the swing or a bench frequency at 0 or below | `PATH: KEY VALUE is not above 0` |
| `vdd_min_v` above `vdd_v` | `PATH: vdd_min_v VALUE is above vdd_v VALUE` |
| `band_hz` with no edge, not two numbers, a lower edge at 0 or below, or a lower edge not below the upper one | `PATH: band_hz is empty`, `... is not two numbers`, `... lower edge VALUE is not above 0`, `... its lower edge VALUE is not below its upper edge VALUE` |
| `high_pass_hz` or `high_pass_tol_pct` given alone | `PATH: high_pass_hz is given without high_pass_tol_pct`, `PATH: high_pass_tol_pct is given without high_pass_hz` |
| `high_pass_hz` not a number, at 0 or below, or above the lower edge of `band_hz` | `PATH: high_pass_hz 'VALUE' is not a number`, `... VALUE is not above 0`, `... VALUE is above the lower band edge VALUE` |
| `high_pass_tol_pct` not a number, at 0 or below, or at 100 or above | `PATH: high_pass_tol_pct 'VALUE' is not a number`, `... VALUE is not above 0`, `... VALUE is not below 100` |
| `corners` empty or naming a corner twice | `PATH: corners is empty`, `PATH: corners names CORNER twice` |
| `margins` not a dict, a margin set twice, unknown or missing | `PATH: margins is not a dict`, `... sets KEY twice`, `... key KEY is not known`, `... has no KEY` |
| a margin that is not a number or is below 0 | `PATH: margins KEY 'VALUE' is not a number`, `PATH: margins KEY VALUE is below 0` |
| a corner that the limits file does not define | `PATH: corners names CORNER, which LIMITS does not define` |

A number passes when it is written in decimal digits with an optional sign, an optional fraction after a point and an optional exponent after `e` or `E`. So `6`, `6.`, `.5`, `6e0` and `700e3` pass. Inf, NaN, hex such as `0x6` and an integer part with a leading zero such as `06` are refused, because `expr` reads `010` as octal 8. The margins may be 0, and the high-pass corner may equal the lower band edge.

The sign-off configuration is read after the spec's own checks. A missing configuration or limits file, or a corner in the limits file that lacks a field, stops `read` with the message of `sisamp::config::read`, which names that file.

The reader does not compare the figures of the spec with the rows of the limits file, and it does not check `vdd_min_v` against the supplies of the corners.

### Tests

`tests/spec.test` reads the default spec and one file for each fault in `tests/cases/spec_*.spec`, and matches each message. Each bound is held just past and just inside, as `gain_db` at 0, -0.1 and 0.1 and the high-pass keys at either edge. The configuration default is held on `tests/cases/spec_no_config.spec`, once in the project and once in a scratch root that holds a configuration of the spec's own name, and `sisamp spec` must print its configuration line once. It runs with the other suites under `tclsh tests/all.tcl`. The case of an unreadable file is not tested, because the suite runs as root in CI and root reads every file.

## size

`sisamp size [SPEC] --topology telescopic` (or `folded`) sizes biopot_amp from the specification file (`specs/biopot_amp.spec` by default) and the device tables of its corners. It writes the sizing `build/size/TOPOLOGY.tcl` and the biasing report `build/size/TOPOLOGY.md`, and prints the figures it predicts at every corner and under the two planted faults. The committed sizing is the sweep's (see sweep below).

| option | default | meaning |
| --- | --- | --- |
| `--topology` | `telescopic` | OTA topology, `telescopic` or `folded` |
| `--config` | `signoff/NAME.toml` for `NAME.spec`, or `signoff/biopot_amp.toml` where that file does not exist | sign-off configuration that names the limits file and its corners |
| `--tables` | `build/tables` | folder of the device tables |
| `--out` | `build/size` | folder of the sizing and the report |
| `--choice` | | a dict of search lists that replace the sizer's own, for instance `{pair_length_um {4} cf_units {3}}`; a `tail_ua` entry fixes the tail current instead of solving it |
| `--pending` | | open items; when given, every row that the sizing does not meet must stand there as `sisamp:size:TOPOLOGY:CORNER.ROW`, and no listed row may be met |

### Topologies

Each topology is a module with the entry `size SPEC TABLES CHOICE`, its own lists of choices, its geometry and its operating point. What both share, the feedback network, the rows, the ranking and the closed-loop figures, is in `sisamp::ota` (`lib/sisamp/ota.tcl`).

| module | input pair | loads and cascodes | bias |
| --- | --- | --- | --- |
| `sisamp::telescopic` | nfet_01v8 on an nfet_01v8 tail | nfet_01v8 and pfet_01v8_lvt cascodes, pfet_01v8_lvt cascode mirror | IBIAS diode, 96 tail copies of it, cascode gate diodes of narrow copies |
| `sisamp::folded` | pfet_01v8_lvt, each in a well on its source, on a pfet_01v8_lvt tail | nfet_01v8 folding sinks and cascodes, pfet_01v8_lvt cascodes and cascode mirror | IBIAS diode, a pfet_01v8_lvt bias diode with 96 tail copies, a sink diode with whole copies in each sink, cascode gate diodes of narrow copies |

Every finger is drawn at one of the tables' finger widths, because the kit's parameters are binned by width and a table holds for its own width only. The signal path and the bias units take the widest, 10 um, and the cascode gate diodes, the replica bias chain and the reset switches the narrowest, 0.5 um. A device's width is a whole count of fingers, and a mirror ratio is a count of copies. The pair's count is a multiple of four, an even count in each of its two rows, so that a source stripe ends each device and only TAIL faces the other device in the layout. gm/ID therefore follows from the rounded width and not from the choice. A device at any other finger width is refused with the widths that the tables hold.

The bias unit is one 10 um finger at L 10 um in the telescopic OTA and 4 um in the folded cascode. The cascode gate diodes are copies of a 0.5 um unit read from the 0.5 um table. Of every L of that table and every count up to 16 copies (`diode_copies`), the sizer takes the diode whose VGS is the least at or above its target. The cascode bias branch that feeds them is 2 bias units, and grows to 4, 8 and then 16 units when a small tail leaves the diodes too little current to reach their targets.

The folding sinks carry the pair's current and the cascode current, which is chosen in bias units (`cascode_units`), so each sink is a whole number of copies of its diode. Their thermal and flicker noise is counted with the pair's and the loads', and the cascode branches count in the supply current. The folded cascode's VREF window keeps the pair to the headroom rule from below, and the tail from above at the corner's supply and at vdd_min_v.

### Search

Both modules evaluate every candidate of their lists, and no list holds a current. The tail current of a candidate follows from its rows.

1. A first tail is worked out by hand from the f_H row, gm1 = 2 pi f_H C_L (1 + G) with C_L the load, Cf and 0.3 pF of wiring, carried by two halves at the pair's gm/ID.
2. Three passes size the devices at the tail and evaluate every corner. Each scales the tail by the larger of the f_H row over the least f_H and the square of the worst noise over the noise row, because gm1 and the pair's width follow the tail. The search ends when both rows hold and the factor lies within 0.4 % of 1.
3. Three further passes keep the devices and trim IBIAS alone, because a finger count rounded again can step f_H by more than that band.
4. The current row then judges the tail. A tail is held at twice the current budget, where the candidate is evaluated once and left to its rows.

The lists are worked out from the specification and the tables of the sizing corner (tt), and a list given in `--choice` replaces its own.

| list | telescopic | folded |
| --- | --- | --- |
| pair gm/ID | levels 0.55, 0.65, 0.75 and 0.85 of 1/(n UT), n = 1.3 | levels 0.6 and 0.7 |
| pair L | 3 lengths of the table from one step under the least L whose flicker noise takes no more than half the noise row | 2 lengths by the same rule |
| load gm/ID | levels 0.45 and 0.55 | level 0.35 |
| load L | 2 lengths from one step under the least L whose flicker noise takes no more than a tenth of the noise row | 1 length by the same rule |
| folding sink gm/ID, L | | levels 0.55, 0.67 and 0.8, 10 um |
| cascode current | | 16 and 24 bias units |
| cascodes gm/ID, L | nfet level 0.75 at 1 um, pfet levels 0.5 and 0.6 at 2 um | nfet level 0.8 at 1 um, pfet level 0.67 at 2 um |
| Cf count | 2 and 3, less those whose Cin count at the gain passes 400 units | the same |
| VREF | 0.47, 0.5 and 0.53 of vdd_v, to 50 mV | 0.42, 0.47 and 0.53 of vdd_v |

The flicker rule sizes a pair of devices at the highest pair gm/ID, which gives the widest pair for its current, at the gm1 of step 1, and refers its flicker noise to the input through its gm over gm1 and the noise gain. The step under the least L is kept because the hand gm1 leaves out Cp and so overstates the flicker. A sweep of more than 600 candidates of one topology is refused, so that the count stays bounded whatever the specification.

A candidate that cannot be evaluated is kept with its reason. When none of a size run can be, the command prints each reason with the count of candidates that it stopped.

Each row has a rank, `binding`, `own` or `network`, and the ranking reads two shortfalls, the sums of the relative shortfalls of the binding rows and of the own rows. Candidates that meet every binding and own row rank first. Those that meet every binding row follow, the nearest to the own rows first, and then the rest, the nearest to the binding rows first. Among equals the lower supply current (to 0.01 uA) ranks first, and then the smaller area. A row of rank `network` is listed, reported and held against `--pending`, but it adds to neither shortfall, because it bounds a part of the feedback network that no choice moves. When no candidate meets the binding rows the command prints the nearest one with its shortfall on each row and two hand bounds of `sisamp::bounds` (`lib/sisamp/bounds.tcl`), writes no sizing and exits with status 1. The first bound is the NEF that the noise and current rows ask for together, Vn sqrt(2 Itot / (pi UT 4kT BW)) at the hottest corner, against the 1.467 of a lone weak-inversion pair and the 4.853 that the telescopic OTA reached in the noise bench of the sign-off run on commit 8266070. The second is the gm1 that the f_H row asks for and the least tail that buys it at the weak-inversion limit, against the current budget.

### Rows

Every row holds at every corner of the specification. The binding rows come from the specification and its margins, and from the plan's own bounds. The own rows come from the reviews of the plan.

| row | rank | holds |
| --- | --- | --- |
| gain_low_db, gain_high_db | binding | the gain within gain_tol_db less the gain margin of gain_db |
| f_high_khz | binding | f_H at the upper band edge plus the f_high margin or more |
| f_low_hz | binding | f_L at the lower band edge or less |
| noise_uv | binding | input-referred noise over the band at noise_max_uv less the noise margin or less |
| current_ua | binding | supply current at current_max_ua less the current margin or less |
| phase_margin_deg | binding | 60 degrees or more, the limits file's row |
| headroom_v | binding | every device but the diodes at or above the VDS it needs, the larger of VDSsat + 50 mV and 4 UT in the signal path and VDSsat in the bias branches |
| resistance_low_ohm, resistance_high_ohm | binding | each pseudo-resistor pair between 1e12 and 1e13 ohm, or, with a designed high-pass corner, within the window that puts f_L within high_pass_tol_pct of high_pass_hz at the corner's Cf |
| thd_pct | binding | with a designed high-pass corner only, THD of OUT at three times f_L and swing_pk_v at the limits file's thd row (1 %) or less |
| vref_low_v, vref_high_v | binding | VREF inside the window of the corner |
| swing_up_v, swing_up_low_supply_v, swing_down_v | own | the output swing of swing_pk_v each way from VREF, upward also at vdd_min_v |
| switch_ms | own | R_on (Cin + Cf + Cp) of the non-inverting reset switch at 0.2 ms or less |
| baseline_mv | own | the baseline forecast at 20 mV or less |
| current_spread_ua | own | the supply current plus three sigma of its mismatch spread at current_max_ua or less |
| rectified_fa | network | the current that the middle node of the series pseudo-resistor rectifies into an OTA input at a tenth of 2 UT/R or less |

The signal path is M0 to M8 in the telescopic OTA and M0 to M10 in the folded cascode, and the sizing lists it under `signal_path`. UT is kT/q at the corner's temperature. On the default specification the rectified row is short for every candidate at tt, ff_hot and ss_1v62, because the plan fixes the pseudo-resistor devices.

### Models

Each device's operating point comes from the tables by its current and bias, with the loops over dependent node voltages run a fixed number of times. The relations are the plan's. f_H is gm1 beta / (2 pi C_Leff), with Cp the pair's Cgg plus 0.3 pF of wiring and C_Leff the load, Cf (1 - beta) and 0.3 pF. The gain is Cin/Cf over 1 + 1/(A_ol beta). The noise integrates the thermal and flicker noise of the pair and the loads (and of the folding sinks) from the tables' noise grid over the band, times the noise gain squared, and adds 4kT/R of both pseudo-resistors through Cin. The phase margin counts the poles at the cascode nodes and the mirror's pole and zero. Cin and Cf are unit counts times the unit capacitance at the corner's passive corner, read from the kit's parameter files.

The Cf count is a choice and the Cin count is not. Each candidate is evaluated with Cin at 100 units for each Cf unit, the ratio of gain_db, and then again with the least Cin count whose predicted gain holds the lower edge of the gain row plus 0.1 dB (`gain_band_db`) at every corner, 39.4 dB for the default specification. The band is the agreement to which the region check holds the predicted gain. At each corner the count follows from Cin >= G (Cf A + Cf + Cp) / (A - G) for the gain G and the open-loop gain A, neither of which depends on Cin, and the worst corner sets it. An open-loop gain under the gain row stops the candidate.

The pair's VDS and the loads' VSD (and the folding sinks' VDS) are built for the headroom rule at tt, with a guard of 30 mV (`headroom_guard_v`) for the other corners.

The pseudo-resistor devices and the replica copies are read from the pseudo-resistor table, and so is the narrow mirror MQ3 of the bias chain. The replica's VSG solves for its copies' channel and drain-junction current at the chain's current.

The junction conductance Gj of an OTA input is the current of the pseudo-resistor's and the open switch's diffusions across the input_dc bound of 5 mV, divided by 5 mV. The open switch's channel is left out, because its gate is at VDD, above the tables' VSG range. An offset at the OTA input reaches OUT times the offset gain 1 + R Gj, and the baseline forecast is three sigma of the OTA's input offset times that gain. The offset adds the threshold mismatch of each matched pair, the input pair and the loads (and the folding sinks), referred to the input by its gm over gm1. The supply current's spread is each mirrored current times gm/ID of its reference times the threshold difference between the reference and its copies, MB1 and the tail in the telescopic OTA, and MB1 and MB2 and then MB3 and the tail in the folded cascode. The threshold mismatch is a Pelgrom constant over the root of the gate area, 3.5 mV um for nfet_01v8 and 10.2 mV um for pfet_01v8_lvt (`pelgrom_v_um` in `lib/sisamp/ota.tcl`, read off 200-seed ngspice runs of two diodes side by side).

The rectified current is the mean well current of the input-side pseudo-resistor device over a sine of half swing_pk_v on the middle node, taken in 64 steps from the pseudo-resistor table at the replica's VSG. The node sits halfway between the OTA input and OUT, and its drain junction conducts forward on the half-cycle above VREF, so the mean does not cancel. Its limit is a tenth of 2 UT/R.

### Bias chain and the designed high-pass corner

The replica bias chain (MQ1 to MQ6) sets the pseudo-resistors' VSG and so R. Without `high_pass_hz` the chain is the plan's, with MQ3 a single W 2 um L 20 um device, and R lies near 1e12 to 1e13 ohm. Where the plan's chain falls under the leakage of its devices at a small IBIAS, it is tuned into that window as below.

With `high_pass_hz` and `high_pass_tol_pct` the chain is tuned by `sisamp::highpass::tune` (`lib/sisamp/highpass.tcl`), once at the hand tail of the f_H row and again at the solved tail. It chooses the L of MQ3 from the pseudo-resistor table, its copies (1 to 64), the copies of MQ4 (`chain_divide`, 1 to 8) and the replica copies (1 to 32) so that f_L = 1/(2 pi R Cf) lies within the tolerance at every corner, nearest the target at the first corner, in at most 2000 chain evaluations. Settings whose replicas keep a gate area of 21 um^2 or more are searched first. The chain's sink MQ1 is tried at 0.5 um and then at 10 um, and the first width that gives such a setting is taken. Where neither width gives one, a setting whose replicas lie under 21 um^2 is taken, and the sizing then breaks rule 6 of the plan's review.

At a resistance near 1 Gohm the series pair carries a few tens of pA and its current bends within the swing. `sisamp::highpass::thd` solves the middle node of the series pair from the pseudo-resistor table at 64 points of a sine on OUT, takes harmonics 2 to 5 of its current, and divides each by the feedback admittance j 2 pi k f Cf + 1/R, with the OTA taken as ideal. The THD row reads it at three times f_L and swing_pk_v.

### Report

The biasing report gives the choices, IBIAS and the unit counts, the predicted figures at every corner, every row with its rank and margin, the hot-corner margins on f_H and current, the fault forecast, and for each corner every device's ID, VGS, VDS, VSB, VDSsat, gm/ID, region and headroom, the branch currents and the node voltages.

### Tests

`tests/telescopic.test` holds the grid minimums and the rounding of the finger width, the worst-case and ranking pickers with unequal values in both orders, rows just inside and just past their limits, the committed sizing at every corner, hand calculations of f_H, gain and noise from the plan's relations at tt, and the infeasible case `tests/cases/spec_margin_uniform.spec` with a uniform 10 % margin, which must stop with its shortfalls.

`tests/rows.test` holds both terms of the headroom rule and the bias branches' VDSsat, the baseline, rectified and spread rows just inside and just past their limits, the own rows below the binding rows and the rectified row in neither shortfall, the Cin count at 39.4 dB and one unit fewer, the worst corner setting it in either order, the refusal of an open-loop gain under the row, the offset and spread sums, the unit diode, and the rectified current at ff_hot against ngspice within 20 %. `tests/mismatch.test` repeats the mismatch runs on 40 seeds, each sigma within 30 % of the forecast.

`tests/highpass.test` holds the series pair's current against the resistance of `amplifier::pseudo` at small voltage and its odd symmetry, the THD of two hand tables, the THD and f_L of the feedback network against an ngspice run around an ideal OTA, and the tuning of a 200 Hz corner and of two that no chain meets. `tests/bounds.test` holds the two hand bounds against hand calculations and each just past its limit. `tests/specs.test` sweeps three specifications of `tests/cases/` on a few candidates each with the region check: an EEG channel (`spec_eeg.spec`) and a spike channel with a 200 Hz high-pass corner (`spec_spike.spec`), which are sized, and `spec_unmeetable.spec`, which is refused with its bound. The spike sizing misses the gain row in its region check at ff_hot, and specs-3 is a listed miss in `tests/misses` (Topology study of the biopot_amp OTA, Spike channel).

`tests/folded.test` holds the sink copies and the refusal of a sink current that is no whole number of them, hand calculations of the folded cascode's f_H, supply current and noise at tt (the noise with the sinks within 20 %, and outside that band without them), and the cases `tests/cases/spec_folded_current_under.spec` and `spec_folded_current_over.spec`, whose current budgets lie just under and just over the folded cascode's least feasible current.

## sweep

`sisamp sweep [SPEC]` evaluates every combination of the lists of both topologies at every corner, writes one CSV file a topology, picks the best candidate of each and the winner, writes the winner's sizing and biasing report, and checks the region in ngspice. `make sweep` runs it on the default specification. `make design` copies `build/sweep/sizing.tcl` and `build/sweep/sizing.md` into `design/biopot_amp/` (as `sizing.tcl` and `biasing.md`) and then runs `make views`, which draws the schematics and the benches from that sizing (see emit below). `make check-sizing` fails while the committed files differ from the ones just made.

| option | default | meaning |
| --- | --- | --- |
| `--config` | `signoff/NAME.toml` for `NAME.spec`, or `signoff/biopot_amp.toml` where that file does not exist | sign-off configuration |
| `--tables` | `build/tables` | folder of the device tables |
| `--out` | `build/sweep` | folder of the CSV files, the sizing, the report and the region check's points |
| `--jobs` | the number of cores | worker processes |
| `--choice` | | a dict from topology to lists that replace its own, for instance `{folded {pair_length_um {2}}}` |
| `--simulate` | `1` | run the region check (1) or not (0) |
| `--pending` | | open items; the winner's short rows and every region miss must stand there |

### Workers

Worker K of N loads the tables and evaluates the candidates whose number, counted from 0, leaves K over N, of each topology in turn. Each has a run folder `build/runs/sweep/OUT/worker-K`, OUT being the last part of `--out`, and writes its lines to `build/sweep/parts/K.csv`, closing each topology with a count line. The command prints the progress of each topology in tenths (`sweep folded 72/144`) and fails on a worker's non-zero exit, on a part that is missing, and on a count that differs from the product of the lists.

### CSV files

`build/sweep/TOPOLOGY.csv` has one line a candidate in the order of the lists' product, and ends with the line `# N candidates`. The rectified row, of rank `network`, stands in neither misses column and in neither shortfall, so it sets no status, but it counts in the shortfall that picks the worst corner.

| column | content |
| --- | --- |
| topology, candidate | the topology and the candidate's number from 1 |
| one column a choice | the value of each list |
| tail_ua | the tail current that the search solved, empty for a candidate that could not be evaluated |
| status | feasible, own_short (every binding row met, an own row missed), infeasible or error |
| noise_uv, current_ua | the worst noise and supply current over the corners |
| f_high_khz, f_high_corner | the least f_H and its corner, the binding corner |
| gain_db, swing_v | the least gain, and the least swing up, down and up at vdd_min_v |
| worst_corner | the corner with the largest shortfall, or the binding corner where every row holds |
| binding_shortfall, own_shortfall, area_um2 | the ranking's figures |
| binding_misses, own_misses | the binding and own rows missed at one corner or more; every such row not named is met |
| note | the message of a candidate that could not be evaluated |

### Winner

The best candidate of each topology is the first in the sizer's ranking, the lower candidate number breaking a full tie. The winner is the topology whose best candidate ranks first by the same ranking, so that a topology that meets every binding row wins over one that does not, the nearer to the own rows wins next, and then the lower supply current and the smaller area. The sizing written for it says `sisamp sweep` in its first line and in its generator key, and the winner's short rows are held against `--pending` as `sisamp:size:TOPOLOGY:CORNER.ROW`, as size holds them.

`build/sweep/summary.tcl` sets `summary` to a dict of the specification's path as given to the command (`spec`), the winning topology (`winner`), the best candidate of each topology (`bests`) and the points of the region check (`points`).

### Region check

For each topology the sweep takes the best candidate and, among the candidates that meet every binding row, the one of least noise and the one of least current. Each point's sizing and netlist go to `build/sweep/points/TOPOLOGY-POINT/`, and ngspice runs `.op`, `.ac` from 1 Hz to 1 MHz and `.noise` on it at tt and at its binding corner, one process a point and corner (package `sisamp::region`). The winner's best candidate, which becomes the sizing, is run at every corner of the specification. The bench is check-op's (see check-op below), with the load of the specification that the sizing names on OUT (10 pF) and the noise integrated over exactly its band. The region check reads every figure with the number reader of check-op. The command prints predicted against simulated gain, f_H, noise and current. A point that meets every binding row and whose simulated figure lies past the specification's own limit is printed and must stand in `--pending` as `sisamp:sweep:TOPOLOGY:POINT.ROW`. `build/sweep/report.md` gives the best candidates side by side at every corner, their OTA devices, the ends of the feasible edges and the region check.

### Tests

`tests/sweep.test` holds the winner picker with unequal currents and with equal currents and unequal areas, each in both orders, the best and edge pickers in both orders, an error line, a part without its count line and a missing part, and the whole pipeline in one process on two specifications: the default one, which the telescopic OTA wins, and `tests/cases/spec_swing_one_volt.spec` (0.5 V each way and 9 uA), which the folded cascode wins. `tests/region.test` holds the measures on an RC low-pass and its double, a gain stage, a resistor's noise and a resistor's supply current, a sweep with no 3 dB crossing, a deck that ngspice refuses, the parser and each limit just inside and just past, and one run of the committed block at tt.

## plot

`sisamp plot [SPEC]` reads `build/sweep/TOPOLOGY.csv` and `build/sweep/summary.tcl` and draws with gnuplot, as PNG and SVG in `doc/figures/` (option `--out`), the candidates in the plane of noise against supply current (`feasible_regions`) and of f_H at the binding corner against supply current (`f_high_current`). Each topology has its colour. A candidate that meets every binding row is drawn full, one that misses only the current or only the noise row in a lighter shade, and one that misses both and nothing else paler still. The specification's noise, current and upper band edge are dashed lines, and the winner is ringed. `make figures` runs it; CI does not redraw the figures.

plot takes the sweep of its own specification only. It stops before it draws on a summary whose `spec` is another file than SPEC, with a message that names both, and on a summary without `spec`, which an older sweep wrote. The two paths are compared as files, so a relative and an absolute path of one spec agree.

The reader refuses, naming the file and the line, a missing or short header, a line with another number of fields, a figure that is not a number, an unknown status, a status that disagrees with the misses, a candidate out of sequence, and a missing or wrong count line. gnuplot's non-zero exit or any output on its standard error fails the step. `tests/plot.test` holds each of these cases, the classes, and two draws that must give the same bytes. It also reads the case summaries `tests/cases/sweep_summary*.tcl` of the drawn spec, of another spec and of none, alone and through `sisamp plot`.

## emit

`sisamp emit` writes the views of a sizing file. The sizer's own netlist is the reference, and the cells that xschem draws are netlisted and held against it. Each run takes exactly one view, and a run with none or with two stops with `sisamp: emit: give one of --netlist, --schematic, --benches and --picture`.

| view | writes | default `--out` |
| --- | --- | --- |
| `--netlist` | the sizer's own SPICE netlist of every cell | `build/sized/biopot_amp.spice` |
| `--schematic` | the xschem schematic, symbol and netlist of every cell | `build/schematic` |
| `--benches` | the xschem schematic and the ngspice deck of each testbench | `build/benches` |
| `--picture` | the schematic of biopot_amp as SVG | `doc/figures/biopot_amp_schematic.svg` |

| option | default | meaning |
| --- | --- | --- |
| `--sizing` | `design/biopot_amp/sizing.tcl` | sizing file, read with `sisamp::sizing::read`, for every view but the picture |
| `--spec` | `specs/biopot_amp.spec` | specification file, for the benches |
| `--cells` | `design/biopot_amp` | folder of the cells' schematics and symbols, which the benches place and the picture exports |
| `--out` | see above | netlist file, folder of the schematics or benches, or picture file |

`make schematic` draws the schematics into `build/schematic`. `make views` copies the schematics, symbols and netlists just built into `design/biopot_amp/`, then draws the benches from them and copies those into `benches/`. The sign-off's rebuilt check fails while the committed views differ from the ones just built. `make picture` exports the picture.

### Sizing keys read

| key | used for |
| --- | --- |
| `cells` | one subcircuit for each cell, with the ports of its `ports` in their order |
| `devices` | MOSFETs, each with `cell`, `model`, `finger_width_um`, `length_um`, `fingers`, `m` and `nets` with `d`, `g`, `s` and `b`, and optionally `role` |
| `capacitors` | MIM capacitors, each with `cell`, `top`, `bottom` and `units` |
| `mim` | `unit_w_um` and `unit_l_um` of one capacitor unit, needed when there are capacitors |
| `instances` | instances of own cells, each with `cell` (the parent), `of` (the child) and `nets` in the order of the child's ports |

`devices`, `capacitors` and `instances` may be left out. The other keys of a sizing, such as `predicted`, are not read.

The OTA inputs are the gate nets of the devices whose `role` is `input pair`. They are followed up through the ports of the cells that hold them, and down into every cell whose instance meets them, except where the net is VREF. In biopot_amp the gates INN and INP of M1 and M2 in biopot_ota reach XN and XP through XOTA, and from there the ports XN and XP of biopot_mim and biopot_pres.

### Netlist

`sisamp emit --netlist` reads a sizing file and writes a plain SPICE netlist that holds one `.subckt` for every cell of the sizing. The netlist holds kit devices and instances of the sizing's own cells only, so it can be included in any ngspice deck that loads the kit's model library.

The package is `sisamp::emit` 0.1 in `lib/sisamp/emit.tcl`. `sisamp::emit::netlist SIZING SOURCE` returns the text for a sizing dict, and `sisamp::emit::write_netlist ROOT SIZING OUT` reads the file and writes the netlist, creating the folder of OUT where needed.

The first line is a comment that names the command and the sizing file by its path relative to the project root, and says that the file is not edited by hand. The netlist carries no date or time, so the same sizing always gives the same bytes.

The cells are written children first and otherwise in the order of `cells`, so biopot_ota, biopot_mim and biopot_pres come before biopot_amp. Each `.subckt` line is followed by a `*.PININFO` line that gives every port a direction.

| port | direction |
| --- | --- |
| INN, INP, VREF, IBIAS, RST | I |
| OUT | O |
| any other port | B |

Within a cell, the devices come first, then the capacitors, then the instances, each in the order of its dict.

| sizing entry | instances written |
| --- | --- |
| device NAME with `m` 1 | `XNAME d g s b sky130_fd_pr__MODEL L=.. W=.. nf=.. ad=.. as=.. pd=.. ps=.. nrd=.. nrs=.. sa=0 sb=0 sd=0` |
| device NAME with `m` N above 1 | N equal lines `XNAME_1` to `XNAME_N` |
| capacitor NAME of N units | `XNAME_1` to `XNAME_N`, each `top bottom sky130_fd_pr__cap_mim_m3_1 W=unit_w_um L=unit_l_um MF=1 m=1` |
| instance XNAME | `XNAME NETS CELL` |

W is the total width, `fingers` times `finger_width_um`, and `nf` is `fingers`. The parameters after L are written by `sisamp::models::geometry`, as the kit's xschem symbol writes them. The capacitor parameters follow the kit's symbol `cap_mim_m3_1.sym`, top plate on its pin c0. Each unit carries both MF and m, as that symbol writes them, because the model reads m and ngspice ignores MF. No MOSFET instance carries `m=` or `mult=`. Lengths and widths are written as the shortest decimal that reads back as the same value, so 4.0 um is written 4.

In ngspice, a device M1 of biopot_ota placed as XOTA in biopot_amp, itself placed as X1 in a deck, is the model instance `m.x1.xota.xm1.msky130_fd_pr__nfet_01v8`.

### Errors

Every fault of the sizing stops `--netlist` with exit status 1 and the message `sisamp: emit: SIZING: ...` on standard error, where SIZING is the path of the sizing file relative to the project root. The netlist is written to `OUT.PID.part` and renamed to OUT only when complete, so a refused sizing leaves no new file. A netlist that an earlier run wrote at OUT is left as it was.

| fault | message after the path |
| --- | --- |
| no `cells`, a section that is not a dict or that names an entry twice | `the sizing has no cells`, `KEY is not a dict`, `KEY names NAME twice` |
| a cell without ports, or naming a port twice | `cell CELL has no ports`, `cell CELL names a port twice` |
| a device, capacitor or instance in a cell that `cells` does not list | `device NAME is in cell CELL, which cells does not list`, and likewise for a capacitor or instance |
| an instance of a cell that `cells` does not list | `instance NAME is of cell CELL, which cells does not list` |
| a missing key or net | `device NAME has no KEY`, `device NAME has no net b` |
| a model other than nfet_01v8, pfet_01v8 and pfet_01v8_lvt | `device NAME has model 'MODEL', not one of ...` |
| a finger width or length that is not a plain decimal number | `device NAME has length_um '040', not a plain number` |
| a device that `sisamp::grid::check_device` refuses | `device NAME: ` followed by its message, such as `finger width 0.415 um is under 0.42 um` |
| `fingers`, `m` or `units` not a whole number above 0, or with a leading zero | `device NAME has m '0', not a count above 0` |
| a total width that `%g` cannot write in six significant digits | `device NAME has W 1000.005 um, which the kit geometry's six digits cannot write` |
| a name, port or net that is empty or holds a space or `=` | `device NAME net d 'X N' is empty or holds a space or =` |
| an instance name that does not begin with X, or a net count that differs from the child's port count | `instance NAME does not begin with X, ...`, `instance NAME has N nets for the M ports of CELL` |
| a cell that holds itself through its instances | `cell CELL holds itself through A > B > A` |
| two instances of one name in a cell, compared without case as ngspice does | `cell CELL would hold two instances named NAME` |
| a device with its body on an OTA input, or with its drain or source on one and its body on another net than VREF | `device NAME has its d on XN, INN of XOTA, and its body on VSS; a junction on an OTA input must have VREF on its far side`, and for an input reached down through a port `... has its d on N, INN of XOTA through port N of XNET, and its body on VDD; ...`; for a body `device NAME has its body on XN, INN of XOTA; the well junction would leak onto that input` |
| capacitors without `mim`, or a unit size that is not a number above 0 | `the sizing has capacitors and no mim`, `mim KEY 'VALUE' is not a number above 0` |

A missing or unreadable sizing file stops the command with the message of `sisamp::sizing::read`.

### Schematics

`sisamp emit --schematic` draws every cell of the sizing with xschem, through xschem's Tcl API in batch without a display. The cells are drawn children first, in the order of the netlist, so biopot_ota, biopot_mim, biopot_pres and then biopot_amp. For each cell, the script `lib/sisamp/xschem/cells.tcl` places the items that `sisamp::schematic::plan` gives, saves `CELL.sch` and makes the symbol `CELL.sym` with `xschem make_symbol`. The symbol is then given a text that names its generator and the sizing file. A parent places the symbols of its children just made.

| item | drawn as |
| --- | --- |
| title | a text that names the cell and the sizing file |
| port | `ipin.sym`, `opin.sym` or `iopin.sym` by the port's direction in the netlist (see Netlist), in the order of the ports |
| device | the kit symbol `sky130_fd_pr/MODEL.sym` with the emitter's L, W, nf and geometry parameters, `mult=1` and `spiceprefix=X` |
| device of `m` copies | one such symbol whose name lists `NAME_1,NAME_2,...`, which xschem netlists as the instances `XNAME_1` to `XNAME_m` on the same nets, with a text that gives the count |
| capacitor of N units | one `sky130_fd_pr/cap_mim_m3_1.sym` whose name lists the N unit names, with the unit's W and L and `MF=1` |
| instance of an own cell | the child's symbol, in a row below the devices and capacitors |

Every terminal and pin meets its net through a `lab_pin.sym` label, and no wires are drawn. The copies of a device are one symbol because xschem reports overlapping instances as netlist errors. A child symbol whose pins are not the ports of its cell, in their order, is refused.

Each cell is then netlisted by xschem with the top as a subcircuit, so the netlist of biopot_amp holds every cell below it. `sisamp::schematic::compare` holds that netlist against the sizer's own netlist of the same sizing, element for element, and the command writes nothing into OUT when the two differ. For each subcircuit the comparison takes the ports in order and the element lines in any order, with continuation lines joined, comments and `.end` dropped, and the `mult=1 m=1` that xschem adds to every kit device taken off. Runs of spaces count as one, and otherwise the lines must match exactly.

The drawings are made in the run folder, and the command then writes `CELL.sch`, `CELL.sym` and `CELL.spice` of every cell into OUT. Each `CELL.spice` is xschem's netlist under the first line `** generated by xschem from design/biopot_amp/CELL.sch, drawn by sisamp emit --schematic`, without xschem's `** sch_path:` and `** sym_path:` lines, which name the build folder.

### xschem runs

Every xschem run works in a run folder under `build/xschem/`, `cells` for the schematics, `benches` for the benches and `picture` for the picture, which the command clears before its first run. The run has a HOME of its own in that folder and keeps its undo in memory, because parallel xschem runs otherwise exit without a netlist. Its start-up file `xschemrc` sources the kit's `$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc` and adds the folder of the cells' symbols to XSCHEM_LIBRARY_PATH, the run folder itself for the schematics and the `--cells` folder for the benches and the picture, because xschem finds the own symbols through its library path and not beside the schematic. xschem hands a script no arguments, so the sizing, the specification and the folders reach the script in environment variables named `SCHEMATIC_...`. The output of every run is appended to `xschem.out` in the run folder.

| fault | message after `sisamp: ` |
| --- | --- |
| no kit start-up file | `schematic: no xschemrc under PDK_ROOT (PATH)` |
| xschem ends with a non-zero status | `schematic: xschem failed (CODE); see RUN/xschem.out` |
| a drawing, symbol or netlist that xschem did not write | `schematic: xschem wrote no CELL.sch; see RUN/xschem.out`, `schematic: xschem wrote no netlist PATH` |
| a netlist without the cell's subcircuit | `schematic: the netlist PATH has no subcircuit CELL` |
| a cell that the sizing lacks, or a child symbol with other pins | `schematic: cell CELL is not among the sizing's cells`, `schematic: the symbol of CELL has pins ..., not the ports ...` |
| an xschem netlist that differs from the sizer's | `schematic: the xschem netlist differs from the sizer's netlist:` and up to ten lines such as `biopot_mim: only the sizer's netlist has: XCFN_3 ...` |

### Benches

`sisamp emit --benches` draws the six testbenches ac, noise, cmrr, psrr, loop and mc of the top cell in one xschem run (`lib/sisamp/xschem/benches.tcl`) from `sisamp::benches::plan`, and netlists each into a plain ngspice deck. The benches place the symbols in the `--cells` folder, so the cells must be drawn into that folder first, and xschem netlists the cells from their schematics there. The command writes `BENCH.sch` and `BENCH.spice` of each bench into OUT. Each deck is xschem's netlist under the first line `** BENCH bench of biopot_amp, netlisted by xschem from benches/BENCH.sch`, without the lines that name the build folder. The sign-off configuration names the committed decks in `benches/`.

Every bench but loop places the top cell as XDUT, with VSS on ground. The loop bench places the instances of the top cell apart instead, with VSS on ground and the OUT of the OTA on the node OTAOUT, so that a probe breaks the loop between the OTA and the feedback network. The OTA is the one instance whose cell holds the devices of role `input pair`.

| part | between | value |
| --- | --- | --- |
| VSUP | VDD and ground | `dc {vdd} ac 0` |
| VVREF | VREF and ground | `vref_v` of the sizing |
| IBIAS | from VDD into IBIAS | `ibias_ua` of the sizing |
| VRST | RST and ground | 0 V |
| CLOAD | OUT and ground | `load_pf` of the specification |
| BTEMP | TEMP and ground | the simulator's temperature |
| VINP, VINN | INP and INN, each from VREF | `dc 0 ac 0.5`, and `dc 0 ac 0.5 180` on VINN, so the difference has a magnitude of 1 |
| VINP, VINN in the loop bench | INP and INN, each from VREF | `dc 0` |
| VPROBE, loop bench only | OTAOUT to OUT | `dc 0 ac 1` |
| IPROBE, loop bench only | from ground into OUT | `dc 0 ac 0` |

A deck holds neither the kit's model library nor the temperature nor the parameter `vdd`, which the run that uses it supplies. Its control text stands in the schematic as a code block. It sets the gmin of check-op's deck (see Bench under check-op) and, inside `.control`, one thread, then runs the parts of its bench.

| bench | analyses | printed |
| --- | --- | --- |
| ac | `op`, then `ac dec 50 1e-5 1e6` | `idd_ua`, `input_dc_mv`, `gain_db`, `f_low_hz`, `f_high_khz` |
| noise | `op`, then `noise v(out) vinp` on the linear grid of check-op over `band_hz`, with VINP at ac 1 and VINN at ac 0 | `vn_uv`, `nef` |
| cmrr | `op`, then one ac point at `cmrr_hz` driven differentially and one with VINN turned in phase | `cmrr_db` |
| psrr | `op`, then one ac point at `psrr_hz` driven differentially and one with the inputs off and VSUP at ac 1 | `psrr_db` |
| loop | `ac dec 50 1 1e9` with VPROBE at ac 1, then again with IPROBE at ac 1 and VPROBE at ac 0 | `loop_gain_db`, `ugf_hz`, `pm_deg` |
| mc | the analyses of ac and noise | the figures of ac and noise, and `pass` |

| figure | unit | read as |
| --- | --- | --- |
| `idd_ua` | uA | the current drawn from VSUP at the operating point, IBIAS included |
| `input_dc_mv` | mV | the larger distance of XN and XP from VREF at the operating point |
| `gain_db` | dB | the peak of db(v(out) / (v(inp) - v(inn))) over the sweep |
| `f_low_hz`, `f_high_khz` | Hz, kHz | the first rising and the last falling crossing of 10 log10(2) dB under the peak |
| `vn_uv` | uV | `inoise_total`, the input-referred noise integrated over the grid |
| `nef` | | vn sqrt(2 Idd / (pi UT 4kT (f2 - f1))), with T from the node TEMP and f1, f2 the edges of `band_hz` |
| `cmrr_db` | dB | 20 log10 of the differential gain over the gain from both inputs in phase |
| `psrr_db` | dB | 20 log10 of the differential gain over the gain from VDD |
| `loop_gain_db` | dB | the loop gain at the geometric centre of `band_hz` |
| `ugf_hz` | Hz | the last falling 0 dB crossing of the loop gain |
| `pm_deg` | degree | 180 plus the phase of the loop gain at `ugf_hz` |
| `pass` | | 1 when `gain_db` lies within `gain_tol_db` of the specification's `gain_db`, `f_low_hz` is at or below the lower edge of `band_hz`, f_high at or above the upper edge and `vn_uv` at or below `noise_max_uv`, and 0 otherwise |

The loop gain joins the voltage run and the current run of Tian's probe by Middlebrook's formula. A measure that finds no crossing leaves its vector unset, so the echo that uses it is an ngspice error and the figure is not printed at all. The band, the gain limits, the noise limit, the load, `cmrr_hz` and `psrr_hz` come from the specification, VREF and IBIAS from the sizing, and the sweeps and gmin from `lib/sisamp/benches.tcl`.

| fault | message after `sisamp: ` |
| --- | --- |
| a bench that is not one of the six | `benches: no bench NAME (benches: ac noise cmrr psrr loop mc)` |
| no top cell, or more than one | `benches: the sizing has top cells A, B, not one` |
| an input pair in no instance, or in more than one | `benches: the input pair sits in N instances, not one` |
| a bench that xschem did not draw | `benches: xschem wrote no BENCH.sch; see RUN/xschem.out` |
| a deck without its control block | `benches: the netlist PATH has no control block` |

### Picture

`sisamp emit --picture` loads `biopot_amp.sch` from the `--cells` folder in xschem, zooms to fit and writes OUT with xschem's own `print svg`. xschem writes no PNG without a display, so the picture is SVG only. A picture that an earlier run wrote at OUT is deleted first, and a run that writes none stops with `schematic: xschem wrote no picture OUT; see RUN/xschem.out`. The sizing is not read.

### Packages

| proc | returns |
| --- | --- |
| `sisamp::schematic::draw ROOT SIZING OUT` | the cells, drawn, netlisted and held against the sizer's netlist |
| `sisamp::schematic::plan SIZING CELL DIRECTORY SOURCE` | the items of one cell's drawing, `{instance SYMBOL X Y FLIP PROPERTIES}` and `{text X Y SIZE STRING}` |
| `sisamp::schematic::compare FIRST SECOND` | one line for each difference of two netlists, none when they hold the same subcircuits, ports and elements |
| `sisamp::schematic::picture ROOT CELLS CELL OUT` | OUT, the SVG of CELL |
| `sisamp::benches::plan BENCH SIZING SPEC CELLS` | the items of one bench's drawing |
| `sisamp::benches::deck BENCH SPEC PROBES` | the lines that the bench's code block adds to the deck |
| `sisamp::benches::draw ROOT SIZING SPEC CELLS OUT` | the benches, drawn and netlisted |

The packages are `sisamp::schematic` 0.1 in `lib/sisamp/schematic.tcl` and `sisamp::benches` 0.1 in `lib/sisamp/benches.tcl`.

### Tests

`tests/emit.test` emits the small sizing `tests/cases/sizing_emit.tcl` and compares the result with the expected text. It changes one key of that sizing at a time for each fault, runs the command for the exit status and the absence of an output file, and loads the netlist in ngspice. In the ngspice run, MT is two copies of the diode MB on one gate, and its drain current must lie within 15 % of twice the bias current. The junction cases hold a switch on an OTA input in the top cell, in a cell between the top and the OTA, and in a sibling cell of the OTA that meets the input through its port. A run with no view or with two must stop and write nothing.

`tests/schematic.test` runs no xschem. It holds the committed xschem netlist of biopot_amp against the sizer's netlist of the committed sizing and the pins of the committed symbols against the ports. It finds a changed width, a lost element, an added one, ports in another order and a subcircuit in one netlist only, whichever netlist holds them, and refuses an element outside a subcircuit, an unknown cell and a child symbol with other pins. Its plan of biopot_mim names every capacitor unit once. It builds the control texts of mc, loop, cmrr and psrr from a changed specification and finds its limits and frequencies there, refuses an unknown bench, two top cells and an input pair in no instance, and finds in the committed decks the names that the probes read.

`tests/benches.test` runs each committed deck in ngspice with its own copies of the block's cells dropped, as the sign-off drops them, and a known circuit from `tests/cases/bench_*.spice` in their place, at a supply of 1.8 V and 37 C. Each figure is held against its hand value. The circuits are a band-pass of gain 100 for ac and mc, with offsets of either sign on XN and XP, a 10 kohm resistor for the noise and its NEF, two unequal dividers for cmrr, a known supply gain for psrr, and a loop of one pole and of two poles. A lower edge below the sweep must leave `f_low_hz` unprinted and fail the run, and a transistor of a model that the kit lacks must fail the run with no figure. The mc deck must pass just inside and fail just past each limit of gain, both band edges and noise. A figure that ngspice does not print, or a run with an error line, counts as failed and never as zero.

## check-op

`sisamp check-op` holds the sizer's predictions against ngspice. For every corner under `predicted` in the sizing file, it simulates the netlist of biopot_amp on a bench, reads the operating point of the predicted devices and the input-referred noise, compares them with the predictions, and holds the devices of the signal path to the headroom rule.

| option | default | meaning |
| --- | --- | --- |
| `--sizing` | `design/biopot_amp/sizing.tcl` | sizing file that holds `predicted` |
| `--netlist` | `design/biopot_amp/biopot_amp.spice` | netlist of biopot_amp and its cells, as `sisamp emit --schematic` or `--netlist` writes it |
| `--config` | `signoff/biopot_amp.toml` | sign-off configuration, whose limits file defines the corners and whose `[spice]` table gives the simulator options |
| `--pending` | `signoff/pending` | open items, where accepted misses are listed |
| `--jobs` | the number of cores | ngspice runs at once |
| `--rows` | | also print a pending row for each miss |

### Bench

Every corner of the predictions must be a corner of the limits file, and each must hold a `devices` and a `pseudo` part with entries. The sizing must name its specification under `spec`, which gives the noise band and the load, and its signal path under `signal_path`. A missing or empty part, a missing `spec` or `signal_path`, and a `signal_path` device that the sizing lacks each stop the command before any run. The deck of a corner is written to `build/runs/check/CORNER/deck.sp`. It loads the corner's model cards with the passive corners swapped in, as the device tables do, and sets the corner's temperature and the options of the configuration (gmin of 1e-18). It includes the netlist by its absolute path and places biopot_amp as X1, with its pins in the order of `cells biopot_amp ports`.

| port | bench |
| --- | --- |
| VDD | source at the corner's supply |
| VSS | ground |
| VREF | source at `vref_v` |
| IBIAS | ideal current source of `ibias_ua`, drawn from VDD into the pin |
| RST | source at 0 V |
| INN | held at VREF by a source |
| INP | `Vin INP INN dc 0 ac 1`, floating on INN |
| OUT | `load_pf` of the specification to ground |

After `op`, the deck echoes ID, gm, gds, VDS and VDSsat of every device in the corner's predicted `devices`, VDS and VDSsat of every device of `signal_path`, and gds of every device of each `pseudo` entry. A device of biopot_amp is read at `x1.xNAME`, and a device of another cell at the path that the sizing's `instances` give, such as `x1.xota.xNAME`. A device with `m` above 1 has its current and conductances summed over its instances `XNAME_1` to `XNAME_m`, and its voltages read off the first, and the netlist must hold exactly the instances that `m` gives. Then `noise v(OUT) Vin lin` runs from exactly the lower to exactly the upper edge of the specification's band, and `inoise_total` of the integral plot is echoed in uV. The grid is linear, with steps of a quarter of the lower edge (between 100 and 10000 intervals), so 2797 points from 10 Hz to 7 kHz. ngspice refers each interval to the input with the gain at its upper point, and a step of that size keeps the error near 0.02 %.

Each corner is one single-threaded `ngspice -b deck.sp` process in its own run folder, started through the tool's pool.

A corner fails when ngspice ends with a non-zero status, when its output holds a line that begins with `Error` or `fatal` or reports an interrupted or aborted simulation, or when an echoed figure is missing or not a number. A singular matrix also fails the corner. ngspice only warns of it and then finds an operating point by a transient, which the floating node makes meaningless. Any failed corner stops the command with exit status 1 and a message that names the corner and its run folder. A figure is never taken as zero or skipped.

The figures of the sizing and of the ngspice output are read by `sisamp::values::number`, the reader that the region check also uses. It takes plain finite decimals only and refuses Inf, NaN, hex and an integer with a leading zero such as 040, which `expr` would read as octal 32.

### Comparison

| quantity | device column | predicted | simulated | band |
| --- | --- | --- | --- | --- |
| `gm` | device name | `gm_s` | gm, in S | 15 % |
| `gds` | device name | `gds_s` | gds, in S | 15 % |
| `vds` | device name | `vds_v` | abs(VDS), in V | 20 mV |
| `headroom` | device name | `vds_v` - `vdsat_v` | abs(VDS) - abs(VDSsat), in V | 20 mV |
| `resistance` | pseudo entry name | `resistance_ohm` | sum of 1/gds of its devices, in ohm | 15 % |
| `noise` | `block` | `noise_uv` of `figures` | integrated input-referred noise, in uV | 15 % |

The error of a relative row is predicted / simulated - 1, and that of a `vds` or `headroom` row is predicted less simulated, printed in mV. A row whose error lies past its band either way is a miss, and an error of exactly 15 % or 20 mV is not. A simulated figure of 0 gives an infinite relative error, which is a miss.

A device whose simulated |ID| is under 1 nA gets no gm, gds, VDS or headroom row. It is listed under "left out" with its current instead, so that an off switch or a pseudo-resistor device is seen to be left out rather than lost. The 1 nA rule does not apply to the devices of a `pseudo` entry, whose resistance row is always written.

### Headroom rule

Each device of `signal_path` is held at every corner to VDS at or above the larger of VDSsat + 50 mV and 4 UT, with the simulated figures taken as magnitudes and UT at the corner's temperature in the sign-off configuration. These rows are written whatever the device's current. A margin of exactly 0 passes, and a device under it is out of saturation.

The command prints the comparison with the columns corner, device, quantity, unit, predicted, simulated, error and `miss`, then the left-out list, then the signal path with VDS, VDSsat, the VDS needed and the margin, and a summary line with the counts of rows, misses, signal-path rows and devices out of saturation.

### Misses and signoff/pending

Each miss has the key `sisamp:predict:CORNER:DEVICE.QUANTITY`, such as `sisamp:predict:tt:M1.gds` or `sisamp:predict:tt:M1.vds`. The noise row is `sisamp:predict:CORNER:block.noise`. A device out of saturation has the key `sisamp:saturation:CORNER:DEVICE`. A miss is accepted when its key is listed in the pending file, which holds one `key  reason` a line with `#` comments and blank lines between.

The command exits with status 1 when a miss is not listed, and also when a listed `sisamp:predict:` or `sisamp:saturation:` row no longer misses, so that the list stays true. Each such key is named on standard error. Otherwise it exits with 0. Listed rows of the form `sisamp:predict:CORNER:schematic.ROW` belong to check-schematic, and check-op never takes them as no longer missing. Other rows of the pending file are not read. With `--rows`, the command prints a pending row for each current miss, the key and a reason that gives both figures and the error in % or mV, or for a device out of saturation its VDS, the VDS needed, VDSsat and the margin, ready to paste.

### Package and tests

The package is `sisamp::check` 0.1 in `lib/sisamp/check.tcl`. The comparison runs apart from ngspice, on plain dicts.

| proc | returns |
| --- | --- |
| `sisamp::check::compare CORNER PREDICTED SIMULATED` | the rows and the left-out devices of one corner, from its `predicted` entry and a dict `{devices {NAME {id .. gm .. gds .. vds .. vdsat ..}} noise_uv ..}` |
| `sisamp::check::saturation CORNER TEMPERATURE NAMES SIMULATED` | one headroom-rule row for each device of NAMES |
| `sisamp::check::hold SIZING CONFIG SIMULATED` | the rows, the left-out devices and the headroom-rule rows of every simulated corner |
| `sisamp::check::noise_analysis BAND` | the noise line of the deck for a band |
| `sisamp::check::noise_grid BAND` | the linear grid of that line, which the noise and mc benches share |
| `sisamp::check::pending PATH` | the pending file as a dict from key to reason |
| `sisamp::check::verdict MISSES PENDING ?OWNED? ?FOREIGN?` | the unlisted misses, and the listed rows that no longer miss among those whose key matches a pattern of OWNED and none of FOREIGN, by default check-op's |
| `sisamp::check::simulate ROOT SIZING CONFIG NETLIST JOBS` | the simulated dict of every predicted corner |

`tests/check.test` feeds the comparison with figures of known error, at 14.9, 15 and 15.1 % of either sign and at 19.9, 20 and 20.1 mV, with negative pfet figures, and with currents about 1 nA. It holds the headroom rule 0.1 mV either side of each of its two terms and at two temperatures, the pending rules for both kinds of key, the deck with its load and its noise grid, a corner without devices or pseudo, a sizing without spec or signal_path, the reading of outputs that lack a figure, hold an error or warn of a singular matrix, and the one number reader on 040, 1e-3, abc and an empty text. Three cases run ngspice. The first includes a netlist that calls a missing subcircuit. The other two run the command on the stand-in `tests/cases/check_amp.spice` with the hand-worked sizing `tests/cases/check_sizing.tcl` at tt. The first of them lists every miss, and the second lists one miss too few and one row that no longer misses. Both use the command's own run folder `build/runs/check/tt`. The stand-in's noise comes from one 1 Mohm resistor and must lie within 0.1 % of sqrt(4 k T R (7000 Hz - 10 Hz)) at 310.15 K, which is 10.94 uV.

## check-schematic

`sisamp check-schematic` holds the sizer's predicted figures of the block against the sign-off's figures of the schematic. It reads the table of figures that the sign-off writes for its last whole run, and compares six figures at tt, ss_cold and ff_hot with the figures under `predicted CORNER figures` of the sizing. It runs no simulation. `make check-schematic` runs it after the sign-off.

| option | default | meaning |
| --- | --- | --- |
| `--sizing` | `design/biopot_amp/sizing.tcl` | sizing file that holds `predicted` |
| `--values` | `build/signoff/biopot_amp/spec/values.csv` | the sign-off's figures of its last whole run |
| `--pending` | `signoff/pending` | open items, where accepted misses are listed |
| `--markdown` | | print the rows as a Markdown table |

### Figures file

The file begins with the header `row,where,value,unit,netlist` and holds one figure a line, split as CSV. Only the lines whose `netlist` is `schematic` and whose `where` is a plain corner name are read. Lines of mismatch samples and of summaries, whose `where` holds a space, and lines of other netlists are skipped, because the sizer predicts no figure for them.

| fault | message after `sisamp: check-schematic: ` |
| --- | --- |
| no readable file | `no figures file PATH; run the sign-off first` |
| another first line | `PATH does not begin with the header row,where,value,unit,netlist` |
| a line that does not split, or that does not hold five fields | `PATH line N does not parse: LINE`, `PATH line N has K fields, not 5: LINE` |
| a value that is not a plain number | `PATH line N has the value 'VALUE', not a number` |
| a row given twice at one corner | `PATH gives ROW at CORNER twice` |
| a row that the file lacks at a corner | `the sign-off printed no ROW at CORNER` |
| a prediction that the sizing lacks | `the sizing predicts no KEY at CORNER` |

Each fault stops the command with exit status 1, so a missing figure is never taken as zero.

### Comparison

| row | prediction | unit |
| --- | --- | --- |
| `gain` | `gain_db` | dB |
| `noise` | `noise_uv` | uV |
| `supply_current` | `current_ua` | uA |
| `f_high` | `f_high_khz` | kHz |
| `f_low` | `f_low_hz` | Hz |
| `phase_margin` | `phase_margin_deg` | deg |

Each row is compared as a relative row of check-op, with the error predicted / schematic - 1 and the same band (see Comparison under check-op). The command prints the rows with the columns corner, row, unit, predicted, schematic, error and `miss`, and a summary line with the counts of rows, misses and listed misses. With `--markdown`, the rows are printed instead as a Markdown table with the columns row, corner, unit, predicted, schematic and difference, for the block's document.

### Misses and signoff/pending

Each miss has the key `sisamp:predict:CORNER:schematic.ROW`, such as `sisamp:predict:tt:schematic.f_high`. The command exits with status 1 when a miss is not listed in the pending file, and also when a listed row of that form no longer misses, and names each such key on standard error. Otherwise it exits with 0. The device rows and the headroom-rule rows are left to check-op. Each check passes `sisamp::check::verdict` the key patterns that it owns.

### Package and tests

The package is `sisamp::predict` 0.1 in `lib/sisamp/predict.tcl`. It reads the file with tcllib's `csv` and compares with `sisamp::check::row`.

| proc | returns |
| --- | --- |
| `sisamp::predict::values PATH` | the schematic's figures at plain corners, as a dict from row to corner to value |
| `sisamp::predict::compare SIZING VALUES` | the rows of every corner, each a row of `sisamp::check::row` with its unit |
| `sisamp::predict::table ROWS` | the printed table, one line a row |
| `sisamp::predict::markdown ROWS` | the Markdown table |

`tests/predict.test` reads `tests/cases/values_good.csv`, whose lines of samples and of another netlist must be skipped. It holds predictions 14.9 % and 15.1 % off a figure on either side, the error as the prediction over the schematic's figure less one, a row that the file lacks at a corner, a prediction that the sizing lacks, and a missing file, a missing header, a short line, a garbled value, a figure given twice and an open quote, each matched to its message. It also holds the ownership of the pending rows both ways, so that check-op leaves the block's rows alone and check-schematic leaves the devices' rows alone.

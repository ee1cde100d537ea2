# sisamp

sisamp is the Tcl tool that sizes biopot_amp from a specification file and carries the sized circuit to sign-off. It runs on Tcl 8.6 with tcllib, from the project's root, and drives ngspice. Its packages live in `lib/sisamp/`, and its entry is `bin/sisamp`.

## Commands

| command | what it does |
| --- | --- |
| `sisamp tables` | builds the device tables of every corner of the limits file from ngspice (see the reference Device tables, `doc/tables.md`) |
| `sisamp spec [SPEC]` | reads a specification file, `specs/biopot_amp.spec` by default, and prints its keys and corner definitions |
| `sisamp lookup DEVICE` | prints one point of a table, at a VGS, a current density or a gm/ID, with `--noise` for the noise figures, or one pseudo-resistor point |
| `sisamp help` | lists the commands; `sisamp COMMAND --help` lists a command's options |

`sisamp tables` takes `--config` (the sign-off configuration, `signoff/biopot_amp.toml` by default), `--corners`, `--out` (`build/tables`) and `--jobs`. It starts one process for each corner, which runs one ngspice process and then writes that corner's tables. A failure of any command stops it with a non-zero exit status and a message on standard error that names the file and the key, bound or corner at fault.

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

The script is read in a safe Tcl interpreter that holds no command but `set`, so a spec carries values and no code. It can neither reach files, programs or the network nor loop. Numbers are written in plain decimal notation.

### Keys

Each key carries its unit in its name. Every key must be present and no other key is taken.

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
| `corners` | | {tt ss_cold ff_hot ss_1v62} | corners at which the sizing holds, named as in the limits file |
| `margins` | | see below | margin kept on each predicted figure |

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
| `sisamp::spec::read ROOT PATH ?CONFIG?` | the checked spec, with the key `corner_defs` added |
| `sisamp::spec::margin SPEC NAME` | the margin NAME of a spec that `read` returned |

ROOT is the project root. PATH names the spec file, relative to ROOT or absolute. CONFIG names the sign-off configuration relative to ROOT. It is `signoff/NAME.toml` by default, where NAME is the file name of the spec without `.spec`, so `specs/biopot_amp.spec` is read with `signoff/biopot_amp.toml`. The package is `sisamp::spec` 0.1 in `lib/sisamp/spec.tcl`.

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
| a supply, the current, the gain tolerance, the noise, the load or the swing at 0 or below | `PATH: KEY VALUE is not above 0` |
| `vdd_min_v` above `vdd_v` | `PATH: vdd_min_v VALUE is above vdd_v VALUE` |
| `band_hz` with no edge, not two numbers, a lower edge at 0 or below, or a lower edge not below the upper one | `PATH: band_hz is empty`, `... is not two numbers`, `... lower edge VALUE is not above 0`, `... its lower edge VALUE is not below its upper edge VALUE` |
| `corners` empty or naming a corner twice | `PATH: corners is empty`, `PATH: corners names CORNER twice` |
| `margins` not a dict, a margin set twice, unknown or missing | `PATH: margins is not a dict`, `... sets KEY twice`, `... key KEY is not known`, `... has no KEY` |
| a margin that is not a number or is below 0 | `PATH: margins KEY 'VALUE' is not a number`, `PATH: margins KEY VALUE is below 0` |
| a corner that the limits file does not define | `PATH: corners names CORNER, which LIMITS does not define` |

A number passes when `string is double -strict` takes it and it is written in plain decimal notation. Inf, NaN, hex and integers with a leading zero are refused, because `expr` reads `010` as octal 8. `gain_db` may take any sign. The margins may be 0.

The sign-off configuration is read after the spec's own checks. A missing configuration or limits file, or a corner in the limits file that lacks a field, stops `read` with the message of `sisamp::config::read`, which names that file.

The reader does not compare the figures of the spec with the rows of the limits file, and it does not check `vdd_min_v` against the supplies of the corners.

### Tests

`tests/spec.test` reads the default spec and one file for each fault in `tests/cases/spec_*.spec`, and matches each message. It runs with the other suites under `tclsh tests/all.tcl`. The case of an unreadable file is not tested, because the suite runs as root in CI and root reads every file.

package require Tcl 8.6
package require json
package provide sisamp::config 0.1

namespace eval sisamp::config {
    variable corner_keys {process vdd temp res cap}

    # tomllib reads the files; the project writes no TOML parser.
    variable reader {
import json, sys, tomllib
from pathlib import Path
root, name = Path(sys.argv[1]), sys.argv[2]
def load(path):
    try:
        with open(root / path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        sys.exit(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"{path}: {error}")
config = load(name)
found = {"config": name, "limits": config.get("include", ""),
         "options": config.get("spice", {}).get("options", "")}
limits = load(found["limits"]) if found["limits"] else {}
found["corners"] = limits.get("corner", [])
found["rows"] = {row["name"]: {key: row[key] for key in ("min", "max") if key in row}
                 for row in limits.get("spec", []) if "name" in row}
print(json.dumps(found))
}
}

# Reads a sign-off configuration and the limits file that it includes.
# Returns a dict with config, limits, options (the [spice] options line),
# corners, a dict from corner name to {process vdd temp res cap}, and rows,
# a dict from each row name of the limits file to its min and max.
proc sisamp::config::read {root config} {
    variable reader
    variable corner_keys
    if {![file readable [file join $root $config]]} {
        error "$config: no such file"
    }
    if {[catch {exec python3 -c $reader $root $config 2>@1} text]} {
        error "$config: cannot be read ([string trim $text])"
    }
    set found [json::json2dict $text]
    set limits [dict get $found limits]
    if {$limits eq ""} {
        error "$config: no include names a limits file"
    }
    set corners [dict create]
    foreach entry [dict get $found corners] {
        if {![dict exists $entry name]} {
            error "$limits: a corner has no name"
        }
        set name [dict get $entry name]
        set corner [dict create res typ cap typ]
        foreach key $corner_keys {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            } elseif {$key ni {res cap}} {
                error "$limits: corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$limits: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$limits: corner $name has process '[dict get $corner process]', not one of tt ss ff sf fs"
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni {typ low high}} {
                error "$limits: corner $name has $key '[dict get $corner $key]', not typ, low or high"
            }
        }
        dict set corners $name $corner
    }
    if {![dict size $corners]} {
        error "$limits: no corner"
    }
    dict set found corners $corners
    return $found
}

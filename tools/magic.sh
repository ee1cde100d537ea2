#!/bin/sh
# usage: tools/magic.sh RUN_FOLDER SCRIPT
# Runs SCRIPT in Magic in batch with the kit's start-up file, from RUN_FOLDER.
set -eu
run=$1
script=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
mkdir -p "$run"
cd "$run"
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$script" </dev/null

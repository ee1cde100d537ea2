#!/bin/sh
set -eu
gds=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
cell=$2
shift 2
run=build/coupling/$cell
mkdir -p "$run"

# Magic hands a script no arguments, so the paths are written into it.
cat >"$run/extract.tcl" <<EOF
gds read {$gds}
load {$cell}
flatten coupling_flat
load coupling_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o coupling_flat.spice
quit -noprompt
EOF
tools/magic.sh "$run" "$run/extract.tcl" >"$run/magic.out" 2>&1
test -s "$run/coupling_flat.spice" || { echo "coupling: Magic wrote no netlist" >&2; cat "$run/magic.out" >&2; exit 1; }

# Each unordered pair is printed once, with its mirror beside it.
printf "%-10s %8s   %-10s %8s %8s %7s\n" pair fF mirror fF split %
awk -v mirrors="$*" '
    function key(a, b) { return a < b ? a " " b : b " " a }
    function swap(n) { return (n in mirror) ? mirror[n] : n }
    function unit(v) {
        if (v ~ /f$/) return v + 0
        if (v ~ /p$/) return v * 1000
        return v * 1e15
    }
    BEGIN {
        n = split(mirrors, list, " ")
        for (i = 1; i <= n; i++) {
            split(list[i], half, ":")
            mirror[half[1]] = half[2]
            mirror[half[2]] = half[1]
        }
    }
    /^C/ { c[key($2, $3)] += unit($4) }
    END {
        for (k in c) {
            split(k, net, " ")
            m = key(swap(net[1]), swap(net[2]))
            if (m == k || (m < k && (m in c))) continue
            a = c[k]; b = (m in c) ? c[m] : 0
            sub(" ", "-", k); sub(" ", "-", m)
            printf "%-10s %8.2f   %-10s %8.2f %8.2f %7.1f\n", k, a, m, b, a - b, 200 * (a - b) / (a + b)
        }
    }' "$run/coupling_flat.spice" | sort

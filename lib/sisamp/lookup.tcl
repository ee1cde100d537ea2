package require Tcl 8.6
package provide sisamp::lookup 0.1

namespace eval sisamp::lookup {
    variable tables [dict create]
    variable count 0
    variable dc_columns {vgs_v id_per_w_a_per_um gm_over_id_per_v gm_over_gds ft_hz cgg_per_w_f_per_um vdsat_v}
    variable noise_columns {density_a_per_um vgs_v gm_over_id_per_v thermal_over_id_a_per_hz flicker_k_v2_um2 flicker_exponent}
    variable pseudo_columns {vsg_v i_source_a i_well_a gds_s}
}

# reading

proc sisamp::lookup::fail {path number message} {
    error "table $path line $number: $message"
}

proc sisamp::lookup::numbers {path number values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            fail $path $number "'$value' is not a number"
        }
    }
    return $values
}

# Reads a table file written by sisamp tables and returns a handle. A file
# read before is not read again.
proc sisamp::lookup::load {path} {
    variable tables
    variable count
    set path [file normalize $path]
    dict for {handle table} $tables {
        if {[dict get $table path] eq $path} {
            return $handle
        }
    }
    if {![file readable $path]} {
        error "table $path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set table [parse $path $lines]
    set handle table[incr count]
    dict set tables $handle $table
    return $handle
}

proc sisamp::lookup::parse {path lines} {
    set state [dict create path $path lines $lines next 0]
    expect state "sisamp-table 1"
    set table [dict create path $path]
    dict set table generator [field state generator]
    dict set table device [field state device]
    dict set table corner [field state corner]
    set conditions [field state conditions]
    if {[catch {dict size $conditions}]} {
        fail $path [dict get $state next] "the conditions are not names and values"
    }
    dict set table conditions $conditions
    set sections {}
    while {[dict get $state next] < [llength $lines]} {
        set section [field state section]
        switch -- $section {
            dc { dict set table dc [dc_section state] }
            noise { dict set table noise [noise_section state] }
            pseudo { dict set table pseudo [pseudo_section state] }
            default { fail $path [dict get $state next] "unknown section '$section'" }
        }
        lappend sections $section
    }
    if {![llength $sections]} {
        fail $path [llength $lines] "the table holds no section"
    }
    return $table
}

# The next line, which must start with the given word; returns the rest.
proc sisamp::lookup::field {stateName word} {
    upvar 1 $stateName state
    set line [take state]
    if {[lindex $line 0] ne $word} {
        fail [dict get $state path] [dict get $state next] "expected '$word', found '[string range $line 0 40]'"
    }
    return [lrange $line 1 end]
}

proc sisamp::lookup::expect {stateName text} {
    upvar 1 $stateName state
    set line [take state]
    if {$line ne $text} {
        fail [dict get $state path] [dict get $state next] "expected '$text', found '[string range $line 0 40]'"
    }
}

proc sisamp::lookup::take {stateName} {
    upvar 1 $stateName state
    set index [dict get $state next]
    if {$index >= [llength [dict get $state lines]]} {
        fail [dict get $state path] $index "the file ends early"
    }
    dict set state next [expr {$index + 1}]
    return [lindex [dict get $state lines] $index]
}

proc sisamp::lookup::grid {stateName name} {
    upvar 1 $stateName state
    set values [field state grid]
    set path [dict get $state path]
    set number [dict get $state next]
    if {[lindex $values 0] ne $name} {
        fail $path $number "expected the grid of $name"
    }
    set values [numbers $path $number [lrange $values 1 end]]
    if {[llength $values] < 2} {
        fail $path $number "the grid of $name has fewer than two points"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high <= $low} {
            fail $path $number "the grid of $name does not rise"
        }
    }
    return $values
}

proc sisamp::lookup::columns {stateName expected} {
    upvar 1 $stateName state
    set names [field state columns]
    if {$names ne $expected} {
        fail [dict get $state path] [dict get $state next] "the columns are not $expected"
    }
}

proc sisamp::lookup::block {stateName expected} {
    upvar 1 $stateName state
    set values [field state block]
    set path [dict get $state path]
    set number [dict get $state next]
    numbers $path $number $values
    if {[llength $values] != [llength $expected]} {
        fail $path $number "block '$values' does not name [llength $expected] grid values"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > 1e-9 * max(1.0, abs($want))} {
            fail $path $number "block '$values' is out of order; expected '$expected'"
        }
    }
}

# A data row is a number of plain decimal numbers, one space apart, as the
# table writer puts them; one match per row keeps a large table quick to read.
proc sisamp::lookup::row_pattern {width} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    return "^${number}(?: ${number}){[expr {$width - 1}]}\$"
}

# Reads rows of numbers; the first column must follow the grid.
proc sisamp::lookup::rows {stateName grid width} {
    upvar 1 $stateName state
    set path [dict get $state path]
    set first [dict get $state next]
    set count [llength $grid]
    set lines [lrange [dict get $state lines] $first [expr {$first + $count - 1}]]
    if {[llength $lines] < $count} {
        fail $path [expr {$first + [llength $lines]}] "the file ends early"
    }
    dict set state next [expr {$first + $count}]
    set pattern [row_pattern $width]
    set rows {}
    set number $first
    foreach line $lines value $grid {
        incr number
        if {![regexp $pattern $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                fail $path $number "[llength $fields] values, not $width"
            }
            numbers $path $number $fields
            fail $path $number "the values are not separated by single spaces"
        }
        set fields [split $line " "]
        if {abs([lindex $fields 0] - $value) > 1e-9 * max(1.0, abs($value))} {
            fail $path $number "row at [lindex $fields 0] where the grid has $value"
        }
        lappend rows $fields
    }
    return $rows
}

proc sisamp::lookup::dc_section {stateName} {
    upvar 1 $stateName state
    variable dc_columns
    set section [dict create width_um [numbers [dict get $state path] [dict get $state next] [field state width_um]]]
    foreach name {l_um vsb_v vds_v vgs_v} {
        dict set section $name [grid state $name]
    }
    columns state $dc_columns
    set vgs [dict get $section vgs_v]
    foreach name {id_per_w gm_over_id gm_over_gds ft cgg_per_w vdsat} {
        set $name {}
    }
    foreach length [dict get $section l_um] {
        foreach vsb [dict get $section vsb_v] {
            foreach vds [dict get $section vds_v] {
                block state [list $length $vsb $vds]
                foreach row [rows state $vgs 7] {
                    lassign $row gate a b c d e f
                    lappend id_per_w $a
                    lappend gm_over_id $b
                    lappend gm_over_gds $c
                    lappend ft $d
                    lappend cgg_per_w $e
                    lappend vdsat $f
                }
            }
        }
    }
    expect state "end dc"

    # Each column is kept as packed doubles, eight bytes a value, because a
    # list of a million numbers takes several times that and a sweep worker
    # holds the tables of every corner.
    foreach name {id_per_w gm_over_id gm_over_gds ft cgg_per_w vdsat} {
        dict set section $name [binary format d* [set $name]]
    }
    return $section
}

# One value of a packed dc column.
proc sisamp::lookup::value {column offset} {
    binary scan $column @[expr {$offset * 8}]d found
    return $found
}

# The values of a packed column at the corners of a grid cell, and the
# corners renumbered to index them.
proc sisamp::lookup::gather {column corners} {
    set values {}
    set local {}
    foreach corner $corners {
        lappend local [list [llength $values] [lindex $corner 1]]
        lappend values [value $column [lindex $corner 0]]
    }
    return [list $values $local]
}

proc sisamp::lookup::noise_section {stateName} {
    upvar 1 $stateName state
    variable noise_columns
    set path [dict get $state path]
    set section [dict create width_um [numbers $path [dict get $state next] [field state width_um]]]
    set bias [field state bias]
    dict set section bias $bias
    dict set section flicker_hz [numbers $path [dict get $state next] [field state flicker_hz]]
    foreach name {l_um density_a_per_um} {
        dict set section $name [grid state $name]
    }
    columns state $noise_columns
    set data [lrepeat 4 {}]
    foreach length [dict get $section l_um] {
        block state [list $length]
        foreach density [dict get $section density_a_per_um] {
            set line [take state]
            set number [dict get $state next]
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 6} {
                fail $path $number "[llength $fields] values, not 6"
            }
            numbers $path $number [lrange $fields 0 0]
            if {abs([lindex $fields 0] - $density) > 1e-9 * $density} {
                fail $path $number "row at [lindex $fields 0] where the grid has $density"
            }
            # A density that the device does not reach is written as dashes.
            if {[lrange $fields 1 end] ne {- - - - -}} {
                numbers $path $number $fields
            }
            foreach value [lrange $fields 2 end] column {0 1 2 3} {
                lset data $column end+1 $value
            }
        }
    }
    expect state "end noise"
    foreach name {gm_over_id thermal_over_id flicker_k flicker_exponent} column $data {
        dict set section $name $column
    }
    return $section
}

proc sisamp::lookup::pseudo_section {stateName} {
    upvar 1 $stateName state
    variable pseudo_columns
    set section [dict create well [field state well]]
    foreach name {w_um l_um vsd_v vsg_v} {
        dict set section $name [grid state $name]
    }
    columns state $pseudo_columns
    set data [lrepeat 3 {}]
    foreach width [dict get $section w_um] {
        foreach length [dict get $section l_um] {
            foreach vsd [dict get $section vsd_v] {
                block state [list $width $length $vsd]
                foreach row [rows state [dict get $section vsg_v] 4] {
                    foreach value [lrange $row 1 end] column {0 1 2} {
                        lset data $column end+1 $value
                    }
                }
            }
        }
    }
    expect state "end pseudo"
    foreach name {i_source i_well gds} column $data {
        dict set section $name $column
    }
    return $section
}

# interpolation

proc sisamp::lookup::section {handle name} {
    variable tables
    if {![dict exists $tables $handle]} {
        error "lookup: no table $handle"
    }
    if {![dict exists $tables $handle $name]} {
        error "table [dict get $tables $handle path]: no $name section"
    }
    return [dict get $tables $handle $name]
}

proc sisamp::lookup::path {handle} {
    variable tables
    return [dict get $tables $handle path]
}

# The grid interval that holds a value, as {index fraction}; a value outside
# the grid is an error naming the table and the bound.
proc sisamp::lookup::bracket {handle grid value what unit {logarithmic 0}} {
    if {![string is double -strict $value]} {
        error "table [path $handle]: $what '$value' is not a number"
    }
    set given $value
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack [expr {1e-9 * max(abs($low), abs($high), 1e-30)}]
    if {$value < $low - $slack || $value > $high + $slack} {
        error "table [path $handle]: $what $given $unit is outside the table's $low to $high $unit"
    }
    set last [expr {[llength $grid] - 2}]
    set index [expr {min($last, max(0, [lsearch -bisect -real $grid $value]))}]
    if {$index > 0 && $value == [lindex $grid $index]} {
        incr index -1
    }
    set a [expr {double([lindex $grid $index])}]
    set b [expr {double([lindex $grid $index+1])}]
    set value [expr {double($value)}]
    if {$logarithmic} {
        set fraction [expr {log(max($value, $a) / $a) / log($b / $a)}]
    } else {
        set fraction [expr {($value - $a) / ($b - $a)}]
    }
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

# Weights of the corners of a grid cell, as {offset weight} pairs, from
# brackets and the strides of the dimensions.
proc sisamp::lookup::corners {brackets strides} {
    set corners {{0 1.0}}
    foreach bracket $brackets stride $strides {
        lassign $bracket index fraction
        if {$fraction >= 1.0} {
            set index [expr {$index + 1}]
            set fraction 0.0
        }
        set next {}
        foreach corner $corners {
            lassign $corner offset weight
            lappend next [list [expr {$offset + $index * $stride}] [expr {$weight * (1 - $fraction)}]]
            if {$fraction > 0} {
                lappend next [list [expr {$offset + ($index + 1) * $stride}] [expr {$weight * $fraction}]]
            }
        }
        set corners $next
    }
    return $corners
}

proc sisamp::lookup::strides {sizes} {
    set strides {}
    set stride 1
    foreach size [lreverse $sizes] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * $size}]
    }
    return $strides
}

# Blends values at the corners. Logarithmic blending needs values of one sign.
proc sisamp::lookup::blend {handle corners values logarithmic what} {
    set sum 0.0
    if {!$logarithmic} {
        foreach corner $corners {
            lassign $corner offset weight
            set sum [expr {$sum + $weight * [lindex $values $offset]}]
        }
        return $sum
    }
    set sign 0
    foreach corner $corners {
        lassign $corner offset weight
        set value [lindex $values $offset]
        if {$value == 0 || ($sign != 0 && ($value > 0) != ($sign > 0))} {
            error "table [path $handle]: $what changes sign or is zero inside the grid cell, so it cannot be interpolated on a logarithm"
        }
        set sign [expr {$value > 0 ? 1 : -1}]
        set sum [expr {$sum + $weight * log(abs($value))}]
    }
    return [expr {$sign * exp($sum)}]
}

proc sisamp::lookup::dc_corners {handle length vsb vds vgs} {
    set dc [section $handle dc]
    set brackets [list \
        [bracket $handle [dict get $dc l_um] $length L um 1] \
        [bracket $handle [dict get $dc vsb_v] $vsb VSB V] \
        [bracket $handle [dict get $dc vds_v] $vds VDS V] \
        [bracket $handle [dict get $dc vgs_v] $vgs VGS V]]
    set sizes [lmap name {l_um vsb_v vds_v vgs_v} {llength [dict get $dc $name]}]
    return [corners $brackets [strides $sizes]]
}

# One operating point of a device in the table. The logarithms of ID, gm and
# gds are interpolated, because they vary exponentially near the knee.
proc sisamp::lookup::point {handle length vgs vds vsb} {
    set dc [section $handle dc]
    set corners [dc_corners $handle $length $vsb $vds $vgs]
    lassign [gather [dict get $dc id_per_w] $corners] ids local
    set ratios [lindex [gather [dict get $dc gm_over_id] $corners] 0]
    set gains [lindex [gather [dict get $dc gm_over_gds] $corners] 0]
    set gm {}
    set gds {}
    foreach id $ids ratio $ratios gain $gains {
        set g [expr {$ratio * $id}]
        lappend gm $g
        lappend gds [expr {$g / $gain}]
    }
    set id_per_w [blend $handle $local $ids 1 ID]
    set gm_per_w [blend $handle $local $gm 1 gm]
    set gds_per_w [blend $handle $local $gds 1 gds]
    set cgg_per_w [blend $handle $local [lindex [gather [dict get $dc cgg_per_w] $corners] 0] 0 Cgg]
    set vdsat [blend $handle $local [lindex [gather [dict get $dc vdsat] $corners] 0] 0 VDSsat]
    return [dict create vgs_v $vgs vds_v $vds vsb_v $vsb l_um $length \
        id_per_w_a_per_um $id_per_w gm_per_w_s_per_um $gm_per_w gds_per_w_s_per_um $gds_per_w \
        gm_over_id_per_v [expr {$gm_per_w / $id_per_w}] gm_over_gds [expr {$gm_per_w / $gds_per_w}] \
        cgg_per_w_f_per_um $cgg_per_w ft_hz [expr {$gm_per_w / (2 * acos(-1) * $cgg_per_w)}] \
        vdsat_v $vdsat]
}

# A quantity over the whole VGS grid at one L, VSB and VDS.
proc sisamp::lookup::curve {handle length vds vsb quantity} {
    set dc [section $handle dc]
    set vgs [dict get $dc vgs_v]
    set curve {}
    foreach gate $vgs {
        set point [point $handle $length $gate $vds $vsb]
        lappend curve [dict get $point $quantity]
    }
    return $curve
}

# The point at which the device carries a current density, in A/um.
proc sisamp::lookup::at_density {handle length density vds vsb} {
    set vgs [dict get [section $handle dc] vgs_v]
    set currents [curve $handle $length $vds $vsb id_per_w_a_per_um]
    set low [lindex $currents 0]
    set high [lindex $currents end]
    if {![string is double -strict $density] || $density <= 0} {
        error "table [path $handle]: current density '$density' is not a positive number"
    }
    if {$density < $low || $density > $high} {
        error [format "table %s: current density %.4g A/um is outside the table's %.4g to %.4g A/um at L %s um, VDS %s V, VSB %s V" \
            [path $handle] $density $low $high $length $vds $vsb]
    }
    set index 0
    while {[lindex $currents $index+1] < $density} {
        incr index
    }
    set a [lindex $currents $index]
    set b [lindex $currents $index+1]
    set fraction [expr {$b > $a && $a > 0 ? log($density / $a) / log($b / $a) : 0.0}]
    set gate [expr {[lindex $vgs $index] + $fraction * ([lindex $vgs $index+1] - [lindex $vgs $index])}]
    return [point $handle $length $gate $vds $vsb]
}

# The point at which the device has a gm/ID, on the strong-inversion side of
# the curve's peak.
proc sisamp::lookup::at_gm_over_id {handle length ratio vds vsb} {
    set vgs [dict get [section $handle dc] vgs_v]
    set ratios [curve $handle $length $vds $vsb gm_over_id_per_v]
    set peak [tcl::mathfunc::max {*}$ratios]
    set least [lindex $ratios end]
    if {![string is double -strict $ratio] || $ratio > $peak || $ratio < $least} {
        error [format "table %s: gm/ID %s /V is outside the table's %.4g to %.4g /V at L %s um, VDS %s V, VSB %s V" \
            [path $handle] $ratio $least $peak $length $vds $vsb]
    }
    set index [expr {[llength $vgs] - 2}]
    while {$index > 0 && [lindex $ratios $index] < $ratio} {
        incr index -1
    }
    set a [lindex $ratios $index]
    set b [lindex $ratios $index+1]
    set fraction [expr {$a != $b ? ($a - $ratio) / ($a - $b) : 0.0}]
    set gate [expr {[lindex $vgs $index] + $fraction * ([lindex $vgs $index+1] - [lindex $vgs $index])}]
    return [point $handle $length $gate $vds $vsb]
}

# Thermal drain-current noise over ID and the flicker constant at one L and
# current density.
proc sisamp::lookup::noise {handle length density} {
    set noise [section $handle noise]
    if {![string is double -strict $density] || $density <= 0} {
        error "table [path $handle]: current density '$density' is not a positive number"
    }
    set brackets [list \
        [bracket $handle [dict get $noise l_um] $length L um 1] \
        [bracket $handle [dict get $noise density_a_per_um] $density "noise current density" A/um 1]]
    set corners [corners $brackets [strides [list [llength [dict get $noise l_um]] [llength [dict get $noise density_a_per_um]]]]]
    foreach corner $corners {
        if {[lindex [dict get $noise thermal_over_id] [lindex $corner 0]] eq "-"} {
            error "table [path $handle]: no noise point near L $length um and $density A/um, which the device does not reach between VGS 0 and the supply"
        }
    }
    return [dict create \
        thermal_over_id_a_per_hz [blend $handle $corners [dict get $noise thermal_over_id] 1 "thermal noise"] \
        flicker_k_v2_um2 [blend $handle $corners [dict get $noise flicker_k] 1 "flicker constant"] \
        flicker_exponent [blend $handle $corners [dict get $noise flicker_exponent] 0 "flicker exponent"] \
        flicker_hz [dict get $noise flicker_hz]]
}

# Source and well currents and gds of one pseudo-resistor device. Currents of
# one sign are interpolated on their logarithm; across VSD = 0 the current is
# interpolated linearly.
proc sisamp::lookup::pseudo {handle width length vsg vsd} {
    set pseudo [section $handle pseudo]
    set brackets [list \
        [bracket $handle [dict get $pseudo w_um] $width W um 1] \
        [bracket $handle [dict get $pseudo l_um] $length L um 1] \
        [bracket $handle [dict get $pseudo vsd_v] $vsd VSD V] \
        [bracket $handle [dict get $pseudo vsg_v] $vsg VSG V]]
    set sizes [lmap name {w_um l_um vsd_v vsg_v} {llength [dict get $pseudo $name]}]
    set corners [corners $brackets [strides $sizes]]
    set found [dict create]
    foreach {name quantity} {i_source i_source_a i_well i_well_a gds gds_s} {
        set values [dict get $pseudo $name]
        set logarithmic 1
        foreach corner $corners {
            set value [lindex $values [lindex $corner 0]]
            set first [lindex $values [lindex $corners 0 0]]
            if {$value == 0 || ($value > 0) != ($first > 0)} {
                set logarithmic 0
            }
        }
        lassign [lindex $brackets 2] index fraction
        set edges [lrange [dict get $pseudo vsd_v] $index $index+1]
        if {$name ne "gds" && $fraction > 0 && $fraction < 1 && [lindex $edges 0] * [lindex $edges 1] <= 0} {
            set logarithmic 0
        }
        dict set found $quantity [blend $handle $corners $values $logarithmic $name]
    }
    return $found
}

# Small-signal resistance of one pseudo-resistor device at VSD = 0.
proc sisamp::lookup::resistance {handle width length vsg} {
    set gds [dict get [pseudo $handle $width $length $vsg 0] gds_s]
    if {$gds <= 0} {
        error "table [path $handle]: gds is not positive at W $width um, L $length um, VSG $vsg V"
    }
    return [expr {1.0 / $gds}]
}

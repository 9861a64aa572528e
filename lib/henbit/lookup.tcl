# henbit::lookup: gm/ID lookups in the tables of henbit gmid

namespace eval henbit::lookup {
    variable required {vgs vds vsb id_w gm_id}
    variable axes {vgs VGS vds VDS vsb VSB}
    # Interpolated as logarithms: id_w spans ten decades over a sweep of VGS.
    variable logarithmic {id_w}
    # A row conducts where gm_id is positive and id_w is more than this many times the row at
    # VGS = 0 with the same VDS and VSB. At 100 times, the default tables still held rows of
    # negative gm_id (at ff) and of gm_id above q/kT. At 1000 times they held none of the first.
    variable margin 1000
    # Slack on a grid's ends, in V or um
    variable slack 1e-9
}

# The tables of DEVICE at CORNER in FOLDER as a handle for value and at. With -pre_layout 0 the
# tables written with the model's pre_layout 0 are read (named DEVICE_L0.45_tt_pre0.csv), with 1
# (the default) the schematic's (DEVICE_L0.45_tt.csv).
proc henbit::lookup::load {device corner args} {
    set polarity [dict get [henbit::kit::device $device] polarity]
    henbit::kit::corner $corner
    set folder [file join $::henbit::root build gmid]
    set pre_layout 1
    if {[llength $args] % 2} {
        henbit::fail "usage: load DEVICE CORNER ?-dir FOLDER? ?-pre_layout 0|1?"
    }
    foreach {option text} $args {
        switch -exact -- $option {
            -dir {set folder $text}
            -pre_layout {
                if {$text ni {0 1}} {
                    henbit::fail "-pre_layout: '$text' is not 0 or 1"
                }
                set pre_layout $text
            }
            default {henbit::fail "load: unknown option '$option'; the options are -dir and -pre_layout"}
        }
    }
    if {![file isdirectory $folder]} {
        henbit::fail "no folder $folder for the tables of $device (henbit gmid writes them)"
    }
    set suffix [expr {$pre_layout ? "" : "_pre0"}]
    set pattern "^[string map {. \\.} $device]_L(\[0-9.\]+)_${corner}${suffix}\\.csv\$"
    set tables {}
    foreach path [lsort [glob -nocomplain -directory $folder -types f *.csv]] {
        if {![regexp $pattern [file tail $path] -> text]} {
            continue
        }
        if {![string is double -strict $text]} {
            henbit::fail "[file tail $path] in $folder: '$text' is not a length"
        }
        lappend tables [read_table $path $device [expr {double($text)}]]
    }
    if {[llength $tables] == 0} {
        henbit::fail "no table of $device at $corner (pre_layout $pre_layout) in $folder"
    }
    set pairs [lsort -real -index 0 [lmap table $tables {list [dict get $table l] $table}]]
    set tables [lmap pair $pairs {lindex $pair 1}]
    set lengths [lmap table $tables {dict get $table l}]
    foreach a [lrange $lengths 0 end-1] b [lrange $lengths 1 end] {
        if {$a == $b} {
            henbit::fail "two tables of $device at $corner in $folder are both of L $a um"
        }
    }
    return [dict create device $device corner $corner polarity $polarity pre_layout $pre_layout \
        folder $folder lengths $lengths tables $tables]
}

# One table: its grid, its columns as flat lists and which rows conduct. Row (vgs i, vds j,
# vsb k) sits at index (k * count_vds + j) * count_vgs + i of every column.
proc henbit::lookup::read_table {path device l} {
    variable required
    variable margin
    set name "[file tail $path] in [file dirname $path]"
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle

    # Comments and the header line
    set at 0
    while {$at < [llength $lines] && [string index [lindex $lines $at] 0] eq "#"} {
        if {[regexp {^#\s*device:\s*(\S+)} [lindex $lines $at] -> named] && $named ne $device} {
            henbit::fail "$name is a table of $named, not of $device"
        }
        incr at
    }
    if {$at >= [llength $lines]} {
        henbit::fail "$name has no header line of column names"
    }
    set columns [lmap word [fields [lindex $lines $at]] {string trim $word}]
    set header_line [expr {$at + 1}]
    foreach column $required {
        if {$column ni $columns} {
            henbit::fail "$name has no column $column on its header line (line $header_line)"
        }
    }
    if {[llength [lsort -unique $columns]] != [llength $columns] || "" in $columns} {
        henbit::fail "$name line $header_line: the column names are empty or repeated"
    }

    # Rows, each as many fields as the header has columns
    set count [llength $columns]
    set rows 0
    foreach line [lrange $lines $header_line end] {
        set words [fields $line]
        if {[llength $words] != $count} {
            henbit::fail "$name line [expr {$header_line + 1 + $rows}] does not parse: [llength $words] fields for $count columns"
        }
        foreach column $columns word $words {
            lappend column_words($column) $word
        }
        incr rows
    }
    if {$rows == 0} {
        henbit::fail "$name has no rows"
    }

    # A column of numbers only, or of text only
    set raw [dict create]
    set numeric {}
    set text {}
    foreach column $columns {
        set words $column_words($column)
        # A sum fails on any word that is not a number and overflows on an infinite one.
        if {![catch {::tcl::mathop::+ {*}$words} sum] && [finite $sum]} {
            lappend numeric $column
            dict set raw $column $words
            continue
        }
        set flags [lmap word $words {finite $word}]
        set first [lsearch -exact $flags 0]
        if {$column ni $required && [lsearch -exact $flags 1] < 0} {
            lappend text $column
            dict set raw $column [lmap word $words {string trim $word}]
        } elseif {$first >= 0} {
            henbit::fail "$name line [expr {$header_line + 1 + $first}]: $column '[lindex $words $first]' is not a number"
        } else {
            lappend numeric $column
            dict set raw $column $words
        }
    }

    # The grid, each point once
    set grid [dict create]
    foreach axis {vgs vds vsb} {
        set values [lmap word [dict get $raw $axis] {expr {double($word) + 0.0}}]
        dict set raw $axis $values
        dict set grid $axis [lsort -real -unique $values]
    }
    set count_vgs [llength [dict get $grid vgs]]
    set count_vds [llength [dict get $grid vds]]
    set count_vsb [llength [dict get $grid vsb]]
    set points [expr {$count_vgs * $count_vds * $count_vsb}]
    if {$rows != $points} {
        henbit::fail "$name: the grid is not whole, $rows rows for $count_vgs VGS x $count_vds VDS x $count_vsb VSB points"
    }
    foreach axis {vgs vds vsb} {
        set position [dict create]
        foreach value [dict get $grid $axis] {
            dict set position $value [dict size $position]
        }
        set $axis [lmap value [dict get $raw $axis] {dict get $position $value}]
    }
    set order [lrepeat $points -1]
    foreach i $vgs j $vds k $vsb row [lsearch -all [dict get $raw vgs] *] {
        set index [expr {($k * $count_vds + $j) * $count_vgs + $i}]
        if {[lindex $order $index] >= 0} {
            henbit::fail [format "%s line %d repeats the point VGS %g V, VDS %g V, VSB %g V" $name \
                [expr {$header_line + 1 + $row}] [lindex [dict get $grid vgs] $i] [lindex [dict get $grid vds] $j] \
                [lindex [dict get $grid vsb] $k]]
        }
        lset order $index $row
    }

    # Columns in grid order
    set data [dict create]
    foreach column $columns {
        set values [dict get $raw $column]
        if {$column in $numeric} {
            set values [lmap word $values {expr {double($word)}}]
        }
        dict set data $column [lmap row $order {lindex $values $row}]
    }
    set id_w [dict get $data id_w]
    set least [::tcl::mathfunc::min {*}$id_w]
    if {$least <= 0} {
        set row [lindex $order [lsearch -exact -real $id_w $least]]
        henbit::fail "$name line [expr {$header_line + 1 + $row}]: id_w $least is not positive"
    }

    # Conducting rows
    set zero [lsearch -exact -real [dict get $grid vgs] 0.0]
    if {$zero < 0} {
        henbit::fail "$name has no row at VGS = 0, against which the leakage is judged"
    }
    set gm_id [dict get $data gm_id]
    set conducting {}
    for {set index 0} {$index < $points} {incr index} {
        set leak [lindex $id_w [expr {$index - $index % $count_vgs + $zero}]]
        lappend conducting [expr {[lindex $gm_id $index] > 0 && [lindex $id_w $index] > $margin * $leak}]
    }

    return [dict create path $path name $name l $l grid $grid numeric $numeric text $text data $data \
        conducting $conducting]
}

# The fields of one line of CSV; only a line with quotes goes through tcllib's csv.
proc henbit::lookup::fields {line} {
    if {[string first \" $line] < 0} {
        return [split $line ,]
    }
    package require csv
    return [csv::split $line]
}

proc henbit::lookup::finite {word} {
    return [expr {[string is double -strict $word] && ![catch {expr {double($word)}} value]
        && ![string match -nocase *inf* $value]}]
}

# COLUMN at a point: -l L (um) -vgs V -vds V -vsb V. Voltages carry the device's own signs, as
# its tables do: a pmos takes negative VGS, VDS and VSB.
proc henbit::lookup::value {handle column args} {
    set point [options $handle value $args {-l -vgs -vds -vsb}]
    check_column $handle $column value
    set cells [cells $handle {*}$point]
    refuse_idle $handle $cells
    return [finish $column [blend $handle $cells $column]]
}

# WANTED where GIVEN is VALUE, at -l L -vds V -vsb V (voltages as for value). For example
# "at $handle id_w gm_id 10 ..." is ID/W where gm/ID is 10. GIVEN is solved along VGS over the
# longest run of conducting VGS steps on which it moves one way only (of two as long, the one
# nearer VGS = 0): gm_id falling above its weak-inversion peak, id_w rising.
proc henbit::lookup::at {handle wanted given target args} {
    variable logarithmic
    lassign [options $handle at $args {-l -vds -vsb}] l vds vsb
    check_column $handle $wanted at
    check_column $handle $given at
    set target [henbit::number "$given" $target]
    if {$given in $logarithmic && $target <= 0} {
        henbit::fail [format "%s %g is not positive" $given $target]
    }
    set where [format "L %g um, VDS %g V, VSB %g V" $l $vds $vsb]

    # GIVEN at every grid VGS that the bracketing tables share
    set tables [lmap part [lengths $handle $l] {lindex [dict get $handle tables] [lindex $part 0]}]
    set low [::tcl::mathfunc::max {*}[lmap table $tables {lindex [dict get $table grid vgs] 0}]]
    set high [::tcl::mathfunc::min {*}[lmap table $tables {lindex [dict get $table grid vgs] end}]]
    set grid [lsort -real -unique [concat {*}[lmap table $tables {dict get $table grid vgs}]]]
    set grid [lmap vgs $grid {if {$vgs < $low || $vgs > $high} continue; set vgs}]
    if {[dict get $handle polarity] < 0} {
        set grid [lreverse $grid]
    }
    set curve {}
    foreach vgs $grid {
        set cells [cells $handle $l $vgs $vds $vsb]
        if {[idle $handle $cells] eq ""} {
            lappend curve $vgs [blend $handle $cells $given]
        } else {
            lappend curve $vgs {}
        }
    }

    # The longest one-way run of conducting steps
    set best {0 -1}
    set start -1
    set direction 0
    set steps [expr {[llength $curve] / 2 - 1}]
    for {set k 0} {$k < $steps} {incr k} {
        set a [lindex $curve [expr {2 * $k + 1}]]
        set b [lindex $curve [expr {2 * $k + 3}]]
        set way [expr {$a eq "" || $b eq "" ? 0 : $b > $a ? 1 : $b < $a ? -1 : 0}]
        if {$way == 0} {
            set start -1
            continue
        }
        if {$start < 0 || $way != $direction} {
            set start $k
            set direction $way
        }
        if {$k + 1 - $start > [lindex $best 1] - [lindex $best 0]} {
            set best [list $start [expr {$k + 1}]]
        }
    }
    lassign $best first last
    if {$last < 0} {
        henbit::fail "no two neighbouring conducting rows along VGS differ in $given at $where"
    }
    set run [lrange $curve [expr {2 * $first}] [expr {2 * $last + 1}]]
    set values [lmap {vgs value} $run {set value}]
    set least [::tcl::mathfunc::min {*}$values]
    set most [::tcl::mathfunc::max {*}$values]
    set goal [expr {$given in $logarithmic ? log($target) : $target}]
    if {$goal < $least || $goal > $most} {
        henbit::fail [format "%s %g is outside the range %g to %g that it takes where the channel conducts at %s (VGS %g to %g V)" \
            $given $target [finish $given $least] [finish $given $most] $where [lindex $run 0] [lindex $run end-1]]
    }

    # The step that holds the goal, and WANTED there
    for {set k 0} {$k < $last - $first} {incr k} {
        lassign [lrange $run [expr {2 * $k}] [expr {2 * $k + 3}]] vgs_a a vgs_b b
        if {($goal - $a) * ($goal - $b) <= 0} {
            break
        }
    }
    set vgs [expr {$vgs_a + ($goal - $a) / ($b - $a) * ($vgs_b - $vgs_a)}]
    if {$wanted eq "vgs"} {
        return $vgs
    }
    set cells [cells $handle $l $vgs $vds $vsb]
    refuse_idle $handle $cells
    return [finish $wanted [blend $handle $cells $wanted]]
}

# The numbers of the options NAMES, every one given, in the order of NAMES.
proc henbit::lookup::options {handle command words names} {
    if {![dict exists $handle tables]} {
        henbit::fail "$command: the first argument is not a handle from henbit::lookup::load"
    }
    if {[llength $words] % 2} {
        henbit::fail "$command: the options '$words' do not pair up; $command takes [join $names {, }]"
    }
    set given [dict create]
    foreach {option text} $words {
        if {$option ni $names} {
            henbit::fail "$command: unknown option '$option'; $command takes [join $names {, }]"
        }
        dict set given $option [henbit::number $option $text]
    }
    foreach name $names {
        if {![dict exists $given $name]} {
            henbit::fail "$command: $name is missing; $command takes [join $names {, }]"
        }
    }
    return [lmap name $names {dict get $given $name}]
}

proc henbit::lookup::check_column {handle column command} {
    foreach table [dict get $handle tables] {
        if {$column in [dict get $table text]} {
            henbit::fail "$command: column $column of [dict get $table name] is text, not numbers"
        }
        if {$column ni [dict get $table numeric]} {
            henbit::fail "$command: [dict get $table name] has no column $column; it has [join [dict get $table numeric] {, }]"
        }
    }
}

# The tables that bracket L, as pairs of index and weight. We blend linearly in 1/L, which of the
# blends tried (in L, ln L and 1/L) came nearest to an op at L = 0.5 um between the 0.45 and 0.6 um
# tables (VGS 0.9 V, VDS 1 V): gm_id 2.0% low, id_w 3.8% high. The kit's threshold there is 12.5 mV
# above the 0.45 um table's, and a blend of the two tables gives about half of that.
proc henbit::lookup::lengths {handle l} {
    variable slack
    set lengths [dict get $handle lengths]
    if {$l < [lindex $lengths 0] - $slack || $l > [lindex $lengths end] + $slack} {
        henbit::fail [format "L %g um is outside the range %g to %g um of the tables of %s at %s" $l \
            [lindex $lengths 0] [lindex $lengths end] [dict get $handle device] [dict get $handle corner]]
    }
    set pairs {}
    foreach {index weight} [bracket $lengths $l] {
        lappend pairs [list $index $weight]
    }
    if {[llength $pairs] == 2} {
        lassign $pairs a b
        set near [lindex $lengths [lindex $a 0]]
        set far [lindex $lengths [lindex $b 0]]
        set weight [expr {(1.0 / $l - 1.0 / $near) / (1.0 / $far - 1.0 / $near)}]
        set pairs [list [list [lindex $a 0] [expr {1 - $weight}]] [list [lindex $b 0] $weight]]
    }
    return $pairs
}

# The grid points around X in GRID (sorted, rising) with their linear weights, as a flat list of
# index and weight; a point on the grid is one index of weight 1.
proc henbit::lookup::bracket {grid x} {
    variable slack
    set last [expr {[llength $grid] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    foreach index [list $low $high] {
        if {abs([lindex $grid $index] - $x) <= $slack} {
            return [list $index 1.0]
        }
    }
    set weight [expr {($x - [lindex $grid $low]) / double([lindex $grid $high] - [lindex $grid $low])}]
    return [list $low [expr {1 - $weight}] $high $weight]
}

# Every table row that a point needs, as triples of table, row index and weight.
proc henbit::lookup::cells {handle l vgs vds vsb} {
    variable axes
    variable slack
    set cells {}
    foreach part [lengths $handle $l] {
        lassign $part number weight
        set table [lindex [dict get $handle tables] $number]
        set grid [dict get $table grid]
        foreach {axis label} $axes {
            set x [set $axis]
            set values [dict get $grid $axis]
            if {$x < [lindex $values 0] - $slack || $x > [lindex $values end] + $slack} {
                henbit::fail [format "%s %g V is outside the range %g to %g V of %s" $label $x \
                    [lindex $values 0] [lindex $values end] [dict get $table name]]
            }
            set around($axis) [bracket $values $x]
        }
        set count_vgs [llength [dict get $grid vgs]]
        set count_vds [llength [dict get $grid vds]]
        foreach {k weight_k} $around(vsb) {
            foreach {j weight_j} $around(vds) {
                foreach {i weight_i} $around(vgs) {
                    lappend cells [list $number [expr {($k * $count_vds + $j) * $count_vgs + $i}] \
                        [expr {$weight * $weight_k * $weight_j * $weight_i}]]
                }
            }
        }
    }
    return $cells
}

# The first cell whose row does not conduct, or nothing.
proc henbit::lookup::idle {handle cells} {
    foreach cell $cells {
        lassign $cell number index
        if {![lindex [dict get [lindex [dict get $handle tables] $number] conducting] $index]} {
            return $cell
        }
    }
    return ""
}

proc henbit::lookup::refuse_idle {handle cells} {
    variable margin
    set cell [idle $handle $cells]
    if {$cell eq ""} {
        return
    }
    lassign $cell number index
    set table [lindex [dict get $handle tables] $number]
    set data [dict get $table data]
    set count_vgs [llength [dict get $table grid vgs]]
    set zero [lsearch -exact -real [dict get $table grid vgs] 0.0]
    set leak [lindex [dict get $data id_w] [expr {$index - $index % $count_vgs + $zero}]]
    henbit::fail [format "the point needs the row at VGS %g V, VDS %g V, VSB %g V of %s, where the channel does not conduct: gm_id %g, id_w %g A/m against %g A/m at VGS = 0 (it must be positive and above %g times that)" \
        [lindex [dict get $data vgs] $index] [lindex [dict get $data vds] $index] \
        [lindex [dict get $data vsb] $index] [dict get $table name] [lindex [dict get $data gm_id] $index] \
        [lindex [dict get $data id_w] $index] $leak $margin]
}

# The weighted sum of COLUMN over CELLS, a logarithmic column as its logarithm. With the same
# weights on ln(id_w) and gm_id, gm_id stays the slope of the blended ln(id_w) against VGS.
proc henbit::lookup::blend {handle cells column} {
    variable logarithmic
    set logarithm [expr {$column in $logarithmic}]
    set sum 0.0
    foreach cell $cells {
        lassign $cell number index weight
        set value [lindex [dict get [lindex [dict get $handle tables] $number] data $column] $index]
        set sum [expr {$sum + $weight * ($logarithm ? log($value) : $value)}]
    }
    return $sum
}

proc henbit::lookup::finish {column value} {
    variable logarithmic
    return [expr {$column in $logarithmic ? exp($value) : $value}]
}

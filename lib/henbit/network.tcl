# Small-signal nodal analysis at one frequency, for the sizing's hand models

namespace eval henbit::network {}

# Complex numbers as {re im}
proc henbit::network::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc henbit::network::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc henbit::network::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc henbit::network::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        henbit::fail "division by zero in a network solve"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc henbit::network::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc henbit::network::scale {a k} {
    lassign $a re im
    return [list [expr {$re * $k}] [expr {$im * $k}]]
}

# Admittances of the usual parts at angular frequency W
proc henbit::network::conductance {g} {
    return [list [expr {double($g)}] 0.0]
}

proc henbit::network::capacitor {w c} {
    return [list 0.0 [expr {$w * $c}]]
}

proc henbit::network::series_rl {w r l} {
    return [div {1.0 0.0} [list [expr {double($r)}] [expr {$w * $l}]]]
}

proc henbit::network::series_rc {w r c} {
    return [div {1.0 0.0} [list [expr {double($r)}] [expr {-1.0 / ($w * $c)}]]]
}

# A network is a dict: nodes (names, 0 is ground), and elements, each a list:
#   y A B Y            admittance Y between A and B
#   cross A B Y        admittance Y from A to the mirror of B in a differential half-circuit,
#                      where the mirror's voltage is -v(B); it stamps the one side's share
#   vccs P N CP CN G   current G * (v(CP) - v(CN)) from P through the source to N
#   inject A I         current I into A
proc henbit::network::new {} {
    return [dict create elements {}]
}

proc henbit::network::element {networkVar args} {
    upvar 1 $networkVar network
    dict lappend network elements $args
}

proc henbit::network::index {nodes node} {
    if {$node eq "0"} {
        return -1
    }
    return [lsearch -exact $nodes $node]
}

# The node voltages of NETWORK as a dict of node to complex voltage.
proc henbit::network::solve {network} {
    set nodes {}
    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        switch -- $kind {
            y - cross { set touched [lrange $element 1 2] }
            vccs { set touched [lrange $element 1 4] }
            inject { set touched [lrange $element 1 1] }
            default { henbit::fail "unknown network element '$kind'" }
        }
        foreach node $touched {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set n [llength $nodes]
    set zero {0.0 0.0}
    set matrix [lrepeat $n [lrepeat [expr {$n + 1}] $zero]]
    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        switch -- $kind {
            y {
                lassign $element - a b y
                set i [index $nodes $a]
                set j [index $nodes $b]
                stamp matrix $i $i $y
                stamp matrix $j $j $y
                stamp matrix $i $j [scale $y -1]
                stamp matrix $j $i [scale $y -1]
            }
            cross {
                # The current into A is Y * (v(A) + v(B))
                lassign $element - a b y
                set i [index $nodes $a]
                set j [index $nodes $b]
                stamp matrix $i $i $y
                stamp matrix $i $j $y
            }
            vccs {
                lassign $element - p m cp cm g
                set i [index $nodes $p]
                set j [index $nodes $m]
                set k [index $nodes $cp]
                set l [index $nodes $cm]
                stamp matrix $i $k $g
                stamp matrix $i $l [scale $g -1]
                stamp matrix $j $k [scale $g -1]
                stamp matrix $j $l $g
            }
            inject {
                lassign $element - a current
                set i [index $nodes $a]
                if {$i >= 0} {
                    lset matrix $i $n [add [lindex $matrix $i $n] $current]
                }
            }
        }
    }
    set voltages [eliminate $matrix $n]
    set result [dict create 0 $zero]
    foreach node $nodes voltage $voltages {
        dict set result $node $voltage
    }
    return $result
}

proc henbit::network::stamp {matrixVar i j y} {
    upvar 1 $matrixVar matrix
    if {$i < 0 || $j < 0} {
        return
    }
    lset matrix $i $j [add [lindex $matrix $i $j] $y]
}

# Gaussian elimination with partial pivoting on the augmented N x (N + 1) matrix
proc henbit::network::eliminate {matrix n} {
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best [magnitude [lindex $matrix $col $col]]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set size [magnitude [lindex $matrix $row $col]]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best == 0} {
            henbit::fail "the network is singular: a node has no path to ground"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set top [lindex $matrix $col]
        set lead [lindex $top $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [div [lindex $matrix $row $col] $lead]
            if {[magnitude $factor] == 0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $col} {$k <= $n} {incr k} {
                lset line $k [sub [lindex $line $k] [mul $factor [lindex $top $k]]]
            }
            lset matrix $row $line
        }
    }
    set solution [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [sub $sum [mul [lindex $matrix $row $k] [lindex $solution $k]]]
        }
        lset solution $row [div $sum [lindex $matrix $row $row]]
    }
    return $solution
}

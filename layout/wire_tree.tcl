# wire_tree.tcl: the series resistance of a wiring tree that feeds many
# identical units from one pin, the kit's sheet and cut resistances, and a
# resistor's value in a netlist, for the drawn core's vcas and gate wiring
# (layout/pa_core_checks.tcl) and the estimates spice/pa_top.spice carries.
# Plain Tcl: layout/pa_core_checks.tcl sources it inside Magic;
# tests/wire_tree.test (run by tests/run) tests it; `tclsh
# layout/wire_tree.tcl` runs its check alone.
#
# A tree: segments {node parent R n}, the parent "pin" at the root; R (ohm)
# is the segment's resistance from its parent to node, n the units attached
# at node. Each unit draws I/N (N = all units). A segment carries the share
# d/N of I, d the units at and beyond it, so
#   R_far = the largest path resistance from the pin to a node with units,
#   R_eff = sum R (d/N)^2,
# R_eff being the mean of the units' drops over I (and the resistance that
# dissipates what the tree does): the series resistance that the units, in
# parallel, see behind their common node while the wire is small against
# their own impedance. A bus of resistance R fed at one end with its units
# spread evenly gives R_eff -> R/3; one unit at the far end, R.
# Returns {R_far R_eff N}; an error on a garbled tree.
proc wire_tree {segs} {
    set nodes {}
    foreach s $segs {
        if {[llength $s] != 4} { error "wire_tree: segment '$s' is not {node parent R n}" }
        lassign $s node parent R n
        if {$node eq "pin" || [info exists par($node)]} { error "wire_tree: node '$node' given twice" }
        if {![string is double -strict $R] || $R < 0} { error "wire_tree: segment '$node' has resistance '$R'" }
        if {![string is integer -strict $n] || $n < 0} { error "wire_tree: node '$node' has '$n' units" }
        set par($node) $parent
        set res($node) $R
        set load($node) $n
        set down($node) 0
        lappend nodes $node
    }
    set N 0
    set Rfar 0.0
    foreach node $nodes {
        # walk to the pin: every segment on the way carries this node's units
        set path 0.0
        set k $node
        set steps 0
        while {$k ne "pin"} {
            if {![info exists par($k)]} { error "wire_tree: '$node' hangs on unknown node '$k'" }
            if {[incr steps] > [llength $nodes]} { error "wire_tree: a loop through '$node'" }
            incr down($k) $load($node)
            set path [expr {$path + $res($k)}]
            set k $par($k)
        }
        incr N $load($node)
        if {$load($node) > 0 && $path > $Rfar} { set Rfar $path }
    }
    if {$N == 0} { error "wire_tree: no units on the tree" }
    set Reff 0.0
    foreach node $nodes {
        set Reff [expr {$Reff + $res($node) * ($down($node) / double($N)) ** 2}]
    }
    return [list $Rfar $Reff $N]
}

# The kit's nominal technology LEF (sky130_fd_sc_hd, sky130A under
# $PDK_ROOT): the sheet and cut resistances the core's figures use. Magic's
# extraction rules for the kit (the tech file's extract section) give the
# same values in milliohms.
proc kit_lef {} {
    if {![info exists ::env(PDK_ROOT)]} { error "kit_lef: PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
}

# The kit's nominal resistances from its technology LEF: RESISTANCE RPERSQ
# (ohm/sq) of each routing layer, RESISTANCE (ohm a cut) of each cut layer.
# Returns a dict layer -> value; an error if the file is missing or any of
# the layers the core uses has no value.
proc kit_resistances {lef {need {li1 mcon met1 via met2 via2 met3 via3 met4 via4 met5}}} {
    if {![file readable $lef]} { error "kit_resistances: cannot read '$lef'" }
    set f [open $lef]
    set text [read $f]
    close $f
    set out [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "#"] 0]]
        if {[regexp {^LAYER\s+(\S+)} $line -> name]} { set layer $name; continue }
        if {[regexp {^END\s+(\S+)} $line -> name] && $name eq $layer} { set layer ""; continue }
        if {$layer eq "" || ![regexp {^RESISTANCE\s} $line]} continue
        if {[regexp {^RESISTANCE\s+RPERSQ\s+(\S+)\s*;$} $line -> v] ||
            [regexp {^RESISTANCE\s+(\S+)\s*;$} $line -> v]} {
            if {![string is double -strict $v] || $v <= 0} {
                error "kit_resistances: layer $layer: resistance '$v' in '$lef'"
            }
            dict set out $layer $v
        } else {
            error "kit_resistances: layer $layer: unparsed line '$line' in '$lef'"
        }
    }
    foreach l $need {
        if {![dict exists $out $l]} { error "kit_resistances: no resistance for $l in '$lef'" }
    }
    return $out
}

# The value of a two-terminal element (a resistor) of a SPICE netlist, by
# its name: the line "NAME node node VALUE", VALUE in ohms or with the k, m
# or meg suffix. An error if the file cannot be read, the element is not
# there or is there twice, or its value is not a number.
proc netlist_value {file name} {
    if {![file readable $file]} { error "netlist_value: cannot read '$file'" }
    set f [open $file]
    set lines [split [read $f] "\n"]
    close $f
    set found {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq [string tolower $name]} { lappend found $w }
    }
    if {[llength $found] != 1} {
        error "netlist_value: '$name' is in '$file' [llength $found] times, not once"
    }
    set v [string tolower [lindex $found 0 3]]
    set scale 1.0
    foreach {suffix k} {meg 1e6 k 1e3 m 1e-3} {
        if {[string match *$suffix $v]} {
            set v [string range $v 0 end-[string length $suffix]]
            set scale $k
            break
        }
    }
    if {![string is double -strict $v]} {
        error "netlist_value: '$name' in '$file' has value '[lindex $found 0 3]'"
    }
    return [expr {$v * $scale}]
}

# Known answers: a line of n equal segments r with one unit at each node has
# R_far = n r and R_eff = r (n + 1)(2 n + 1) / (6 n), -> R/3 for large n; two
# such lines from the pin halve R_eff and keep R_far; one unit at the far
# end of the line gives R_eff = R_far = n r. Returns "" or what went wrong.
proc wire_tree_line {n r {units each}} {
    set segs {}
    set prev pin
    for {set k 1} {$k <= $n} {incr k} {
        set u [expr {$units eq "each" ? 1 : ($k == $n ? 1 : 0)}]
        lappend segs [list n$k $prev $r $u]
        set prev n$k
    }
    return $segs
}
proc wire_tree_check {} {
    set problems {}
    foreach {n r} {14 0.8 1000 0.01} {
        lassign [wire_tree [wire_tree_line $n $r]] far eff N
        set want [expr {$r * ($n + 1) * (2 * $n + 1) / (6.0 * $n)}]
        if {abs($eff / $want - 1) > 1e-9 || abs($far / ($n * $r) - 1) > 1e-9 || $N != $n} {
            lappend problems [format "a line of %d: R_eff %.6g (want %.6g), R_far %.6g (want %.6g)" \
                $n $eff $want $far [expr {$n * $r}]]
        }
    }
    lassign [wire_tree [wire_tree_line 1000 0.01]] far eff
    if {abs($eff / $far - 1.0 / 3.0) > 1e-3} {
        lappend problems [format "a long even bus: R_eff/R %.5f, not 1/3" [expr {$eff / $far}]]
    }
    set two {}
    foreach s [wire_tree_line 14 0.8] {
        lassign $s node parent R u
        lappend two [list a$node [expr {$parent eq "pin" ? "pin" : "a$parent"}] $R $u]
        lappend two [list b$node [expr {$parent eq "pin" ? "pin" : "b$parent"}] $R $u]
    }
    lassign [wire_tree $two] far2 eff2
    lassign [wire_tree [wire_tree_line 14 0.8]] far1 eff1
    if {abs($eff2 / $eff1 - 0.5) > 1e-9 || abs($far2 / $far1 - 1) > 1e-9} {
        lappend problems [format "two lines: R_eff %.6g (want %.6g), R_far %.6g (want %.6g)" \
            $eff2 [expr {$eff1 / 2}] $far2 $far1]
    }
    lassign [wire_tree [wire_tree_line 10 0.5 end]] far eff
    if {abs($far - 5.0) > 1e-9 || abs($eff - 5.0) > 1e-9} {
        lappend problems [format "one unit at the end of 5 ohm: R_eff %.6g, R_far %.6g" $eff $far]
    }
    return [join $problems "; "]
}

# Run as a script of its own (tclsh layout/wire_tree.tcl): the check alone.
if {[info exists argv0] && [file tail $argv0] eq "wire_tree.tcl"} {
    set problem [wire_tree_check]
    if {$problem ne ""} {
        puts "wire_tree: FAILED: $problem"
        exit 1
    }
    puts "wire_tree: known answers of the line, two lines and one far unit met"
    exit 0
}

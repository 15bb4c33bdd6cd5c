# Tests of the wiring-tree solver that gives the drawn core's vcas and gate
# wiring resistance (layout/wire_tree.tcl): a bus fed at one end with its
# units spread evenly (R_eff -> R/3, R_far = R), one unit at the far end
# (R), a small tree solved by hand, in both orders; the farthest unit is the
# worst whichever branch comes first; garbled trees and a garbled or missing
# LEF fail; the kit's own figures are read; a resistor's value is read from a
# netlist, and a missing, doubled or garbled one fails.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout wire_tree.tcl]

proc near {a b {tol 1e-9}} { expr {abs($a / $b - 1.0) < $tol} }

test bus-1 {an even bus of 10 ohm fed at one end, 1000 units: R_eff R/3, R_far R} -body {
    lassign [wire_tree [wire_tree_line 1000 0.01]] far eff n
    list [near $far 10.0] [near $eff [expr {10.0 / 3.0}] 2e-3] $n
} -result {1 1 1000}

test bus-2 {an even bus of 14 segments: the exact sum r (n+1)(2n+1) / 6n} -body {
    lassign [wire_tree [wire_tree_line 14 0.8]] far eff
    list [near $far 11.2] [near $eff [expr {0.8 * 15 * 29 / 84.0}]]
} -result {1 1}

test end-1 {one unit at the far end of 5 ohm: R_eff = R_far = 5 ohm} -body {
    lassign [wire_tree [wire_tree_line 10 0.5 end]] far eff n
    list [near $far 5.0] [near $eff 5.0] $n
} -result {1 1 1}

test scale-1 {twice every resistance, twice R_eff and R_far} -body {
    lassign [wire_tree [wire_tree_line 14 0.8]] far1 eff1
    lassign [wire_tree [wire_tree_line 14 1.6]] far2 eff2
    list [near $far2 [expr {2 * $far1}]] [near $eff2 [expr {2 * $eff1}]]
} -result {1 1}

# pin -2- a; a -1- b (1 unit); a -3- c (1 unit): with I in at the pin the
# units sit at 2 + 0.5 and 2 + 1.5 (x I), so R_eff = 3 and R_far = 5
test hand-1 {a two-branch tree solved by hand} -body {
    lassign [wire_tree {{a pin 2 0} {b a 1 1} {c a 3 1}}] far eff n
    list [near $far 5.0] [near $eff 3.0] $n
} -result {1 1 2}

test hand-2 {the same tree, the branches given in the other order} -body {
    lassign [wire_tree {{c a 3 1} {b a 1 1} {a pin 2 0}}] far eff n
    list [near $far 5.0] [near $eff 3.0] $n
} -result {1 1 2}

test worst-1 {the farthest unit is the worst branch, given first or last} -body {
    lassign [wire_tree {{a pin 7 1} {b pin 4 1}}] far1
    lassign [wire_tree {{b pin 4 1} {a pin 7 1}}] far2
    list [near $far1 7.0] [near $far2 7.0]
} -result {1 1}

test centre-1 {two such buses from the pin: R_eff halves, R_far stays} -body {
    set two {}
    foreach s [wire_tree_line 14 0.8] {
        lassign $s node parent R u
        foreach side {a b} {
            lappend two [list $side$node [expr {$parent eq "pin" ? "pin" : "$side$parent"}] $R $u]
        }
    }
    lassign [wire_tree $two] far2 eff2
    lassign [wire_tree [wire_tree_line 14 0.8]] far1 eff1
    list [near $far2 $far1] [near $eff2 [expr {$eff1 / 2}]]
} -result {1 1}

test garbled-1 {a node given twice} -body {
    wire_tree {{a pin 1 1} {a pin 2 1}}
} -returnCodes error -match glob -result {*given twice*}

test garbled-2 {a node hanging on a node that is not there} -body {
    wire_tree {{a pin 1 1} {b x 1 1}}
} -returnCodes error -match glob -result {*unknown node*}

test garbled-3 {a loop that never reaches the pin} -body {
    wire_tree {{a b 1 1} {b a 1 1}}
} -returnCodes error -match glob -result {*loop*}

test garbled-4 {a negative resistance} -body {
    wire_tree {{a pin -1 1}}
} -returnCodes error -match glob -result {*resistance*}

test garbled-5 {a resistance that is not a number} -body {
    wire_tree {{a pin 1ohm 1}}
} -returnCodes error -match glob -result {*resistance*}

test garbled-6 {a segment with a field missing} -body {
    wire_tree {{a pin 1}}
} -returnCodes error -match glob -result {*not {node parent R n}*}

test garbled-7 {no units on the tree} -body {
    wire_tree {{a pin 1 0}}
} -returnCodes error -match glob -result {*no units*}

test garbled-8 {an empty tree} -body {
    wire_tree {}
} -returnCodes error -match glob -result {*no units*}

# ---- the kit's resistances from a technology LEF ----
proc lef_file {text} {
    set name [makeFile $text wire_tree_test.lef]
    return $name
}
set LEF_OK {
LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.125 ; # a comment
END met1
LAYER via
  TYPE CUT ;
  RESISTANCE 4.5 ;
END via
}

test lef-1 {sheet and cut resistances read from a LEF} -body {
    set r [kit_resistances [lef_file $LEF_OK] {met1 via}]
    list [dict get $r met1] [dict get $r via]
} -result {0.125 4.5}

test lef-2 {a layer the core needs is missing} -body {
    kit_resistances [lef_file $LEF_OK] {met1 via met2}
} -returnCodes error -match glob -result {*no resistance for met2*}

test lef-3 {a garbled resistance line} -body {
    kit_resistances [lef_file "LAYER met1\n  RESISTANCE RPERSQ ;\nEND met1\n"] {met1}
} -returnCodes error -match glob -result {*met1*}

test lef-4 {a resistance that is not a number} -body {
    kit_resistances [lef_file "LAYER met1\n  RESISTANCE RPERSQ x0.1 ;\nEND met1\n"] {met1}
} -returnCodes error -match glob -result {*met1*}

test lef-5 {no file} -body {
    kit_resistances [file join [temporaryDirectory] no_such.lef]
} -returnCodes error -match glob -result {*cannot read*}

test kit-1 {the kit's nominal LEF: the metal and cut values the core's figures use} -body {
    set r [kit_resistances [kit_lef]]
    list [dict get $r met1] [dict get $r met2] [dict get $r via] [dict get $r met3] [dict get $r via2]
} -result {0.125 0.125 4.50 0.047 3.41}

# ---- a value from a netlist (the estimates that spice/pa_top.spice carries) ----
set NET {* a comment naming rwx
rwx  a b 2.33
Rwk  b c 1.5k
rwm  c d 25m
rwbad d e 3ohm
rwtwo e f 1
rwtwo f g 2
}

test net-1 {a resistor's value, plain and with k and m} -body {
    set f [makeFile $NET wire_tree_test.spice]
    list [netlist_value $f rwx] [netlist_value $f rwk] [netlist_value $f rwm]
} -result {2.33 1500.0 0.025}

test net-2 {an element that is not there} -body {
    netlist_value [makeFile $NET wire_tree_test.spice] rwy
} -returnCodes error -match glob -result {*0 times*}

test net-3 {an element given twice} -body {
    netlist_value [makeFile $NET wire_tree_test.spice] rwtwo
} -returnCodes error -match glob -result {*2 times*}

test net-4 {a value that is not a number} -body {
    netlist_value [makeFile $NET wire_tree_test.spice] rwbad
} -returnCodes error -match glob -result {*3ohm*}

test net-5 {the top level's estimates are there, once each} -body {
    set top [file join [file dirname [info script]] .. spice pa_top.spice]
    list [expr {[netlist_value $top rwvc] > 0}] [expr {[netlist_value $top rwgc] > 0}]
} -result {1 1}

test check-1 {the script's own known-answer check passes} -body {
    wire_tree_check
} -result {}

removeFile wire_tree_test.lef
removeFile wire_tree_test.spice
cleanupTests

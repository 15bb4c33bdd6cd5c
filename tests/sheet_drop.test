# Tests of the sheet solver that gives the drawn core's source drops
# (layout/sheet_drop.tcl): a strip with a known mean drop, along both axes;
# twice the sheet resistance and twice the current give twice the drop; the
# current's direction gives the drop's sign; the script's own check passes.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout sheet_drop.tcl]

# a strip Lx x Ly, I in over [0, a] and out over [Lx - a, Lx]: Rs I (Lx - 4 a / 3) / Ly
proc strip_drop {Lx Ly a Rs I} {
    set v [sheet_means $Lx $Ly $Rs [list [list 0 0 $a $Ly $I] [list [expr {$Lx - $a}] 0 $Lx $Ly [expr {-$I}]]] 200 20]
    return [expr {[lindex $v 0] - [lindex $v 1]}]
}
proc known {Lx Ly a Rs I} { return [expr {$Rs * $I * ($Lx - 4.0 * $a / 3.0) / $Ly}] }

test strip-1 {known mean drop of a 20 x 5 um strip} -body {
    expr {abs([strip_drop 20.0 5.0 2.0 0.05 1e-3] / [known 20.0 5.0 2.0 0.05 1e-3] - 1) < 0.01}
} -result 1

test strip-2 {another strip, 30 x 3 um, feed 1 um} -body {
    expr {abs([strip_drop 30.0 3.0 1.0 0.0285 2e-3] / [known 30.0 3.0 1.0 0.0285 2e-3] - 1) < 0.01}
} -result 1

test scale-1 {twice the sheet resistance, twice the drop} -body {
    set r [expr {[strip_drop 20.0 5.0 2.0 0.1 1e-3] / [strip_drop 20.0 5.0 2.0 0.05 1e-3]}]
    expr {abs($r - 2.0) < 1e-6}
} -result 1

test scale-2 {twice the current, twice the drop} -body {
    set r [expr {[strip_drop 20.0 5.0 2.0 0.05 2e-3] / [strip_drop 20.0 5.0 2.0 0.05 1e-3]}]
    expr {abs($r - 2.0) < 1e-6}
} -result 1

test sign-1 {the current out at the other end: the drop changes sign} -body {
    expr {[strip_drop 20.0 5.0 2.0 0.05 1e-3] > 0 && [strip_drop 20.0 5.0 2.0 0.05 -1e-3] < 0}
} -result 1

test check-1 {the script's own known-answer check passes} -body {
    sheet_drop_check
} -result {}

cleanupTests

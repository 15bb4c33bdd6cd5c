# sheet_drop.tcl: the drop across a resistive sheet, for the source paths of
# the drawn core (layout/pa_core_checks.tcl), and its known-answer check.
# Plain Tcl: layout/pa_core_checks.tcl sources it inside Magic;
# tests/sheet_drop.test (run by tests/run) tests it; `tclsh
# layout/sheet_drop.tcl` runs its check alone.
#
# A sheet's drop, from its equation: a rectangle Lx x Ly um of Rs ohm/sq
# with insulating edges, each box {x0 y0 x1 y1 I} (um from the sheet's
# corner) taking its current I (A, + into the sheet, the sum zero) evenly
# over its area A. The potential solves lap(phi) = -Rs s as a cosine
# series (k_m = m pi / Lx, k_n = n pi / Ly, e_0 = 1, e_>0 = 2):
#   phi(x,y) = Rs / (Lx Ly) sum e_m e_n S_mn / (k_m^2 + k_n^2) cos(k_m x) cos(k_n y)
#   S_mn = sum_i I_i / A_i X_i(m) Y_i(n), X_i(m) = int cos(k_m x) dx over box i
# and a box's mean potential is the same sum against X_j(m) Y_j(n) / A_j.
# Returns the boxes' mean potentials (V). A sink spread evenly over its box
# reads a little higher than an equipotential one would. Modes: 400 x 100
# on the met5 sheet and 100 x 100 on the met4 strap agree with twice as
# many within 0.1 uV.
proc cosint {k a b} {
    if {$k == 0.0} { return [expr {$b - $a}] }
    return [expr {(sin($k * $b) - sin($k * $a)) / $k}]
}
proc sheet_means {Lx Ly Rs boxes M N} {
    set pi 3.141592653589793
    set nb [llength $boxes]
    set V [lrepeat $nb 0.0]
    for {set n 0} {$n <= $N} {incr n} {
        set kn [expr {$n * $pi / $Ly}]
        set Y($n) {}
        foreach b $boxes { lappend Y($n) [cosint $kn [lindex $b 1] [lindex $b 3]] }
    }
    for {set m 0} {$m <= $M} {incr m} {
        set km [expr {$m * $pi / $Lx}]
        set X {}; set q {}
        foreach b $boxes {
            lassign $b x0 y0 x1 y1 I
            lappend X [cosint $km $x0 $x1]
            lappend q [expr {$I / (($x1 - $x0) * ($y1 - $y0))}]
        }
        for {set n 0} {$n <= $N} {incr n} {
            if {$m == 0 && $n == 0} continue
            set kn [expr {$n * $pi / $Ly}]
            set S 0.0
            foreach qi $q xi $X yi $Y($n) { set S [expr {$S + $qi * $xi * $yi}] }
            set f [expr {($m ? 2 : 1) * ($n ? 2 : 1) * $S / ($km * $km + $kn * $kn)}]
            set j 0
            foreach xj $X yj $Y($n) b $boxes {
                lassign $b x0 y0 x1 y1
                lset V $j [expr {[lindex $V $j] + $f * $xj * $yj / (($x1 - $x0) * ($y1 - $y0))}]
                incr j
            }
        }
    }
    set out {}
    foreach v $V { lappend out [expr {$Rs * $v / ($Lx * $Ly)}] }
    return $out
}

# Known answer: a strip Lx x Ly that takes I in evenly over [0, a] and gives
# it out over [Lx - a, Lx], each across its whole width, has a mean drop of
# Rs I (Lx - 4 a / 3) / Ly; the strip is solved lying along x and along y
# (the two mode sums), within 1%. Returns "" or what went wrong.
proc sheet_drop_check {} {
    set problems {}
    foreach {Lx Ly a} {20.0 5.0 2.0} {
        set want [expr {0.05 * 1e-3 * ($Lx - 4.0 * $a / 3.0) / $Ly}]
        set vx [sheet_means $Lx $Ly 0.05 [list [list 0 0 $a $Ly 1e-3] \
                   [list [expr {$Lx - $a}] 0 $Lx $Ly -1e-3]] 200 20]
        set vy [sheet_means $Ly $Lx 0.05 [list [list 0 0 $Ly $a 1e-3] \
                   [list 0 [expr {$Lx - $a}] $Ly $Lx -1e-3]] 20 200]
        foreach v [list $vx $vy] {
            set got [expr {[lindex $v 0] - [lindex $v 1]}]
            if {abs($got / $want - 1.0) > 0.01} {
                lappend problems [format "sheet series gives %.4g V for a strip of known drop %.4g V" $got $want]
            }
        }
    }
    return [join $problems "; "]
}

# Run as a script of its own (tclsh layout/sheet_drop.tcl): the check alone.
if {[info exists argv0] && [file tail $argv0] eq "sheet_drop.tcl"} {
    set problem [sheet_drop_check]
    if {$problem ne ""} {
        puts "sheet_drop: FAILED: $problem"
        exit 1
    }
    puts "sheet_drop: known answer within 1% along both axes"
    exit 0
}

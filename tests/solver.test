# solver.test -- tests of the dual-band LCL solver (solver/lcl.tcl).
# Run from the project root:  tclsh tests/solver.test
# Prints tcltest's summary line and exits non-zero when any test fails.
#
# Published cases: Wolf, Joram, Schumann, Ellinger, "Dual-band impedance
# transformation networks for integrated power amplifiers", Int. J. Microwave
# and Wireless Technologies 8(1), 2016, section II.B, equations (6) and (7):
# 50 to 13 ohm at 600 and 700 MHz.

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body error}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# scratch files of the command-line tests go to the system's temporary folder
set tmp [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne {} ? $env(TMPDIR) : "/tmp"}] lcl-test-[pid]]
file mkdir $tmp
configure -tmpdir $tmp
source solver/lcl.tcl
set cases tests/cases/solver
set tclsh [info nameofexecutable]

# |a/b - 1| <= tol
proc near {a b tol} { expr {abs(double($a)/double($b) - 1.0) <= $tol} }
# The four values of a solve, in nH and pF, against published ones
proc misses {d want tol} {
    set out {}
    foreach {k scale} {LB 1e9 CT 1e12 CM 1e12 LM 1e9} {
        set v [expr {[dict get $d $k]*$scale}]
        set w [dict get $want $k]
        if {![near $v $w $tol]} { lappend out [format "%s %.4g against %.4g (%+.2f%%)" $k $v $w [expr {100*($v/$w - 1)}]] }
    }
    return $out
}
proc network {d} { dict filter $d key LB CT CM LM RB RM }
# Run the command line; returns {exit-code output}
proc cli {args} {
    global tclsh
    set rc [catch {exec $tclsh solver/lcl.tcl {*}$args 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    # exec appends this line when the child exits non-zero
    regsub {\n?child process exited abnormally$} $out {} out
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list -1 $out]
}

# Each case is solved once and shared by the tests below. A solve that fails
# leaves {error MESSAGE}, and every test that uses it fails on it.
proc once {script} {
    if {[catch {uplevel #0 $script} result]} { return [list error $result] }
    return $result
}
set lossless [once {lcl::solve 600e6 700e6 50 13}]
set lossy_r  [once {lcl::solve 600e6 700e6 50 13 -rb 1.3 -rm 2.9}]
set lossy_q  [once {lcl::solve 600e6 700e6 50 13 -qb 8 -qm 10}]

# ---- the building blocks, with known answers ------------------------------

test zi-known-1 {equation (1): w = 1, all values 1, lossless, Za = 1: Zi = 0.5 - j0.5} -body {
    lassign [lcl::zi 1.0 {LB 1 CT 1 CM 1 LM 1 RB 0 RM 0} 1.0] re im
    list [format %.12f $re] [format %.12f $im]
} -result {0.500000000000 -0.500000000000}

test zi-known-2 {equation (1) with R_B = R_M = 1: Zi = (1.1 - j1.3)/2.9} -body {
    lassign [lcl::zi 1.0 {LB 1 CT 1 CM 1 LM 1 RB 1 RM 1} 1.0] re im
    list [format %.12f $re] [format %.12f $im]
} -result [list [format %.12f [expr {1.1/2.9}]] [format %.12f [expr {-1.3/2.9}]]]

test zi-known-3 {R_B and R_M are not interchangeable: R_B = 1 alone differs from R_M = 1 alone} -body {
    set a [lcl::zi 1.0 {LB 1 CT 1 CM 1 LM 1 RB 1 RM 0} 1.0]
    set b [lcl::zi 1.0 {LB 1 CT 1 CM 1 LM 1 RB 0 RM 1} 1.0]
    expr {[lcl::cabs [lcl::csub $a $b]] > 0.1}
} -result 1

test efficiency-known {power to Za over power in, w = 1, all 1, R_B = R_M = 1: 0.4 / 1.1} -body {
    format %.12f [lcl::efficiency 1.0 {LB 1 CT 1 CM 1 LM 1 RB 1 RM 1} 1.0]
} -result [format %.12f [expr {0.4/1.1}]]

test efficiency-lossless {a lossless network passes all the power at both frequencies} -body {
    set n [network $lossless]
    list [format %.9f [lcl::efficiency [expr {2*$lcl::pi*600e6}] $n 50]] \
         [format %.9f [lcl::efficiency [expr {2*$lcl::pi*700e6}] $n 50]]
} -result {1.000000000 1.000000000}

test jacobian {the analytic Jacobian agrees with central differences (lossy, Q form)} -body {
    set kB [expr {2*$lcl::pi*895e6/8}]; set kM [expr {2*$lcl::pi*895e6/10}]
    set p [lcl::problem 434e6 895e6 50 40 $kB 0.0 $kM 0.0]
    set x {0.3 -0.2 0.1 0.5}
    lassign [lcl::equations $p $x] F J
    set h 1e-6
    set worst 0.0
    for {set k 0} {$k < 4} {incr k} {
        set xp $x; lset xp $k [expr {[lindex $x $k] + $h}]
        set xm $x; lset xm $k [expr {[lindex $x $k] - $h}]
        set Fp [lindex [lcl::equations $p $xp] 0]
        set Fm [lindex [lcl::equations $p $xm] 0]
        for {set i 0} {$i < 4} {incr i} {
            set fd [expr {([lindex $Fp $i] - [lindex $Fm $i])/(2*$h)}]
            set an [lindex $J $i $k]
            set worst [expr {max($worst, abs($fd - $an)/max(1e-3, abs($an)))}]
        }
    }
    expr {$worst < 1e-6 ? "agree" : "differ by $worst"}
} -result agree

test isnumber {plain finite numbers only} -body {
    list [lmap v {434e6 1 .5 -2 +3.0E-12 0} {lcl::isnumber $v}] \
         [lmap v {nan inf 1e 4.3.4 {} 434MHz 0x10 1,5} {lcl::isnumber $v}]
} -result {{1 1 1 1 1 1} {0 0 0 0 0 0 0 0}}

# ---- the published cases ---------------------------------------------------

test paper-lossless {equation (6): L_B 1.75 nH, C_T 29.6 pF, C_M 10.4 pF, L_M 6.74 nH, each within 0.5%} -body {
    misses $lossless {LB 1.75 CT 29.6 CM 10.4 LM 6.74} 0.005
} -result {}

test paper-lossy-r {equation (7) with R_B 1.3 and R_M 2.9 ohm given: L_B 2.42 nH, C_T 19.6 pF, C_M 10.2 pF, L_M 7.16 nH, each within 0.5%} -body {
    misses $lossy_r {LB 2.42 CT 19.6 CM 10.2 LM 7.16} 0.005
} -result {}

# The reference states Q 8 (L_B) and 10 (L_M) at f2 = 700 MHz, but its R_M of
# 2.9 ohm with L_M 7.16 nH is a Q of 10.9 at 700 MHz, not 10 (its R_B of
# 1.3 ohm with 2.42 nH is Q 8.2, within the rounding of 1.3). With Q 8 and 10
# the solve gives R_B 1.34 and R_M 3.14 ohm and values up to 1.1% from
# equation (7): hence 2% here, against 0.5% with the resistances given.
test paper-lossy-q {equation (7) with Q 8 and 10 at 700 MHz in place of the resistances: each value within 2%} -body {
    misses $lossy_q {LB 2.42 CT 19.6 CM 10.2 LM 7.16} 0.02
} -result {}

test paper-rm-is-q-10.9 {the reference's R_M 2.9 ohm is a Q of 10.9 at 700 MHz, not 10} -body {
    format %.1f [expr {2*$lcl::pi*700e6*7.16e-9/2.9}]
} -result 10.9

test paper-lossy-q-resistances {Q 8 and 10 at 700 MHz give R_B 1.34 and R_M 3.14 ohm} -body {
    list [format %.2f [dict get $lossy_q RB]] [format %.2f [dict get $lossy_q RM]]
} -result {1.34 3.14}

test paper-single-root {each published case has one root in the search (no choice between roots is made)} -body {
    list [llength [dict get $lossless roots]] [llength [dict get $lossy_r roots]] [llength [dict get $lossy_q roots]]
} -result {1 1 1}

test paper-residual {each published solve meets Zi = 13 ohm at 600 and 700 MHz to 1e-9} -body {
    lmap d [list $lossless $lossy_r $lossy_q] { expr {[lcl::residual [network $d] 600e6 700e6 50 13] < 1e-9} }
} -result {1 1 1}

# ---- order of the frequencies ------------------------------------------------

test order-paper {f1 and f2 in both orders give the same network (Q at the higher one)} -body {
    set b [lcl::solve 700e6 600e6 50 13 -qb 8 -qm 10]
    set out {}
    foreach k {LB CT CM LM RB RM} {
        if {![near [dict get $b $k] [dict get $lossy_q $k] 1e-9]} { lappend out $k }
    }
    set out
} -result {}

set first [once {lcl::design [lcl::read_cfg $cases/first_solve.cfg]}]

test order-design {the first solve's inputs in both orders give the same network and MIM units} -body {
    set da $first
    set db [lcl::design [lcl::read_cfg $cases/swapped.cfg]]
    set out {}
    foreach k {LB CT CM LM RB RM pad ct_units cm_units} {
        set va [dict get $da $k]; set vb [dict get $db $k]
        if {[string is double -strict $va]} {
            if {![near $va $vb 1e-9]} { lappend out $k }
        } elseif {$va ne $vb} { lappend out $k }
    }
    set out
} -result {}

# ---- the check of Zi is tight: a factor of 2 in any one value is caught ----

foreach {case d f1 f2 RL} [list paper $lossy_q 600e6 700e6 13 first-solve $first 434e6 895e6 40] {
    test factor2-$case-none "the $case network as solved meets R_L" -body {
        expr {[lcl::residual [network $d] $f1 $f2 50 $RL] < 1e-9}
    } -result 1
    foreach k {LB CT CM LM RB RM} {
        foreach m {2.0 0.5} {
            if {$m == 0.5 && $k in {RB RM}} continue
            test factor2-$case-$k-x$m "$k times $m moves Zi more than 5% of R_L (1 ohm or more)" -body {
                set n [network $d]
                dict set n $k [expr {[dict get $n $k]*$m}]
                set r [lcl::residual $n $f1 $f2 50 $RL]
                expr {$r > 0.05 ? "caught" : "missed: residual $r"}
            } -result caught
        }
    }
}

# ---- refusals: each with its message (library) and a non-zero exit (command) ----

test refuse-rl-equal-za {R_L = Za is refused before solving} -body {
    lcl::solve 434e6 895e6 50 50 -qb 8 -qm 10
} -returnCodes error -match glob -result {R_L = 50 ohm is not below Za = 50 ohm*}

test refuse-rl-above-za {R_L > Za is refused} -body {
    lcl::solve 434e6 895e6 50 60
} -returnCodes error -match glob -result {R_L = 60 ohm is not below Za = 50 ohm*}

# Why R_L >= Za needs its own refusal: at R_L = Za a network with C_T -> 0,
# C_M -> infinity and the coils -> infinity meets the residual check, and the
# root search must not return it.
test degenerate-passes-residual {at R_L = Za the degenerate network (C_T 1e-21 F) passes a residual check alone} -body {
    set n {LB 1e-3 CT 1e-21 CM 1e-6 LM 1e-3 RB 0 RM 0}
    expr {[lcl::residual $n 434e6 895e6 50 50] < 1e-3}
} -result 1

test degenerate-dropped {at R_L = Za the root search returns no root (the degenerate one is dropped)} -body {
    llength [lcl::search [lcl::problem 434e6 895e6 50 50 0 0 0 0]]
} -result 0

test refuse-cd-above-ct {C_d above C_T is refused} -body {
    lcl::design [lcl::read_cfg $cases/cd_above_ct.cfg]
} -returnCodes error -match glob -result {C_d = 1.5 pF exceeds the C_T = 1.335 pF the network needs*}

test refuse-missing-key {a missing key is refused} -body {
    lcl::read_cfg $cases/missing_key.cfg
} -returnCodes error -match glob -result {*missing key C_d}

test refuse-garbled {a garbled number is refused} -body {
    lcl::read_cfg $cases/garbled.cfg
} -returnCodes error -match glob -result {*f2 = '895MHz' is not a number}

test refuse-negative-f {a negative frequency is refused} -body {
    lcl::read_cfg $cases/negative_f.cfg
} -returnCodes error -match glob -result {*f1 = -434e6 must be positive}

test refuse-zero-za {a zero load is refused} -body {
    lcl::read_cfg $cases/zero_za.cfg
} -returnCodes error -match glob -result {*Za = 0 must be positive}

test refuse-same-f {f1 = f2 is refused} -body {
    lcl::design [lcl::read_cfg $cases/same_f.cfg]
} -returnCodes error -match glob -result {f1 = 434e6 and f2 = 434e6 are the same frequency*}

test refuse-unknown-key {an unknown key (a typo) is refused} -body {
    lcl::read_cfg $cases/unknown_key.cfg
} -returnCodes error -match glob -result {*unknown key Q_b*}

test refuse-duplicate-key {a key given twice is refused} -body {
    lcl::read_cfg $cases/duplicate_key.cfg
} -returnCodes error -match glob -result {*key Q_M given twice}

test refuse-q-and-r {Q_B and R_B together are refused} -body {
    lcl::read_cfg $cases/q_and_r.cfg
} -returnCodes error -match glob -result {*give Q_B or R_B, not both}

test refuse-syntax {a line that is not 'key = value' is refused} -body {
    lcl::read_cfg $cases/syntax.cfg
} -returnCodes error -match glob -result {*expected 'key = value', got 'Za 50'}

test refuse-no-file {a configuration that does not exist is refused} -body {
    lcl::read_cfg $cases/does_not_exist.cfg
} -returnCodes error -match glob -result {cannot read the configuration*}

test refuse-negative-r {a negative series resistance is refused} -body {
    lcl::solve 600e6 700e6 50 13 -rb -1 -rm 2.9
} -returnCodes error -match glob -result {R_B = -1 must not be negative}

foreach {name file message} {
    rl-equal-za  rl_equal_za.cfg  {*R_L = 50 ohm is not below Za*}
    rl-above-za  rl_above_za.cfg  {*R_L = 60 ohm is not below Za*}
    cd-above-ct  cd_above_ct.cfg  {*C_d = 1.5 pF exceeds the C_T*}
    missing-key  missing_key.cfg  {*missing key C_d*}
    garbled      garbled.cfg      {*'895MHz' is not a number*}
    negative-f   negative_f.cfg   {*must be positive*}
    zero-za      zero_za.cfg      {*must be positive*}
    same-f       same_f.cfg       {*same frequency*}
    unknown-key  unknown_key.cfg  {*unknown key Q_b*}
    duplicate    duplicate_key.cfg {*given twice*}
    q-and-r      q_and_r.cfg      {*not both*}
    syntax       syntax.cfg       {*expected 'key = value'*}
} {
    test cli-refuse-$name "the command refuses $file with exit 1, its message, and writes no netlist" -setup {
        set out [makeDirectory cli-$name]
    } -body {
        lassign [cli $cases/$file -spice $out/pa_lcl.spice] rc text
        list $rc [string match "lcl: refused: $message" [lindex [split $text \n] end]] \
            [file exists $out/pa_lcl.spice]
    } -cleanup {
        removeDirectory cli-$name
    } -result {1 1 0}
}

test cli-usage {the command without a configuration exits 2 with its usage} -body {
    cli
} -result {2 {usage: tclsh solver/lcl.tcl CONFIG ?-spice NETLIST?}}

# ---- design rules on the pad ------------------------------------------------

test warn-cd-near-ct {C_d above 0.8 C_T solves, with a warning} -body {
    set cfg [lcl::read_cfg $cases/first_solve.cfg]
    dict set cfg C_d 1.2e-12
    set d [lcl::design $cfg]
    string match "*more than 0.8 of C_T*" [dict get $d warnings]
} -result 1

test pad-below-unit {a pad under the smallest MIM unit but over 0.5% of C_T is refused} -body {
    set cfg [lcl::read_cfg $cases/first_solve.cfg]
    dict set cfg C_d [expr {[dict get $first CT] - 8e-15}]
    lcl::design $cfg
} -returnCodes error -match glob -result {the pad C_T - C_d = 8 fF is below the smallest cap_mim_m3_1 unit*}

test pad-negligible {a pad under 0.5% of C_T is left out, with a warning} -body {
    set cfg [lcl::read_cfg $cases/first_solve.cfg]
    dict set cfg C_d [expr {[dict get $first CT] - 3e-15}]
    set d [lcl::design $cfg]
    list [dict get $d ct_units] [string match "*no pad*" [dict get $d warnings]] \
        [expr {[dict get $d built_residual] < 0.005}]
} -result {{} 1 1}

test root-order {between roots: the largest C_T first, a tie to the smallest L_B} -body {
    set r [lcl::order {{LB 3 CT 1 id a} {LB 1 CT 2 id b} {LB 2 CT 2 id c} {LB 1 CT 0.5 id d}}]
    lmap x $r {dict get $x id}
} -result {b c a d}

# ---- MIM units ----------------------------------------------------------------

set mimcfg {mim_ca 2e-15 mim_dw 0.15 mim_min 2 mim_max 30 mim_grid 0.01}

test mim-one-full-unit {a 30 x 30 um unit's capacitance is one 30 x 30 unit} -body {
    lcl::mim_split $mimcfg [lcl::mim_c $mimcfg 30 30]
} -result {{30.0 30.0}}

test mim-just-over {just over one full unit gives two equal units} -body {
    set u [lcl::mim_split $mimcfg [expr {1.01*[lcl::mim_c $mimcfg 30 30]}]]
    list [llength $u] [expr {[lindex $u 0] eq [lindex $u 1]}]
} -result {2 1}

test mim-kit-formula {cap_mim_m3_1 of 30 x 30 um is 2 fF/um^2 x 30.15^2 = 1.81805 pF} -body {
    format %.5f [expr {[lcl::mim_c $mimcfg 30 30]*1e12}]
} -result 1.81805

test mim-too-small {below one 2 x 2 um unit is refused} -body {
    lcl::mim_split $mimcfg 5e-15
} -returnCodes error -match glob -result {5 fF is below the smallest cap_mim_m3_1 unit*}

test mim-sweep {from 10 fF to 100 pF: every unit square, 2..30 um on the 0.01 um grid, total within 0.5%} -body {
    set bad {}
    for {set i 0} {$i <= 80} {incr i} {
        set C [expr {10e-15*pow(10.0, $i/20.0)}]
        set units [lcl::mim_split $mimcfg $C]
        foreach u $units {
            lassign $u w l
            if {$w != $l || $w < 2 || $w > 30 || abs($w*100 - round($w*100)) > 1e-6} { lappend bad "$C: $u" }
        }
        if {![near [lcl::mim_total $mimcfg $units] $C 0.005]} { lappend bad "$C: total" }
    }
    set bad
} -result {}

# ---- the architecture's first solve, and the design's netlist ----

test first-solve-estimate {the architecture's first solve: L_B 16.4 nH, C_T 1.33 pF, C_M 8.1 pF, L_M 21.3 nH, within 1% (its rounding)} -body {
    misses $first {LB 16.4 CT 1.33 CM 8.1 LM 21.3} 0.01
} -result {}

test first-solve-resistances {the architecture's first solve: R_B 11.5 and R_M 12.0 ohm} -body {
    list [format %.1f [dict get $first RB]] [format %.1f [dict get $first RM]]
} -result {11.5 12.0}

test first-solve-built {the network as built from MIM units meets R_L within 0.5% at both frequencies} -body {
    expr {[dict get $first built_residual] < 0.005}
} -result 1

# Parse pa_lcl back from a netlist: returns a dict of the elements
#   name {nodes value-or-params}
proc parse_netlist {file} {
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set els [dict create]
    set in 0
    set suffix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string match -nocase ".subckt *" $line]} { dict set els .subckt [lrange $line 1 end]; set in 1; continue }
        if {[string match -nocase ".ends*" $line]} { set in 0; continue }
        if {!$in} continue
        set name [string tolower [lindex $line 0]]
        switch -glob -- $name {
            l* - r* {
                set v [string tolower [lindex $line 3]]
                if {![regexp {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $v -> num suf]} { error "bad value $v in $line" }
                set m [expr {$suf eq {} ? 1.0 : [dict get $suffix $suf]}]
                dict set els $name [list [lrange $line 1 2] [expr {$num*$m}]]
            }
            x* {
                set params [dict create]
                foreach kv [lrange $line 4 end] { lassign [split $kv =] k v; dict set params $k $v }
                dict set els $name [list [lrange $line 1 2] [lindex $line 3] $params]
            }
            default { error "unexpected element in pa_lcl: $line" }
        }
    }
    return $els
}

# The committed netlist against the design configuration
set designcfg [once {lcl::read_cfg solver/pa_lcl.cfg}]
set design [once {lcl::design $designcfg}]

test netlist-header {the netlist says it is generated, by what and from what} -body {
    set fh [open spice/pa_lcl.spice r]; set line1 [gets $fh]; close $fh
    set line1
} -result {* Generated by solver/lcl.tcl from solver/pa_lcl.cfg (make spice/pa_lcl.spice); do not edit.}

test netlist-fresh {spice/pa_lcl.spice is what the solver writes now from solver/pa_lcl.cfg} -setup {
    set dir [makeDirectory fresh]
} -body {
    lassign [cli solver/pa_lcl.cfg -spice $dir/pa_lcl.spice] rc text
    set fh [open $dir/pa_lcl.spice r]; set fresh [read $fh]; close $fh
    set fh [open spice/pa_lcl.spice r]; set committed [read $fh]; close $fh
    list $rc [expr {$fresh eq $committed}]
} -cleanup {
    removeDirectory fresh
} -result {0 1}

set els [once {parse_netlist spice/pa_lcl.spice}]

test netlist-ports {the subcircuit and its ports} -body {
    dict get $els .subckt
} -result {pa_lcl vddpa drain rfout gnd}

test netlist-coils {L_B and R_B in series from vddpa to drain, L_M and R_M from rfout to gnd, values as solved (6 digits)} -body {
    set out {}
    foreach {el nodes key} {lb {vddpa nb} LB rb {nb drain} RB lm {rfout nm} LM rm {nm gnd} RM} {
        lassign [dict get $els $el] n v
        if {$n ne $nodes} { lappend out "$el on $n" }
        if {![near $v [dict get $design $key] 1e-5]} { lappend out "$el = $v" }
    }
    set out
} -result {}

test netlist-mim {C_T pad (to gnd, c0 toward the drain, through R_T when given) and C_M (rfout to drain) from square kit units, totals within 0.5%} -body {
    set out {}
    set ct [dict get $designcfg C_d]; set cm 0.0
    set top [expr {[dict exists $els xrt] ? "nt" : "drain"}]
    dict for {el spec} $els {
        if {![string match x* $el]} continue
        lassign $spec nodes model params
        if {$el eq "xrt"} {
            # the pad's damping resistor: drain to nt, kit poly, R_T within 2% as drawn
            if {$nodes ne {drain nt}} { lappend out "xrt on $nodes" }
            if {$model ne "sky130_fd_pr__res_generic_po"} { lappend out "xrt is $model" }
            dict with designcfg {}
            set r [expr {$rt_sheet*[dict get $params l]/[dict get $params w]}]
            if {![near $r $R_T 0.02]} { lappend out "R_T drawn as $r ohm" }
            continue
        }
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} { lappend out "$el is $model" }
        set w [dict get $params w]; set l [dict get $params l]
        if {$w != $l || $w < 2 || $w > 30} { lappend out "$el is $w x $l" }
        if {[dict exists $params mult] || [dict exists $params m]} { lappend out "$el uses a multiplier" }
        set c [lcl::mim_c $designcfg $w $l]
        switch -glob -- $el {
            xct* { if {$nodes ne [list $top gnd]} { lappend out "$el on $nodes" }; set ct [expr {$ct + $c}] }
            xcm* { if {$nodes ne {rfout drain}} { lappend out "$el on $nodes" }; set cm [expr {$cm + $c}] }
            default { lappend out "unexpected $el" }
        }
    }
    if {[dict exists $designcfg R_T] && ![dict exists $els xrt]} { lappend out "R_T given but not drawn" }
    if {![near $ct [dict get $design CT] 0.005]} { lappend out "C_T = $ct" }
    if {![near $cm [dict get $design CM] 0.005]} { lappend out "C_M = $cm" }
    set out
} -result {}

# The network read back from the netlist: C_d in parallel with the pad, the
# pad through R_T when drawn (its value from the drawn l and w).
proc readback {els cfg} {
    set n [dict create LB [lindex [dict get $els lb] 1] RB [lindex [dict get $els rb] 1] \
        LM [lindex [dict get $els lm] 1] RM [lindex [dict get $els rm] 1] \
        CD [dict get $cfg C_d] PAD 0.0 CM 0.0 RT 0.0]
    dict for {el spec} $els {
        if {![string match x* $el]} continue
        set p [lindex $spec 2]
        if {$el eq "xrt"} {
            dict set n RT [expr {[dict get $cfg rt_sheet]*[dict get $p l]/[dict get $p w]}]
            continue
        }
        set c [lcl::mim_c $cfg [dict get $p w] [dict get $p l]]
        if {[string match xct* $el]} { dict set n PAD [expr {[dict get $n PAD] + $c}] } \
        else { dict set n CM [expr {[dict get $n CM] + $c}] }
    }
    dict set n CT [expr {[dict get $n CD] + [dict get $n PAD]}]
    return $n
}

test netlist-zi {the network read back from the netlist (with C_d; the pad taken lossless, as the solve takes it) gives Zi within 0.5% of R_L at f1 and f2} -body {
    set n [readback $els $designcfg]
    dict set n RT 0.0
    dict with designcfg {}
    set r [lcl::residual $n $f1 $f2 $Za $R_L]
    expr {$r < 0.005 ? "meets" : "misses by $r"}
} -result meets

test damping-rt {R_T moves Zi as built by what its loss predicts: 10 ohm takes Re(Zi) at 895 MHz down 0.2-0.3 ohm, 20 ohm twice that; no R_T leaves it at R_L} -body {
    set n [readback $els $designcfg]
    set w [expr {2*$lcl::pi*895e6}]
    set out {}
    foreach rt {0.0 10.0 20.0} {
        dict set n RT $rt
        lappend out [format %.2f [expr {[dict get $designcfg R_L] - [lindex [lcl::zi $w $n 50.0] 0]}]]
    }
    lassign $out d0 d10 d20
    list [expr {abs($d0) < 0.05}] [expr {$d10 > 0.15 && $d10 < 0.35}] [expr {abs($d20/$d10 - 2.0) < 0.15}]
} -result {1 1 1}

test damping-rt-refused {R_T without its resistor geometry, or negative, is refused} -body {
    set out {}
    foreach extra {{R_T 10} {R_T -1 rt_w 4 rt_sheet 48.9} {R_T 10 rt_w 0 rt_sheet 48.9}} {
        set cfg [dict merge $designcfg $extra]
        if {[dict get $extra R_T] == 10 && ![dict exists $extra rt_w]} {
            set cfg [dict remove $cfg rt_w rt_sheet]
        }
        lappend out [catch {lcl::check_cfg $cfg} msg opts]
        lappend out [lindex [dict get $opts -errorcode] 1]
    }
    set out
} -result {1 MISSING 1 NONPOSITIVE 1 NONPOSITIVE}

# ---- summary; exit non-zero on any failure (cleanupTests resets the counts) ----
set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
file delete -force $tmp
if {$total == 0} { puts stderr "solver.test: no test ran"; exit 1 }
exit [expr {$failed > 0 ? 1 : 0}]

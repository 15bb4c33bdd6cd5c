# lcl.tcl -- the dual-band LCL output network of cielo-span.
#
# Solves equation (1) of Wolf, Joram, Schumann, Ellinger, "Dual-band impedance
# transformation networks for integrated power amplifiers", Int. J. Microwave
# and Wireless Technologies 8(1), 2016, section II.B, with the coils' series
# resistances (R_B in series with L_B, R_M in series with L_M):
#
#   Zi(w) = 1 / ( 1/(j w L_B + R_B) + j w C_T
#                 + 1/( 1/(j w C_M) + 1/( 1/(j w L_M + R_M) + 1/Za ) ) )
#
# for the four real unknowns L_B, C_T, C_M, L_M from Zi(2 pi f1) = R_L and
# Zi(2 pi f2) = R_L (real and imaginary parts: four equations). A coil's
# series resistance is either given (R_B, R_M) or R = 2 pi f_hi L / Q with Q
# defined at the higher of the two frequencies, as in the reference.
#
# Method: Newton with the analytic Jacobian on log-scaled unknowns
# x = ln(value / norm), so that every value stays positive; norms from
# f_norm = sqrt(f1 f2) (equation (4)) and R_norm = (|Zi1||Zi2||Za1||Za2|)^(1/4)
# (equation (5)): L_norm = R_norm / w_norm, C_norm = 1 / (w_norm R_norm).
# Starts: every combination of 0.1, 0.3, 1, 3, 10 x norm (625 starts).
# A root counts when all four values lie within 1e-3..1e3 of their norms
# (outside, the element does nothing at either frequency: the degenerate
# "root" with C_T -> 0 and the coils -> infinity that appears at R_L = Za).
# Root choice, when several distinct roots are found: the one with the
# largest C_T (most room for the stage's own drain capacitance), ties to the
# smallest L_B. Every case solved so far has had a single root.
#
# Then: the MIM pad C_T - C_d (C_d, the drain capacitance of pa_core, is
# part of C_T), both capacitors split into equal square cap_mim_m3_1 units,
# and the subcircuit pa_lcl.
#
# Command line (from the project root; `make lcl` runs the same):
#   tclsh solver/lcl.tcl solver/pa_lcl.cfg -spice spice/pa_lcl.spice
# prints the network and its checks, and writes the netlist (written only when
# every check passes). Exit 0 on success, 1 on a refusal or an error, 2 on
# bad usage.
#
# As a library: `source solver/lcl.tcl`, then lcl::solve, lcl::zi,
# lcl::residual, lcl::read_cfg, lcl::design, lcl::netlist (see each proc).
# Errors are Tcl errors with errorcode {LCL ...} and a message that says what
# is wrong and what to change.

package require Tcl 8.6

namespace eval lcl {
    variable pi [expr {acos(-1.0)}]
    variable version 1.0
    # Newton settings (limits by count, not by time)
    variable starts   {0.1 0.3 1.0 3.0 10.0}
    variable maxiter  60
    variable tol      1e-12   ;# max |residual| of the normalised equations
    variable maxstep  1.0     ;# max change of a log-scaled unknown per step
    variable xlimit   [expr {log(1e4)}]   ;# a start that runs this far is dropped
    variable span     1e3     ;# a root's values within 1/span..span of their norms
    variable same     1e-6    ;# two roots are the same within this in log scale
    variable checktol 1e-9    ;# |Zi - R_L| / R_L accepted for the chosen root
}

# ---------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs, written out.
proc lcl::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc lcl::cadd {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc lcl::csub {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}
proc lcl::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc lcl::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { return -code error -errorcode {LCL ARITH} "division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc lcl::cinv {a} { cdiv {1.0 0.0} $a }
proc lcl::cscale {a s} {
    lassign $a ar ai
    list [expr {$ar*$s}] [expr {$ai*$s}]
}
proc lcl::cabs {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }

# ---------------------------------------------------------------------------
# Equation (1), lossy form. net: dict with LB CT CM LM RB RM (SI units).
# Returns Zi at angular frequency w as {re im}.
# A network as built may carry its pad apart (keys CD, PAD, RT): C_T is then
# C_d in parallel with the pad in series with its damping resistor R_T.
proc lcl::zi {w net Za} {
    dict with net {}
    set jw  [list 0.0 $w]
    set zb  [cadd [cscale $jw $LB] [c $RB]]          ;# j w L_B + R_B
    set zm  [cadd [cscale $jw $LM] [c $RM]]          ;# j w L_M + R_M
    set y3  [cadd [cinv $zm] [cinv [c $Za]]]          ;# L_M branch || Za
    set z2  [cadd [cinv [cscale $jw $CM]] [cinv $y3]] ;# C_M in series
    if {[info exists RT] && $RT > 0 && $PAD > 0} {
        set yt [cadd [cscale $jw $CD] [cinv [cadd [c $RT] [cinv [cscale $jw $PAD]]]]]
    } else {
        set yt [cscale $jw $CT]
    }
    set y   [cadd [cadd [cinv $zb] $yt] [cinv $z2]]
    cinv $y
}

# Voltage ratio Va/Vi of equation (8), with R_M, and the fraction of the power
# entering the network at the drain that reaches Za:
#   eta = |v_ai|^2 Re(1/Za) / Re(1/Zi).
proc lcl::efficiency {w net Za} {
    dict with net {}
    set jw   [list 0.0 $w]
    set ycm  [cscale $jw $CM]
    set vai  [cdiv $ycm [cadd [cadd $ycm [cinv [c $Za]]] [cinv [cadd [cscale $jw $LM] [c $RM]]]]]
    set yi   [cinv [zi $w $net $Za]]
    expr {[cabs $vai]**2 / double($Za) / [lindex $yi 0]}
}

# Largest |Zi - R_L| / R_L of a network at f1 and f2: the check of a solution
# (a factor of 2 in any one value moves it far from zero).
proc lcl::residual {net f1 f2 Za RL} {
    variable pi
    set worst 0.0
    foreach f [list $f1 $f2] {
        set e [expr {[cabs [csub [zi [expr {2*$pi*$f}] $net $Za] [c $RL]]] / $RL}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# The normalised equations and their analytic Jacobian.
# p: dict of the problem (f1 f2 Za RL, and kB kM rB rM: R_B = kB L_B + rB,
# R_M = kM L_M + rM, so that either a Q (k = 2 pi f_hi / Q, r = 0) or a fixed
# resistance (k = 0, r = R) is the same formula). x: {xLB xCT xCM xLM}.
# Returns {F J}: F the four residuals Re, Im of (Zi - R_L)/R_norm at f1 and
# f2; J the 4 x 4 matrix dF/dx (rows of F, columns of x).
proc lcl::equations {p x} {
    variable pi
    dict with p {}
    lassign $x xb xt xc xm
    set LB [expr {$Ln*exp($xb)}]; set CT [expr {$Cn*exp($xt)}]
    set CM [expr {$Cn*exp($xc)}]; set LM [expr {$Ln*exp($xm)}]
    set RB [expr {$kB*$LB + $rB}]; set RM [expr {$kM*$LM + $rM}]
    set F {}
    set rows {}
    set ya [cinv [c $Za]]
    foreach f [list $f1 $f2] {
        set w  [expr {2*$pi*$f}]
        set jw [list 0.0 $w]
        set zb [cadd [cscale $jw $LB] [c $RB]]
        set zm [cadd [cscale $jw $LM] [c $RM]]
        set yb [cinv $zb]
        set y3 [cadd [cinv $zm] $ya]
        set z3 [cinv $y3]
        set z2 [cadd [cinv [cscale $jw $CM]] $z3]
        set y  [cadd [cadd $yb [cscale $jw $CT]] [cinv $z2]]
        set zi [cinv $y]
        set r  [cscale [csub $zi [c $RL]] [expr {1.0/$Rn}]]
        lappend F {*}$r
        # dY/dvalue for each unknown, times the value (d/dx = value d/dvalue)
        #   L_B: Y_B = 1/(jwL_B + R_B), dY_B/dL_B = -Y_B^2 (jw + kB)
        #   C_T: dY/dC_T = jw
        #   C_M: Z2 = 1/(jwC_M) + Z3, dY/dC_M = (1/Z2^2) / (jw C_M^2)
        #   L_M: Y3 = 1/(jwL_M + R_M) + 1/Za,
        #        dY/dL_M = -(1/Z2^2) (1/Y3^2) (jw + kM) / (jwL_M + R_M)^2
        set dkb [list $kB $w]
        set dkm [list $kM $w]
        set iz2sq [cinv [cmul $z2 $z2]]
        set dY [list \
            [cscale [cmul [cmul $yb $yb] $dkb] [expr {-$LB}]] \
            [cscale $jw $CT] \
            [cscale [cdiv $iz2sq [cscale $jw [expr {$CM*$CM}]]] $CM] \
            [cscale [cdiv [cmul [cmul $iz2sq [cmul $z3 $z3]] $dkm] [cmul $zm $zm]] [expr {-$LM}]]]
        # dZi = -Zi^2 dY, normalised by R_norm
        set mzi2 [cscale [cmul $zi $zi] [expr {-1.0/$Rn}]]
        set rowre {}; set rowim {}
        foreach d $dY {
            lassign [cmul $mzi2 $d] dre dim
            lappend rowre $dre; lappend rowim $dim
        }
        lappend rows $rowre $rowim
    }
    list $F $rows
}

# Gaussian elimination with partial pivoting: solve A z = b (4 x 4 here).
proc lcl::linsolve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset A $i [concat [lindex $A $i] [lindex $b $i]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set piv $k; set big [expr {abs([lindex $A $k $k])}]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            if {abs([lindex $A $i $k]) > $big} { set piv $i; set big [expr {abs([lindex $A $i $k])}] }
        }
        if {$big == 0.0} { return -code error -errorcode {LCL SINGULAR} "singular Jacobian" }
        if {$piv != $k} {
            set t [lindex $A $k]; lset A $k [lindex $A $piv]; lset A $piv $t
        }
        set akk [lindex $A $k $k]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set m [expr {[lindex $A $i $k] / $akk}]
            if {$m == 0.0} continue
            for {set j $k} {$j <= $n} {incr j} {
                lset A $i $j [expr {[lindex $A $i $j] - $m*[lindex $A $k $j]}]
            }
        }
    }
    set z [lrepeat $n 0.0]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set s [lindex $A $i $n]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $A $i $j]*[lindex $z $j]}]
        }
        lset z $i [expr {$s / [lindex $A $i $i]}]
    }
    return $z
}

# Newton from one start; returns the converged x or {} (no convergence).
proc lcl::newton {p x} {
    variable maxiter; variable tol; variable maxstep; variable xlimit
    for {set it 0} {$it < $maxiter} {incr it} {
        if {[catch {lassign [equations $p $x] F J}]} { return {} }
        set fmax 0.0
        foreach v $F { if {abs($v) > $fmax} { set fmax [expr {abs($v)}] } }
        if {$fmax < $tol} { return $x }
        if {[catch {linsolve $J [lmap v $F {expr {-$v}}]} dx]} { return {} }
        set smax 0.0
        foreach v $dx { if {abs($v) > $smax} { set smax [expr {abs($v)}] } }
        set s [expr {$smax > $maxstep ? $maxstep/$smax : 1.0}]
        set x [lmap xi $x d $dx {expr {$xi + $s*$d}}]
        foreach xi $x { if {abs($xi) > $xlimit} { return {} } }
    }
    return {}
}

# ---------------------------------------------------------------------------
# Check that a value is a plain, finite number.
proc lcl::isnumber {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

proc lcl::refuse {code msg} {
    return -level 2 -code error -errorcode [list LCL $code] $msg
}

# The normalised problem: equations (4) and (5) (here Zi1 = Zi2 = R_L and
# Za1 = Za2 = Za), and the coils' resistances R = k L + r.
proc lcl::problem {f1 f2 Za RL kB rB kM rM} {
    variable pi
    set fnorm [expr {sqrt(double($f1)*$f2)}]
    set Rnorm [expr {pow(double($RL)*$RL*$Za*$Za, 0.25)}]
    set wn [expr {2*$pi*$fnorm}]
    dict create f1 [expr {double($f1)}] f2 [expr {double($f2)}] \
        Za [expr {double($Za)}] RL [expr {double($RL)}] \
        fnorm $fnorm Rnorm $Rnorm Rn $Rnorm Ln [expr {$Rnorm/$wn}] Cn [expr {1.0/($wn*$Rnorm)}] \
        kB [expr {double($kB)}] rB [expr {double($rB)}] kM [expr {double($kM)}] rM [expr {double($rM)}]
}

# Newton from every start of the grid; returns the distinct converged roots
# (log-scaled, {xLB xCT xCM xLM}) whose values all lie within 1/span..span of
# their norms.
proc lcl::search {p} {
    variable starts; variable span; variable same
    set xs {}
    set lspan [expr {log($span)}]
    foreach sb $starts { foreach st $starts { foreach sc $starts { foreach sm $starts {
        set x [newton $p [lmap s [list $sb $st $sc $sm] {expr {log($s)}}]]
        if {$x eq {}} continue
        set inside 1
        foreach xi $x { if {abs($xi) > $lspan} { set inside 0 } }
        if {!$inside} continue
        set new 1
        foreach y $xs {
            set d 0.0
            foreach a $x b $y { set d [expr {max($d, abs($a - $b))}] }
            if {$d < $same} { set new 0; break }
        }
        if {$new} { lappend xs $x }
    }}}}
    return $xs
}

# The rule between several roots: the largest C_T first (most room for the
# stage's drain capacitance), ties (within 1e-9) to the smallest L_B.
proc lcl::order {roots} {
    lsort -command [list apply {{a b} {
        set ca [dict get $a CT]; set cb [dict get $b CT]
        if {abs($ca - $cb) > 1e-9*max($ca, $cb)} { return [expr {$ca > $cb ? -1 : 1}] }
        set la [dict get $a LB]; set lb [dict get $b LB]
        expr {$la < $lb ? -1 : $la > $lb ? 1 : 0}
    }}] $roots
}

# Solve the network.
#   lcl::solve f1 f2 Za R_L ?-qb Q_B? ?-qm Q_M? ?-rb R_B? ?-rm R_M?
# A coil takes either a Q (at the higher frequency) or a fixed series
# resistance; with neither it is lossless. Returns a dict:
#   LB CT CM LM RB RM   the chosen network (H, F, ohm)
#   roots               every distinct root found, each a dict LB CT CM LM RB RM
#   residual            max |Zi - R_L| / R_L of the chosen network at f1, f2
#   f1 f2 Za RL fnorm Rnorm starts
proc lcl::solve {f1 f2 Za RL args} {
    variable pi; variable starts; variable span; variable same; variable checktol
    set opt [dict create -qb {} -qm {} -rb {} -rm {}]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { refuse USAGE "lcl::solve: unknown option $k (use -qb -qm -rb -rm)" }
        dict set opt $k $v
    }
    foreach {name v} [list f1 $f1 f2 $f2 Za $Za R_L $RL] {
        if {![isnumber $v]} { refuse GARBLED "$name = '$v' is not a number" }
        if {$v <= 0} { refuse NONPOSITIVE "$name = $v must be positive" }
    }
    foreach {k name} {-qb Q_B -qm Q_M -rb R_B -rm R_M} {
        set v [dict get $opt $k]
        if {$v eq {}} continue
        if {![isnumber $v]} { refuse GARBLED "$name = '$v' is not a number" }
        if {[string match -q* $k] && $v <= 0} { refuse NONPOSITIVE "$name = $v must be positive" }
        if {[string match -r* $k] && $v < 0} { refuse NONPOSITIVE "$name = $v must not be negative" }
    }
    foreach {q r coil} {-qb -rb L_B -qm -rm L_M} {
        if {[dict get $opt $q] ne {} && [dict get $opt $r] ne {}} {
            refuse USAGE "coil $coil: give its Q or its series resistance, not both"
        }
    }
    if {abs($f1 - $f2) <= 1e-9*max($f1, $f2)} {
        refuse SAMEFREQ "f1 = $f1 and f2 = $f2 are the same frequency: a dual-band network needs two"
    }
    if {$RL >= $Za} {
        refuse RLGEZA "R_L = $RL ohm is not below Za = $Za ohm: the LCL network transforms\
            down only (C_T goes to 0 as R_L approaches Za); choose R_L < Za"
    }
    set fhi [expr {max($f1, $f2)}]
    set kB 0.0; set rB 0.0; set kM 0.0; set rM 0.0
    if {[dict get $opt -qb] ne {}} { set kB [expr {2*$pi*$fhi/[dict get $opt -qb]}] }
    if {[dict get $opt -rb] ne {}} { set rB [expr {double([dict get $opt -rb])}] }
    if {[dict get $opt -qm] ne {}} { set kM [expr {2*$pi*$fhi/[dict get $opt -qm]}] }
    if {[dict get $opt -rm] ne {}} { set rM [expr {double([dict get $opt -rm])}] }
    set p [problem $f1 $f2 $Za $RL $kB $rB $kM $rM]
    dict with p {}
    set xs [search $p]
    set nstart [expr {[llength $starts]**4}]
    if {[llength $xs] == 0} {
        refuse NOROOT "no network: Newton found no root with all four values positive and\
            non-degenerate from $nstart starts (f1 = $f1, f2 = $f2, Za = $Za, R_L = $RL)"
    }
    set roots {}
    foreach x $xs {
        lassign $x xb xt xc xm
        set LB [expr {$Ln*exp($xb)}]; set LM [expr {$Ln*exp($xm)}]
        lappend roots [dict create LB $LB CT [expr {$Cn*exp($xt)}] \
            CM [expr {$Cn*exp($xc)}] LM $LM \
            RB [expr {$kB*$LB + $rB}] RM [expr {$kM*$LM + $rM}]]
    }
    set roots [order $roots]
    set net [lindex $roots 0]
    set res [residual $net $f1 $f2 $Za $RL]
    if {!($res < $checktol)} {
        refuse CHECK "the chosen root misses R_L: |Zi - R_L| / R_L = $res at f1 or f2"
    }
    dict merge $net [dict create roots $roots residual $res f1 $f1 f2 $f2 Za $Za RL $RL \
        fnorm $fnorm Rnorm $Rnorm starts $nstart]
}

# ---------------------------------------------------------------------------
# Configuration: 'key = value' lines, '#' starts a comment.
# Keys (all required except where noted):
#   f1 f2          the two frequencies, Hz (either order)
#   Za             the load, ohm
#   R_L            the drain's load-line resistance, ohm (below Za)
#   Q_B or R_B     L_B's Q at the higher frequency, or its series resistance
#   Q_M or R_M     the same for L_M
#   C_d            the drain capacitance of pa_core, F (part of C_T)
#   R_T            optional: a damping resistor in series with the C_T pad, ohm,
#                  drawn in res_generic_po of width rt_w um at rt_sheet ohm/sq
#                  (both then required); the solve takes C_T lossless, the check
#                  as built includes it
#   mim_ca         cap_mim_m3_1 area capacitance, F/um^2
#   mim_dw         cap_mim_m3_1 width and length bias, um
#   mim_min mim_max  the kit's smallest and largest side of one unit, um
#   mim_grid       the grid the sides are rounded to, um
proc lcl::read_cfg {file} {
    if {[catch {open $file r} fh]} { refuse NOFILE "cannot read the configuration $file" }
    set text [read $fh]; close $fh
    set cfg [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value]} {
            refuse SYNTAX "$file:$n: expected 'key = value', got '$line'"
        }
        if {[dict exists $cfg $key]} { refuse DUPLICATE "$file:$n: key $key given twice" }
        dict set cfg $key $value
    }
    check_cfg $cfg $file
    return $cfg
}

proc lcl::check_cfg {cfg {where configuration}} {
    set known {f1 f2 Za R_L Q_B R_B Q_M R_M C_d R_T rt_w rt_sheet mim_ca mim_dw mim_min mim_max mim_grid}
    dict for {k v} $cfg {
        if {$k ni $known} { refuse UNKNOWN "$where: unknown key $k (known: $known)" }
    }
    foreach k {f1 f2 Za R_L C_d mim_ca mim_dw mim_min mim_max mim_grid} {
        if {![dict exists $cfg $k]} { refuse MISSING "$where: missing key $k" }
    }
    foreach {q r} {Q_B R_B Q_M R_M} {
        set hq [dict exists $cfg $q]; set hr [dict exists $cfg $r]
        if {!$hq && !$hr} { refuse MISSING "$where: missing key $q (or $r)" }
        if {$hq && $hr} { refuse USAGE "$where: give $q or $r, not both" }
    }
    dict for {k v} $cfg {
        if {![isnumber $v]} { refuse GARBLED "$where: $k = '$v' is not a number" }
    }
    if {[dict exists $cfg R_T]} {
        foreach k {rt_w rt_sheet} {
            if {![dict exists $cfg $k]} { refuse MISSING "$where: R_T needs $k" }
            if {[dict get $cfg $k] <= 0} { refuse NONPOSITIVE "$where: $k = [dict get $cfg $k] must be positive" }
        }
    }
    foreach k {f1 f2 Za R_L Q_B Q_M mim_ca mim_min mim_max mim_grid} {
        if {[dict exists $cfg $k] && [dict get $cfg $k] <= 0} {
            refuse NONPOSITIVE "$where: $k = [dict get $cfg $k] must be positive"
        }
    }
    foreach k {R_B R_M C_d R_T mim_dw} {
        if {[dict exists $cfg $k] && [dict get $cfg $k] < 0} {
            refuse NONPOSITIVE "$where: $k = [dict get $cfg $k] must not be negative"
        }
    }
    if {[dict get $cfg mim_min] > [dict get $cfg mim_max]} {
        refuse USAGE "$where: mim_min is above mim_max"
    }
}

# ---------------------------------------------------------------------------
# cap_mim_m3_1 as the kit models it: C = mim_ca (w + mim_dw)(l + mim_dw).
proc lcl::mim_c {cfg w l} {
    expr {[dict get $cfg mim_ca] * ($w + [dict get $cfg mim_dw]) * ($l + [dict get $cfg mim_dw])}
}

# Split C into n equal square units of side <= mim_max, n as small as it can
# be; the side is rounded to mim_grid. Should the rounding leave the total
# more than 0.5% off (only for very small capacitors), the last unit is
# trimmed. Returns a list of {w l} (um), one per unit.
proc lcl::mim_split {cfg C} {
    dict with cfg {}
    set cmax [mim_c $cfg $mim_max $mim_max]
    set cmin [mim_c $cfg $mim_min $mim_min]
    if {$C < $cmin} {
        refuse MIMSMALL [format "%.4g fF is below the smallest cap_mim_m3_1 unit (%g x %g um, %.4g fF)" \
            [expr {$C*1e15}] $mim_min $mim_min [expr {$cmin*1e15}]]
    }
    set n [expr {int(ceil($C/$cmax - 1e-9))}]
    set snap {{s g} { expr {round($s/$g)*$g} }}
    set s [apply $snap [expr {sqrt($C/$n/$mim_ca) - $mim_dw}] $mim_grid]
    set s [expr {min(max($s, $mim_min), $mim_max)}]
    set units [lrepeat $n [list $s $s]]
    set total [expr {$n*[mim_c $cfg $s $s]}]
    if {abs($total/$C - 1.0) > 0.005 && $n > 1} {
        set rest [expr {$C - ($n-1)*[mim_c $cfg $s $s]}]
        if {$rest >= $cmin} {
            set t [apply $snap [expr {sqrt($rest/$mim_ca) - $mim_dw}] $mim_grid]
            lset units end [list $t $t]
        }
    }
    set total 0.0
    foreach u $units { set total [expr {$total + [mim_c $cfg {*}$u]}] }
    if {abs($total/$C - 1.0) > 0.005} {
        refuse MIMSPLIT [format "cap_mim_m3_1 units give %.5g pF against %.5g pF (more than 0.5%% off)" \
            [expr {$total*1e12}] [expr {$C*1e12}]]
    }
    return $units
}

# ---------------------------------------------------------------------------
# The whole design from a checked configuration: the solve, the pad
# C_T - C_d, the MIM units, and the check of the network as built (with the
# MIM units' own capacitances). Returns the solve's dict plus:
#   pad        C_T - C_d (F)
#   ct_units cm_units   lists of {w l}
#   built      the network as built (dict LB CT CM LM RB RM)
#   built_residual      its max |Zi - R_L| / R_L
#   warnings   list of strings
proc lcl::design {cfg} {
    check_cfg $cfg
    set args {}
    foreach {k o} {Q_B -qb R_B -rb Q_M -qm R_M -rm} {
        if {[dict exists $cfg $k]} { lappend args $o [dict get $cfg $k] }
    }
    dict with cfg {}
    set d [solve $f1 $f2 $Za $R_L {*}$args]
    set CT [dict get $d CT]
    set warnings {}
    if {$C_d > $CT} {
        refuse CDGTCT [format "C_d = %.4g pF exceeds the C_T = %.4g pF the network needs:\
            the drain capacitance alone detunes it; lower R_L (C_T grows as R_L falls)\
            or make the stage's drain smaller" \
            [expr {$C_d*1e12}] [expr {$CT*1e12}]]
    }
    if {$C_d > 0.8*$CT} {
        lappend warnings [format "C_d = %.4g pF is more than 0.8 of C_T = %.4g pF: the pad has\
            little room to absorb the drain capacitance's spread" \
            [expr {$C_d*1e12}] [expr {$CT*1e12}]]
    }
    set pad [expr {$CT - $C_d}]
    set ct_units {}
    if {$pad < [mim_c $cfg $mim_min $mim_min]} {
        if {$pad > 0.005*$CT} {
            refuse MIMSMALL [format "the pad C_T - C_d = %.4g fF is below the smallest\
                cap_mim_m3_1 unit but more than 0.5%% of C_T" [expr {$pad*1e15}]]
        }
        lappend warnings [format "the pad C_T - C_d = %.4g fF is under 0.5%% of C_T: no pad" [expr {$pad*1e15}]]
    } else {
        set ct_units [mim_split $cfg $pad]
    }
    set cm_units [mim_split $cfg [dict get $d CM]]
    set built [dict create LB [dict get $d LB] RB [dict get $d RB] \
        LM [dict get $d LM] RM [dict get $d RM] \
        CT [expr {$C_d + [mim_total $cfg $ct_units]}] CM [mim_total $cfg $cm_units]]
    if {[dict exists $cfg R_T] && $R_T > 0} {
        # the resistor as drawn: its length on the grid, its value from it
        set rt_l [expr {round($R_T*$rt_w/$rt_sheet/$mim_grid)*$mim_grid}]
        dict set d rt_l $rt_l
        dict set built CD $C_d
        dict set built PAD [mim_total $cfg $ct_units]
        dict set built RT [expr {$rt_sheet*$rt_l/$rt_w}]
    }
    dict set d pad $pad
    dict set d ct_units $ct_units
    dict set d cm_units $cm_units
    dict set d built $built
    dict set d built_residual [residual $built $f1 $f2 $Za $R_L]
    dict set d warnings $warnings
    return $d
}

proc lcl::mim_total {cfg units} {
    set t 0.0
    foreach u $units { set t [expr {$t + [mim_c $cfg {*}$u]}] }
    return $t
}

# ---------------------------------------------------------------------------
# Text report of a design.
proc lcl::report {cfg d} {
    variable pi
    dict with cfg {}
    set fhi [expr {max($f1, $f2)}]
    set out {}
    lappend out "pa_lcl: dual-band LCL at f1 = [fmt_hz $f1], f2 = [fmt_hz $f2], Za = $Za ohm, R_L = $R_L ohm"
    lappend out [format "  roots found: %d from %d starts (chosen: the largest C_T)" \
        [llength [dict get $d roots]] [dict get $d starts]]
    foreach r [dict get $d roots] {
        lappend out [format "    L_B %.4f nH  C_T %.4f pF  C_M %.4f pF  L_M %.4f nH" \
            [expr {[dict get $r LB]*1e9}] [expr {[dict get $r CT]*1e12}] \
            [expr {[dict get $r CM]*1e12}] [expr {[dict get $r LM]*1e9}]]
    }
    foreach {L R name} {LB RB L_B LM RM L_M} {
        set Lv [dict get $d $L]; set Rv [dict get $d $R]
        set q [expr {$Rv > 0 ? [format "Q %.2f at %s" [expr {2*$pi*$fhi*$Lv/$Rv}] [fmt_hz $fhi]] : "lossless"}]
        lappend out [format "  %-4s = %8.4f nH   R = %7.3f ohm (%s)" $name [expr {$Lv*1e9}] $Rv $q]
    }
    lappend out [format "  C_T  = %8.4f pF   = C_d %.4f pF + pad %.4f pF" \
        [expr {[dict get $d CT]*1e12}] [expr {$C_d*1e12}] [expr {[dict get $d pad]*1e12}]]
    lappend out [format "  C_M  = %8.4f pF" [expr {[dict get $d CM]*1e12}]]
    foreach {key name target} [list ct_units "C_T pad" [dict get $d pad] cm_units "C_M" [dict get $d CM]] {
        set units [dict get $d $key]
        if {[llength $units] == 0} { lappend out "  $name: none"; continue }
        set tot [mim_total $cfg $units]
        set sizes [lmap u $units {format "%gx%g" {*}$u}]
        lappend out [format "  %s: %d x cap_mim_m3_1 (%s um; units %g..%g um), %.4f pF, %+.3f%% of target" \
            $name [llength $units] [join [lsort -unique $sizes] ", "] $mim_min $mim_max [expr {$tot*1e12}] \
            [expr {100*($tot/$target - 1)}]]
    }
    set solved [dict filter $d key LB CT CM LM RB RM]
    foreach {tag net} [list "as solved" $solved "as built" [dict get $d built]] {
        set parts {}
        foreach f [list $f1 $f2] {
            set w [expr {2*$pi*$f}]
            lassign [zi $w $net $Za] zr zim
            lappend parts [format "Zi(%s) = %.4f %s j%.4f ohm, %.1f%% to Za" [fmt_hz $f] $zr \
                [expr {$zim < 0 ? "-" : "+"}] [expr {abs($zim)}] [expr {100*[efficiency $w $net $Za]}]]
        }
        lappend out "  check $tag: [join $parts {; }]"
    }
    lappend out [format "  max |Zi - R_L| / R_L: %.2e as solved, %.2e as built" \
        [dict get $d residual] [dict get $d built_residual]]
    foreach w [dict get $d warnings] { lappend out "  warning: $w" }
    join $out \n
}

proc lcl::fmt_hz {f} { format "%g MHz" [expr {$f/1e6}] }

# SPICE value with an engineering suffix, 6 significant digits.
proc lcl::eng {v} {
    foreach {s m} {G 1e9 meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($v) >= $m*0.999999} { return "[format %.6g [expr {$v/$m}]]$s" }
    }
    format %.6g $v
}

# ---------------------------------------------------------------------------
# The subcircuit pa_lcl. cfgname is the configuration's path as written on
# the command line; the header names the subcircuit's home in the project,
# spice/pa_lcl.spice, whatever file it is written to (so that a fresh solve
# written elsewhere compares equal to the committed netlist).
proc lcl::netlist {cfg d cfgname} {
    set spicename spice/pa_lcl.spice
    variable pi
    dict with cfg {}
    set fhi [expr {max($f1, $f2)}]
    set o {}
    lappend o "* Generated by solver/lcl.tcl from $cfgname (make $spicename); do not edit."
    lappend o "* Command: tclsh solver/lcl.tcl $cfgname -spice $spicename"
    set loss {}
    foreach {q r coil} {Q_B R_B L_B Q_M R_M L_M} {
        if {[dict exists $cfg $q]} { lappend loss "$q = [dict get $cfg $q] (at the higher frequency)" } \
        else { lappend loss "$r = [dict get $cfg $r] ohm" }
    }
    lappend o "* Inputs: f1 = $f1 Hz, f2 = $f2 Hz, Za = $Za ohm, R_L = $R_L ohm,"
    lappend o "*   [join $loss {, }],"
    lappend o "*   C_d = $C_d F (drain capacitance of pa_core, part of C_T),"
    if {[dict exists $d rt_l]} {
        lappend o "*   R_T = $R_T ohm in series with the C_T pad (res_generic_po, w $rt_w um, $rt_sheet ohm/sq),"
    }
    lappend o "*   cap_mim_m3_1: C = $mim_ca F/um^2 x (w + $mim_dw)(l + $mim_dw), units $mim_min..$mim_max um square."
    lappend o "*"
    lappend o "* pa_lcl: the dual-band LCL output network. The drain sees R_L at f1 and f2"
    lappend o "* (equation (1) of Wolf et al., \"Dual-band impedance transformation networks"
    lappend o "* for integrated power amplifiers\", 2016, section II.B, with coil losses):"
    lappend o "* L_B || C_T at the drain, C_M in series, L_M shunt at the load (Za) side. The"
    lappend o "* coils are lumped models of coils outside the drawn core; their series"
    lappend o "* resistance is fixed at its value for Q at [fmt_hz $fhi], so their Q at"
    lappend o "* [fmt_hz [expr {min($f1, $f2)}]] is lower in proportion."
    foreach f [list $f1 $f2] {
        set w [expr {2*$pi*$f}]
        lassign [zi $w [dict get $d built] $Za] zr zim
        lappend o [format "* Zi as built at %s: %.3f %s j%.3f ohm; power reaching Za: %.1f%%." \
            [fmt_hz $f] $zr [expr {$zim < 0 ? "-" : "+"}] [expr {abs($zim)}] \
            [expr {100*[efficiency $w [dict get $d built] $Za]}]]
    }
    lappend o "* MIM units are separate instances: each draws its own mismatch, and the"
    lappend o "* kit's mult= does not scale the value in ngspice."
    lappend o "*"
    lappend o "* Ports: vddpa the stage's supply; drain the stage's drain; rfout the 50 ohm"
    lappend o "*        output; gnd."
    lappend o ".subckt pa_lcl vddpa drain rfout gnd"
    set LB [dict get $d LB]; set RB [dict get $d RB]
    set LM [dict get $d LM]; set RM [dict get $d RM]
    set qb [expr {$RB > 0 ? [format "Q %.3g" [expr {2*$pi*$fhi*$LB/$RB}]] : "lossless"}]
    set qm [expr {$RM > 0 ? [format "Q %.3g" [expr {2*$pi*$fhi*$LM/$RM}]] : "lossless"}]
    lappend o "* L_B: bias coil; with C_T it sets the drain's load at both frequencies (solved)"
    lappend o "lb vddpa nb [eng $LB]"
    lappend o "* R_B: L_B's loss, $qb at [fmt_hz $fhi]; also the DC drop to the drain"
    lappend o "rb nb drain [eng $RB]"
    set ct [dict get $d CT]
    set units [dict get $d ct_units]
    lappend o [format "* C_T pad: C_T %.4f pF less C_d %.4f pF = %.4f pF, %d unit(s) (top plate c0 on drain)" \
        [expr {$ct*1e12}] [expr {$C_d*1e12}] [expr {[dict get $d pad]*1e12}] [llength $units]]
    set i 0
    set top drain
    if {[dict exists $d rt_l]} {
        set top nt
        lappend o [format "* R_T: the pad's damping resistor, %.4g ohm (res_generic_po, %g ohm/sq):" \
            [dict get $d built RT] $rt_sheet]
        lappend o "* at several GHz it is the drain's only loss, against the negative output"
        lappend o "* conductance that the drawn core's drain-to-source coupling gives the cascode"
        lappend o [format "xrt drain nt sky130_fd_pr__res_generic_po w=%g l=%g" $rt_w [dict get $d rt_l]]
    }
    foreach u $units {
        incr i
        lassign $u w l
        lappend o [format "xct%d %s gnd sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" $i $top $w $l]
    }
    set cm [dict get $d CM]
    set units [dict get $d cm_units]
    lappend o [format "* C_M: series capacitor, %.4f pF (solved) in %d equal unit(s) of at most %g x %g um;" \
        [expr {$cm*1e12}] [llength $units] $mim_max $mim_max]
    lappend o "* bottom plate c1 on drain, where its parasitic joins C_T"
    set i 0
    foreach u $units {
        incr i
        lassign $u w l
        lappend o [format "xcm%d rfout drain sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" $i $w $l]
    }
    lappend o "* L_M: shunt coil at the load (Za) side (solved)"
    lappend o "lm rfout nm [eng $LM]"
    lappend o "* R_M: L_M's loss, $qm at [fmt_hz $fhi]"
    lappend o "rm nm gnd [eng $RM]"
    lappend o ".ends pa_lcl"
    return "[join $o \n]\n"
}

# ---------------------------------------------------------------------------
proc lcl::main {argv} {
    set usage "usage: tclsh solver/lcl.tcl CONFIG ?-spice NETLIST?"
    set cfgname {}; set spicename {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -spice {
                incr i
                if {$i >= [llength $argv]} { puts stderr $usage; return 2 }
                set spicename [lindex $argv $i]
            }
            default {
                if {[string match -* $a] || $cfgname ne {}} { puts stderr $usage; return 2 }
                set cfgname $a
            }
        }
    }
    if {$cfgname eq {}} { puts stderr $usage; return 2 }
    if {[catch {
        set cfg [read_cfg $cfgname]
        set d [design $cfg]
        puts [report $cfg $d]
        if {$spicename ne {}} {
            set text [netlist $cfg $d $cfgname]
            set tmp "$spicename.tmp"
            set fh [open $tmp w]
            puts -nonewline $fh $text
            close $fh
            file rename -force $tmp $spicename
            puts "  wrote $spicename"
        }
    } msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "LCL"} {
            puts stderr "lcl: refused: $msg"
        } else {
            puts stderr "lcl: error: $msg"
        }
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lcl::main $::argv]
}

# pa_core_checks.tcl: the drawn core's source paths to the ground point, the
# ratio error they give, its current densities, and the resistance of its
# vcas and gate wiring, from the drawing's own widths and lengths. Sourced by
# layout/pa_core.tcl after the drawing, in its variables (REPC, CHM, WG4, xa,
# xb, xg, YM0, YM1, M5Y0, M5Y1, CL, CR, NCOL, WDR, WRD, xc, uy, X0, YL, YH,
# HU, gy0, gy1, XV, WVB, WVS, WGB, WGV, WCD, LCD, LAYOUT_SRC); sets err (the
# ratio error, %) for the drawing's last check, and exits 1 where
# spice/pa_top.spice's wiring estimates are not the drawing's.
source [file join [file dirname [info script]] sheet_drop.tcl]
source [file join [file dirname [info script]] wire_tree.tcl]
set problem [sheet_drop_check]
if {$problem eq ""} { set problem [wire_tree_check] }
if {$problem ne ""} {
    puts stderr "pa_core: $problem"
    exit 1
}
# the kit's nominal sheet and cut resistances (its technology LEF for
# sky130_fd_sc_hd, nominal corner; the same values as Magic's extraction
# rules for the kit)
if {[catch {kit_resistances [kit_lef]} KR]} {
    puts stderr "pa_core: $KR"
    exit 1
}

# ======================================================================
# Source paths to the ground point, from the drawn widths and lengths.
# Sheet and via resistances: the kit's technology LEF (KR above; nominal
# met3 0.047, met4 0.047, met5 0.0285 ohm/sq; via2 3.41, via3 3.41, via4
# 0.38 ohm a cut). Cuts a via area holds: Magic's GDS rules for
# the kit (border, size, spacing in um): via2 0.04 0.2 0.2, via3 0.06 0.2
# 0.2, via4 0.19 0.8 0.8. Each unit (main or replica) carries Iq/24 =
# 0.5 mA: the main 12 mA, the replica 3 mA. Everything up to a column's
# via3 is the same drawing in every column (1-D paths along stripes and
# bars). Beyond it, a main column goes through its own via4 (3 cuts, 1 mA)
# and the met5 sheet to the ground point; a replica column through the
# replica's met4 strap and the strap's via4 (9 cuts, 3 mA), which lands at
# the ground point. Sheet and strap are solved in two dimensions below.
# ======================================================================
set RM3 [dict get $KR met3]; set RM4 [dict get $KR met4]; set RM5 [dict get $KR met5]
set RV2 [dict get $KR via2]; set RV3 [dict get $KR via3]; set RV4 [dict get $KR via4]
proc cuts {len border size sep} {
    return [expr {int(floor(($len - 2.0 * $border + $sep) / ($size + $sep) + 1e-9))}]
}
set IU [expr {12e-3 / 24.0}]
set NREP [expr {2 * [llength $REPC]}]          ;# replica units
set IREP [expr {$NREP * $IU}]
# unit: two met2 source bars, each through its via2 area (1.5 x 1.4 um)
# into the 1.7 um met3 stripe, 2.1 and 8.3 um from the channel edge
set n2 [expr {[cuts 1.5 0.04 0.2 0.2] * [cuts 1.4 0.04 0.2 0.2]}]
set rs_a [expr {$RM3 * 2.1 / 1.7}]
set rs_b [expr {$RM3 * (8.3 - 2.1) / 1.7}]
set vunit [expr {($IU * $rs_a + 0.5 * $IU * $RV2 / $n2) * 0.5 \
               + ($IU * $rs_a + 0.5 * $IU * $rs_b + 0.5 * $IU * $RV2 / $n2) * 0.5}]
# column: met3 bar across the channel (each row's unit current over a
# quarter of its length), its via3 area; a main column's via4 area
set n3 [expr {[cuts 1.5 0.06 0.2 0.2] * [cuts [expr {$CHM - 0.6}] 0.06 0.2 0.2]}]
set n4 [expr {[cuts 1.4 0.19 0.8 0.8] * [cuts [expr {$CHM - 0.8}] 0.19 0.8 0.8]}]
set rbar [expr {$RM3 * ($CHM / 4.0) / 1.7}]
set v3 [expr {$IU * $rbar + 2 * $IU * $RV3 / $n3}]
set vcol [expr {$v3 + 2 * $IU * $RV4 / $n4}]
# replica strap (met4 plate): each column's via3 area takes in 1 mA, the
# via4 area gives out the replica's 3 mA
set n4r [expr {[cuts $WG4 0.19 0.8 0.8] * [cuts [expr {$CHM - 0.8}] 0.19 0.8 0.8]}]
set px0 [expr {$xa - 1.95}]; set px1 [expr {$xb - 0.35}]
set py0 [expr {$YM0 + 0.25}]; set py1 [expr {$YM1 - 0.25}]
set boxes {}
foreach c $REPC {
    set x [xc $c]
    lappend boxes [list [expr {$x - 1.9 - $px0}] [expr {$YM0 + 0.3 - $py0}] \
                        [expr {$x - 0.4 - $px0}] [expr {$YM1 - 0.3 - $py0}] [expr {2 * $IU}]]
}
lappend boxes [list [expr {$xg - $WG4 / 2.0 - $px0}] [expr {$YM0 + 0.4 - $py0}] \
                    [expr {$xg + $WG4 / 2.0 - $px0}] [expr {$YM1 - 0.4 - $py0}] [expr {-$IREP}]]
set Vs [sheet_means [expr {$px1 - $px0}] [expr {$py1 - $py0}] $RM4 $boxes 100 100]
# the mean over the replica's columns (each carries the same current),
# against the via4 area (the last box)
set vsum 0.0
foreach v [lrange $Vs 0 end-1] { set vsum [expr {$vsum + $v}] }
set vstrap [expr {$vsum / [llength $REPC] - [lindex $Vs end]}]
set vrcol [expr {$v3 + $vstrap + $IREP * $RV4 / $n4r}]
# met5 sheet: each main column's via4 area takes in its 1 mA, the ground
# point (the replica strap's via4 area) gives out the main's 12 mA; the
# main's drop is the mean over its columns (each carries the same current)
set wm5 [expr {$M5Y1 - $M5Y0}]
set boxes {}
set nmain 0
for {set c 1} {$c < $NCOL - 1} {incr c} {
    if {$c in $REPC} continue
    set x [xc $c]
    lappend boxes [list [expr {$x - 1.85 - $CL}] [expr {$YM0 + 0.4 - $M5Y0}] \
                        [expr {$x - 0.45 - $CL}] [expr {$YM1 - 0.4 - $M5Y0}] [expr {2 * $IU}]]
    incr nmain
}
lappend boxes [list [expr {$xg - $WG4 / 2.0 - $CL}] [expr {$YM0 + 0.4 - $M5Y0}] \
                    [expr {$xg + $WG4 / 2.0 - $CL}] [expr {$YM1 - 0.4 - $M5Y0}] [expr {-$nmain * 2 * $IU}]]
set Vm [sheet_means [expr {$CR - $CL}] $wm5 $RM5 $boxes 400 100]
set vgp [lindex $Vm end]
set vsum 0.0
foreach v [lrange $Vm 0 end-1] { set vsum [expr {$vsum + $v - $vgp}] }
set vlat [expr {$vsum / $nmain}]
set vmain [expr {$vunit + $vcol + $vlat}]
set vrep  [expr {$vunit + $vrcol}]
set rmain [expr {$vmain / 12e-3}]
set rrep  [expr {$vrep / $IREP}]
set err [expr {14.0 * abs($vmain - $vrep) * 100.0}]
puts [format "source path, main:    %.2f mohm to the ground point at 12 mA (%.1f uV; met5 sheet %.1f uV of it)" \
    [expr {$rmain * 1e3}] [expr {$vmain * 1e6}] [expr {$vlat * 1e6}]]
puts [format "source path, replica: %.2f mohm to the ground point at %.0f mA (%.1f uV; met4 strap %.1f uV of it), own strap" \
    [expr {$rrep * 1e3}] [expr {$IREP * 1e3}] [expr {$vrep * 1e6}] [expr {$vstrap * 1e6}]]
puts [format "  a unit %.1f uV; a main column %.1f uV (via2 %d, via3 %d, via4 %d cuts), a replica column %.1f uV (strap via4 %d cuts); met5 sheet %.1f um wide, main columns %.1f-%.1f uV" \
    [expr {$vunit * 1e6}] [expr {$vcol * 1e6}] $n2 $n3 $n4 [expr {$vrcol * 1e6}] $n4r $wm5 \
    [expr {([tcl::mathfunc::min {*}[lrange $Vm 0 end-1]] - $vgp) * 1e6}] [expr {([tcl::mathfunc::max {*}[lrange $Vm 0 end-1]] - $vgp) * 1e6}]]
puts [format "ratio error from the source drop: %.3f %% of Iq (gm/Id 14, %.1f uV between the sources; limit 0.5 %%)" \
    $err [expr {($vmain - $vrep) * 1e6}]]

# Current density: 25 mA DC and 60 mA peak on drain and source. Rule: the
# kit's technology LEF, Tj 90 C: DCCURRENTDENSITY AVERAGE against the DC
# current (met3 and met4 6.8 mA/um; per cut via1 0.29, via2 0.48, via3
# 0.48, via4 2.49 mA), ACCURRENTDENSITY RMS against the peak (met3
# 14.9 mA/um; a peak is never below the RMS); vias hold the peak at their
# DC figure as well.
set idc 25e-3; set ipk 60e-3
set n1d [expr {2 * 2 * [cuts 1.4 0.055 0.15 0.17]}]
puts [format "drain met3 bus and strap %.1f um: %.1f mA DC (needs 25), %.1f mA RMS (needs 60)" \
    $WDR [expr {6.8 * $WDR}] [expr {14.9 * $WDR}]]
puts [format "a unit (1/24): met3 1.7 um %.1f/%.1f mA; drain via1 %d cuts %.2f mA, via2 %d cuts %.2f mA (needs %.2f DC, %.2f peak)" \
    [expr {6.8 * 1.7}] [expr {14.9 * 1.7}] $n1d [expr {0.29 * $n1d}] [expr {2 * $n2}] [expr {0.48 * 2 * $n2}] \
    [expr {$idc / 24 * 1e3}] [expr {$ipk / 24 * 1e3}]]
puts [format "a column's source (1/12): via3 %d cuts %.1f mA, via4 %d cuts %.2f mA (needs %.2f DC, %.2f peak); met5 sheet %.0f um" \
    $n3 [expr {0.48 * $n3}] $n4 [expr {2.49 * $n4}] [expr {$idc / 12 * 1e3}] [expr {$ipk / 12 * 1e3}] $wm5]
# the replica carries its bias current: its gate is the loop's, behind Rb
# and the gate feed's RC, not the drive
set n3d [expr {[cuts 1.5 0.06 0.2 0.2] * [cuts 0.6 0.06 0.2 0.2]}]
puts [format "the replica (%.0f mA DC): strap via4 %d cuts %.1f mA, met4 strap %.1f um %.1f mA; drain via3 %d cuts a unit %.2f mA (needs %.2f), met4 line %.1f um %.1f mA" \
    [expr {$IREP * 1e3}] $n4r [expr {2.49 * $n4r}] [expr {$CHM - 0.5}] [expr {6.8 * ($CHM - 0.5)}] \
    $n3d [expr {0.48 * $n3d}] [expr {$IU * 1e3}] $WRD [expr {6.8 * $WRD}]]


# ======================================================================
# vcas and gate wiring (design review X5): the drawing's extraction keeps
# capacitance only, so the metal between each core pin and its units is
# written here as a tree of segments (wire_tree.tcl) from the drawn widths
# and lengths, with the kit's sheet and cut resistances (KR). Each unit's
# own branch runs from the bus's centre line down its 0.4 um met2 stub and
# the unit's stub to the via1 (one cut of Magic's rule: border 0.055, size
# 0.15, spacing 0.17) onto the device's metal1 gate bar; the bar, contacts
# and poly are the device's and are not counted. Printed: R_far, the pin to
# the farthest unit, and R_eff, the tree's equivalent series resistance
# with every unit drawing the same current (R/3 for an even bus fed at one
# end), which spice/pa_top.spice carries.
# ======================================================================
set RM1 [dict get $KR met1]; set RM2 [dict get $KR met2]; set RV1 [dict get $KR via]
set n1g [expr {[cuts 0.26 0.055 0.15 0.17] * [cuts 0.26 0.055 0.15 0.17]}]
set n1b [expr {[cuts $WGV 0.055 0.15 0.17] * [cuts [expr {$WGB - 0.54}] 0.055 0.15 0.17]}]
proc m2r {len w} { global RM2; return [expr {$RM2 * abs($len) / $w}] }

# gate (g): pin at the left end of the met2 bus (its label's centre), the
# bus (WGB) along the middle channel; the replica's columns are crossed by a
# metal1 bridge (WGB - 0.4 wide) between two via1 areas (WGV wide); from
# each main column's node a stub to each row's unit (nfet_01v8 gate stub
# 0.4 um, YL - 6.345 long)
set gmid [expr {($gy0 + $gy1) / 2.0}]
set rstub_g [expr {[m2r [expr {$gmid - $YM0 + $YL - 6.345}] 0.4] + $RV1 / $n1g}]
set segs {}
set prev pin; set xprev [expr {$X0 - 2.6}]
for {set c 1} {$c < $NCOL - 1} {incr c} {
    if {$c == [lindex $REPC 0]} {
        # across the replica: m2 to the left via1 area, the metal1 bridge, the right via1 area
        set xl [expr {$xa - 1.1 - $WGV / 2.0}]; set xr [expr {$xb + 1.1 + $WGV / 2.0}]
        lappend segs [list gbl $prev [expr {[m2r [expr {$xl - $xprev}] $WGB] + $RV1 / $n1b}] 0]
        lappend segs [list gbr gbl [expr {$RM1 * ($xr - $xl) / ($WGB - 0.4) + $RV1 / $n1b}] 0]
        set prev gbr; set xprev $xr
    }
    if {$c in $REPC} continue
    set x [xc $c]
    lappend segs [list g$c $prev [m2r [expr {$x - $xprev}] $WGB] 0]
    lappend segs [list g${c}r0 g$c $rstub_g 1] [list g${c}r1 g$c $rstub_g 1]
    set prev g$c; set xprev $x
}
lassign [wire_tree $segs] gfar geff gN
set gbridge [expr {$RM1 * ($xr - $xl) / ($WGB - 0.4) + 2 * $RV1 / $n1b}]

# vcas: pin at the strap's centre (its label), the met2 strap to each row's
# bus, the bus from the strap to column 1; from each active column's node
# (main and replica: every cascode gate is on vcas) a stub to the unit
# (cascode gate stub 0.4 um, HU - YH - 6.345 long)
set ymid [expr {($YM0 + $YM1) / 2.0}]
set xpin [expr {$XV + $WVS / 2.0}]
set rstub_v [expr {[m2r [expr {0.6 + $WVB / 2.0 + $HU - $YH - 6.345}] 0.4] + $RV1 / $n1g}]
set segs {}
foreach r {0 1} {
    set e [uy $r $HU]
    set yb [expr {$e + ($r == 0 ? -1 : 1) * (0.6 + $WVB / 2.0)}]
    lappend segs [list vs$r pin [m2r [expr {$yb - $ymid}] $WVS] 0]
    set prev vs$r; set xprev $xpin
    for {set c [expr {$NCOL - 2}]} {$c >= 1} {incr c -1} {
        set x [xc $c]
        lappend segs [list v$r.$c $prev [m2r [expr {$xprev - $x}] $WVB] 0]
        lappend segs [list v$r.${c}u v$r.$c $rstub_v 1]
        set prev v$r.$c; set xprev $x
    }
}
lassign [wire_tree $segs] vfar veff vN
set vstrap [m2r [expr {[uy 1 $HU] + 0.6 + $WVB / 2.0 - $ymid}] $WVS]
set vbus [m2r [expr {$xpin - [xc 1]}] $WVB]
# the decoupling on the core: two MIM of WCD x LCD um, at the kit
# generator's 2 fF/um2 and 0.19 fF/um of edge
set cdec [expr {2 * (2.0 * $WCD * $LCD + 0.19 * 2 * ($WCD + $LCD)) * 1e-3}]
puts [format "vcas decoupling on the core: 2 MIM %.1f x %.1f um, %.2f pF, at the strap" $WCD $LCD $cdec]
puts [format "vcas wiring (%d cascode gates): pin to the farthest unit %.1f ohm (strap %.2f um %.1f ohm, row bus %.2f um %.1f ohm, unit stub and via1 %.1f ohm); equivalent series R_eff %.2f ohm" \
    $vN $vfar $WVS $vstrap $WVB $vbus $rstub_v $veff]
puts [format "g wiring (%d main gates): pin to the farthest unit %.1f ohm (bus %.2f um, met1 bridge and its via1 %d + %d cuts %.1f ohm, unit stub and via1 %.1f ohm); equivalent series R_eff %.2f ohm" \
    $gN $gfar $WGB $n1b $n1b $gbridge $rstub_g $geff]

# spice/pa_top.spice carries R_eff of each net (rwvc, rwgc): the drawing and
# the netlist must agree within 2% (a redrawn bus with a stale estimate, or
# the other way round, stops the build here)
set TOP [file join $LAYOUT_SRC .. spice pa_top.spice]
foreach {name want what} [list rwvc $veff vcas rwgc $geff g] {
    if {[catch {netlist_value $TOP $name} have]} {
        puts stderr "pa_core: $have"
        exit 1
    }
    if {abs($have / $want - 1.0) > 0.02} {
        puts stderr [format "pa_core: spice/pa_top.spice's %s is %.3g ohm, the drawing's %s R_eff %.3g ohm" $name $have $what $want]
        exit 1
    }
}

# pa_core_checks.tcl: the drawn core's source paths to the ground point, the
# ratio error they give, and its current densities, from the drawing's own
# widths and lengths. Sourced by layout/pa_core.tcl after the drawing, in its
# variables (REPC, CHM, WG4, xa, xb, xg, YM0, YM1, M5Y0, M5Y1, CL, CR, NCOL,
# WDR, WRD, xc); sets err (the ratio error, %) for the drawing's last check.
source [file join [file dirname [info script]] sheet_drop.tcl]
set problem [sheet_drop_check]
if {$problem ne ""} {
    puts stderr "pa_core: $problem"
    exit 1
}

# ======================================================================
# Source paths to the ground point, from the drawn widths and lengths.
# Sheet and via resistances: the kit's technology LEF (sky130_fd_sc_hd,
# nominal): met3 0.047, met4 0.047, met5 0.0285 ohm/sq; via2 3.41, via3
# 3.41, via4 0.38 ohm a cut. Cuts a via area holds: Magic's GDS rules for
# the kit (border, size, spacing in um): via2 0.04 0.2 0.2, via3 0.06 0.2
# 0.2, via4 0.19 0.8 0.8. Each unit (main or replica) carries Iq/24 =
# 0.5 mA: the main 12 mA, the replica 2 mA. Everything up to a column's
# via3 is the same drawing in every column (1-D paths along stripes and
# bars). Beyond it, a main column goes through its own via4 (3 cuts, 1 mA)
# and the met5 sheet to the ground point; a replica column through the
# replica's met4 strap and the strap's via4 (6 cuts, 2 mA), which lands at
# the ground point. Sheet and strap are solved in two dimensions below.
# ======================================================================
set RM3 0.047; set RM4 0.047; set RM5 0.0285; set RV2 3.41; set RV3 3.41; set RV4 0.38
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
# via4 area gives out the replica's 2 mA
set n4r [expr {[cuts $WG4 0.19 0.8 0.8] * [cuts [expr {$CHM - 0.8}] 0.19 0.8 0.8]}]
set px0 [expr {$xa - 1.95}]; set px1 [expr {$xb - 0.35}]
set py0 [expr {$YM0 + 0.25}]; set py1 [expr {$YM1 - 0.25}]
set boxes {}
foreach x [list $xa $xb] {
    lappend boxes [list [expr {$x - 1.9 - $px0}] [expr {$YM0 + 0.3 - $py0}] \
                        [expr {$x - 0.4 - $px0}] [expr {$YM1 - 0.3 - $py0}] [expr {2 * $IU}]]
}
lappend boxes [list [expr {$xg - $WG4 / 2.0 - $px0}] [expr {$YM0 + 0.4 - $py0}] \
                    [expr {$xg + $WG4 / 2.0 - $px0}] [expr {$YM1 - 0.4 - $py0}] [expr {-$IREP}]]
set Vs [sheet_means [expr {$px1 - $px0}] [expr {$py1 - $py0}] $RM4 $boxes 100 100]
set vstrap [expr {([lindex $Vs 0] + [lindex $Vs 1]) / 2.0 - [lindex $Vs 2]}]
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


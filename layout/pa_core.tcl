# pa_core.tcl: the drawn power stage of cielo-span and its common-centroid
# replica, from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl
# Run from the project root. Writes build/layout/pa_core.gds and the cells'
# .mag files under build/layout/ (nothing here is committed).
#
# Floorplan (design review W3, the architecture's Budgets):
#   one unit = a half-slice: nfet_01v8 50/0.15 (4 fingers of 12.5 um) under a
#   nfet_g5v0d10v5 50/0.5 cascode (4 x 12.5 um), each in the generator's guard
#   ring; main = 24 units, replica = 2, dummies at both ends of each row.
#   Two rows of 15 columns (5.1 um pitch): dummy, 6 main, replica, 6 main,
#   dummy. Row 0 is flipped so that the nfet_01v8 halves of both rows face
#   the middle channel;
#   the replica units sit in the centre column of both rows, so the replica's
#   centroid is the array's centre (common-centroid with the main).
#     top channel:    vcas (met2), drain (met3) of row 1
#     row 1:          cascodes above, nfet_01v8 below
#     middle channel: g (met2), one met3 source bar a column, via stack to the
#                     met5 ground sheet (over the channel and both rows'
#                     nfet_01v8 halves); the replica column's stack is the
#                     common ground point (gnd label)
#     row 0:          nfet_01v8 above, cascodes below (flipped)
#     bottom channel: vcas (met2), drain (met3) of row 0
#   Right side: drain strap (met3) and vcas strap (met2) join the two rows.
# Kelvin source: each column's source bar reaches the met5 sheet through its
# own via stack; the replica column's stack lands on the sheet at the ground
# point, so the replica's source shares no metal with the main's return.
# The guard rings reach gnd by metal only through the dummies.

set pdk_units 200            ;# Magic internal units per um in this kit

# ---- sizes (um) ----
set P    5.1                 ;# column pitch: guard-ring taps 0.31 apart, hvntm 1.3 apart
set NCOL 15                  ;# 13 active columns + 2 dummy columns
set CREP 7                   ;# the replica's column (the centre)
set WF   12.5                ;# finger width, both devices
set NF   4                   ;# fingers a device: 4 x 12.5 = 50 um
set YL   7.245               ;# nfet_01v8 centre in the unit
set YH   22.61               ;# cascode centre: 0.7 um from the thin tap to hvi
set HU   30.2                ;# unit height
set CHM  6.0                 ;# middle channel height (via stacks, g bus)
set CHO  7.2                 ;# outer channels: vcas bus and drain bus
set X0   3.5                 ;# left edge of column 0
set WDR  5.0                 ;# drain bus and strap width (met3)
set MARG 0.6

# ---- drawing helpers ----
proc um {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc via {n x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::via${n}_draw
}
proc lab {text layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
    port make
}

file mkdir build/layout
foreach f [glob -nocomplain build/layout/*.mag] { file delete $f }
cd build/layout
drc off

# ======================================================================
# The unit (half-slice). Origin: column centre, bottom of the nfet_01v8's
# implant. Nets inside: gnd (nfet_01v8 outer strips), s (nfet_01v8 inner
# strips = cascode outer strips), drain (cascode inner strips), g, vcas.
# Left met3 stripe: gnd over the nfet_01v8, drain over the cascode;
# right met3 stripe: s. Gate stubs (met2) reach the unit's bottom (g) and
# top (vcas) edges at x = 0.
# ======================================================================
# The generators draw at the cell's origin: one cell a device.
load pa_core_n01 -force
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    [list w $WF l 0.15 nf $NF guard 1 min_allc 0]]
# the generator contacts every finger at both ends (min_allc 0); its pads
# sit closer than poly and li spacing, so join them into bars
foreach s {-1 1} {
    set yc [expr {$s * 6.525}]
    rect poly -0.885 [expr {$yc - 0.165}] 0.885 [expr {$yc + 0.165}]
    rect li   -0.885 [expr {$yc - 0.085}] 0.885 [expr {$yc + 0.085}]
    rect m1   -0.865 [expr {$yc - 0.115}] 0.865 [expr {$yc + 0.115}]
}
save pa_core_n01
load pa_core_n5 -force
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    [list w $WF l 0.5 nf $NF guard 1]]
rect m1 -1.415 6.41 1.415 6.64          ;# the top gate pads joined
save pa_core_n5

load pa_core_unit -force
getcell pa_core_n01 child 0 0 parent 0 [um $YL]
getcell pa_core_n5  child 0 0 parent 0 [um $YH]

# strips: x of the generator's diffusion contacts
set x01 {-0.96 -0.48 0 0.48 0.96}    ;# outer (gnd): 0 2 4, inner (s): 1 3
set x5  {-1.58 -0.79 0 0.79 1.58}    ;# outer (s):   0 2 4, inner (drain): 1 3
# met2 bars across each device; via1 on the strips of the bar's net, via2
# into the bar's met3 stripe (left: gnd/drain, right: s)
proc bar {y0 y1 xs stripe} {
    # each bar reaches its own stripe and its farthest strip, no further
    if {$stripe eq "left"} {
        rect m2 -2.0 $y0 [expr {[lindex $xs end] + 0.23}] $y1
    } else {
        rect m2 [expr {[lindex $xs 0] - 0.23}] $y0 2.0 $y1
    }
    foreach x $xs {
        via 1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    }
    if {$stripe eq "left"} {
        via 2 -1.9 [expr {$y0 + 0.1}] -0.4 [expr {$y1 - 0.1}]
    } else {
        via 2 0.4 [expr {$y0 + 0.1}] 1.9 [expr {$y1 - 0.1}]
    }
}
set g01 [list [lindex $x01 0] [lindex $x01 2] [lindex $x01 4]]
set s01 [list [lindex $x01 1] [lindex $x01 3]]
set s5  [list [lindex $x5 0] [lindex $x5 2] [lindex $x5 4]]
set d5  [list [lindex $x5 1] [lindex $x5 3]]
set BARS01 {{1.3 2.9 gnd} {4.4 6.0 s} {7.5 9.1 gnd} {10.6 12.2 s}}
set BARS5  {{16.7 18.3 s} {19.8 21.4 drain} {22.9 24.5 s} {26.0 27.6 drain}}
foreach b $BARS01 {
    lassign $b y0 y1 net
    if {$net eq "gnd"} { bar $y0 $y1 $g01 left } else { bar $y0 $y1 $s01 right }
}
foreach b $BARS5 {
    lassign $b y0 y1 net
    if {$net eq "s"} { bar $y0 $y1 $s5 right } else { bar $y0 $y1 $d5 left }
}
# met3 stripes, 1.7 um wide
rect m3 -2.0 0 -0.3 [expr {$YL + 6.25}]                      ;# gnd, to the bottom edge
rect m3 -2.0 [expr {$YH - 6.25}] -0.3 $HU                    ;# drain, to the top edge
rect m3 0.3 [expr {$YL - 6.25}] 2.0 [expr {$YH + 6.25}]      ;# s
# gate stubs: g from the nfet_01v8's bottom bar, vcas from the cascode's top bar
via 1 -0.13 [expr {$YL - 6.655}] 0.13 [expr {$YL - 6.395}]
rect m2 -0.2 0 0.2 [expr {$YL - 6.345}]
via 1 -0.13 [expr {$YH + 6.395}] 0.13 [expr {$YH + 6.655}]
rect m2 -0.2 [expr {$YH + 6.345}] 0.2 $HU
save pa_core_unit

# ======================================================================
# Top cell
# ======================================================================
load pa_core -force
set Y0   $CHO                          ;# row 0 bottom
set YM0  [expr {$Y0 + $HU}]            ;# middle channel
set YM1  [expr {$YM0 + $CHM}]
set Y1T  [expr {$YM1 + $HU}]           ;# row 1 top
set YTOP [expr {$Y1T + $CHO}]
proc xc {c} { global X0 P; return [expr {$X0 + $P / 2.0 + $c * $P}] }
# unit y (0 at the channel edge) to layout y, for row r
proc uy {r y} {
    global YM0 YM1
    if {$r == 0} { return [expr {$YM0 - $y}] } else { return [expr {$YM1 + $y}] }
}
for {set c 0} {$c < $NCOL} {incr c} {
    getcell pa_core_unit v child 0 0 parent [um [xc $c]] [um $YM0]
    getcell pa_core_unit   child 0 0 parent [um [xc $c]] [um $YM1]
}
set CL [expr {[xc 0] - 2.0}]                    ;# left of the array's metal
set CR [expr {[xc [expr {$NCOL - 1}]] + 2.0}]   ;# right

# ---- middle channel: per column a met3 source bar and its via stack ----
for {set c 0} {$c < $NCOL} {incr c} {
    set x [xc $c]
    rect m3 [expr {$x - 2.0}] $YM0 [expr {$x - 0.3}] $YM1
    via 3 [expr {$x - 1.9}] [expr {$YM0 + 0.3}] [expr {$x - 0.4}] [expr {$YM1 - 0.3}]
    rect m4 [expr {$x - 1.95}] [expr {$YM0 + 0.25}] [expr {$x - 0.35}] [expr {$YM1 - 0.25}]
    via 4 [expr {$x - 1.85}] [expr {$YM0 + 0.4}] [expr {$x - 0.45}] [expr {$YM1 - 0.4}]
}
# met5 ground sheet over the channel and the nfet_01v8 halves of both rows
set M5Y0 [expr {$YM0 - 13.5}]
set M5Y1 [expr {$YM1 + 13.5}]
rect m5 $CL $M5Y0 $CR $M5Y1
set xr [xc $CREP]
lab gnd m5 [expr {$xr - 1.85}] [expr {$YM0 + 0.4}] [expr {$xr - 0.45}] [expr {$YM1 - 0.4}]

# g bus (met2) through the middle channel; at the replica column it drops
# to a metal1 bridge under the replica's own gate line
set gy0 [expr {$YM0 + 2.6}]
set gy1 [expr {$YM0 + 3.4}]
rect m2 [expr {$X0 - 3.0}] $gy0 [expr {$xr - 1.0}] $gy1
rect m2 [expr {$xr + 1.0}] $gy0 [expr {[xc 13] + 0.5}] $gy1
via 1 [expr {$xr - 1.6}] [expr {$gy0 + 0.27}] [expr {$xr - 1.1}] [expr {$gy1 - 0.27}]
via 1 [expr {$xr + 1.1}] [expr {$gy0 + 0.27}] [expr {$xr + 1.6}] [expr {$gy1 - 0.27}]
rect m1 [expr {$xr - 1.65}] [expr {$gy0 + 0.2}] [expr {$xr + 1.65}] [expr {$gy1 - 0.2}]
lab g m2 [expr {$X0 - 3.0}] $gy0 [expr {$X0 - 2.2}] $gy1
for {set c 1} {$c < $NCOL - 1} {incr c} {
    set x [xc $c]
    if {$c == $CREP} {
        rect m2 [expr {$x - 0.2}] $YM0 [expr {$x + 0.2}] $YM1    ;# rep_g joins both replica gates
        lab rep_g m2 [expr {$x - 0.2}] [expr {$YM0 + 0.5}] [expr {$x + 0.2}] [expr {$YM0 + 1.5}]
    } else {
        rect m2 [expr {$x - 0.2}] $YM0 [expr {$x + 0.2}] $YM1    ;# both rows' gates onto g
    }
}

# ---- outer channels: vcas (met2) and drain (met3) of each row ----
set XS [expr {$CR + $MARG + 0.25}]            ;# drain strap, met3
set XV [expr {$XS + $WDR + 0.6}]              ;# vcas strap, met2
foreach r {0 1} {
    set e [uy $r $HU]                          ;# the row's outer edge
    set s [expr {$r == 0 ? -1 : 1}]
    set v0 [expr {$e + $s * 0.6}];  set v1 [expr {$e + $s * 1.4}]
    set d0 [expr {$e + $s * 2.0}];  set d1 [expr {$e + $s * (2.0 + $WDR)}]
    rect m2 [expr {[xc 1] - 0.5}] [expr {min($v0,$v1)}] [expr {$XV + 1.0}] [expr {max($v0,$v1)}]
    rect m3 [expr {[xc 1] - 2.0}] [expr {min($d0,$d1)}] [expr {$XS + $WDR}] [expr {max($d0,$d1)}]
    # cascode gates onto vcas: every active column, the replica's too
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        set x [xc $c]
        rect m2 [expr {$x - 0.2}] [expr {min($e,$v1)}] [expr {$x + 0.2}] [expr {max($e,$v1)}]
    }
    # main drains onto the drain bus; the replica's drain stays off it
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        if {$c == $CREP} continue
        set x [xc $c]
        rect m3 [expr {$x - 2.0}] [expr {min($e,$d1)}] [expr {$x - 0.3}] [expr {max($e,$d1)}]
    }
}
set ytb [expr {[uy 0 $HU] - 2.0 - $WDR}]
set ytt [expr {[uy 1 $HU] + 2.0 + $WDR}]
rect m3 $XS $ytb [expr {$XS + $WDR}] $ytt
rect m2 $XV [expr {[uy 0 $HU] - 1.4}] [expr {$XV + 1.0}] [expr {[uy 1 $HU] + 1.4}]
set ymid [expr {($YM0 + $YM1) / 2.0}]
lab drain m3 $XS [expr {$ymid - 1.0}] [expr {$XS + $WDR}] [expr {$ymid + 1.0}]
lab vcas m2 $XV [expr {$ymid - 1.0}] [expr {$XV + 1.0}] [expr {$ymid + 1.0}]

# ---- replica drain: via3 on both replica drain stripes, met4 line between ----
set yr 25.3
foreach r {0 1} {
    set y [uy $r $yr]
    via 3 [expr {$xr - 1.9}] [expr {$y - 0.3}] [expr {$xr - 0.4}] [expr {$y + 0.3}]
    rect m4 [expr {$xr - 1.95}] [expr {$y - 0.35}] [expr {$xr + 1.6}] [expr {$y + 0.35}]
}
rect m4 [expr {$xr + 0.4}] [expr {[uy 0 $yr] - 0.35}] [expr {$xr + 1.6}] [expr {[uy 1 $yr] + 0.35}]
lab rep_d m4 [expr {$xr + 0.4}] [expr {$ymid - 1.0}] [expr {$xr + 1.6}] [expr {$ymid + 1.0}]

# ---- dummies (columns 0 and 14): every terminal to gnd ----
foreach c [list 0 [expr {$NCOL - 1}]] {
    set x [xc $c]
    foreach r {0 1} {
        set ya [uy $r 0]; set yb [uy $r $HU]
        rect m3 [expr {$x - 2.0}] [expr {min($ya,$yb)}] [expr {$x + 2.0}] [expr {max($ya,$yb)}]
        foreach yu [list 0.3 [expr {$HU - 0.3}]] {
            set y [uy $r $yu]
            via 2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        # outer diffusion strips tied to the guard ring in local interconnect
        foreach sgn {-1 1} {
            set ya [uy $r [expr {$YL - 6.0}]]; set yb [uy $r [expr {$YL + 6.0}]]
            rect li [expr {$x + $sgn * 0.9}] [expr {min($ya,$yb)}] [expr {$x + $sgn * 1.45}] [expr {max($ya,$yb)}]
            set ya [uy $r [expr {$YH - 6.0}]]; set yb [uy $r [expr {$YH + 6.0}]]
            rect li [expr {$x + $sgn * 1.52}] [expr {min($ya,$yb)}] [expr {$x + $sgn * 2.2}] [expr {max($ya,$yb)}]
        }
    }
}
# ---- names of the units' inner nodes, as in the schematic (s1..s24 main,
# rs and rs2 replica), so that probes of the extracted core find them ----
set k 0
foreach r {0 1} {
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        if {$c == $CREP} {
            set name [expr {$r == 0 ? "rs" : "rs2"}]
        } else {
            set name s[incr k]
        }
        set x [xc $c]
        set ya [uy $r 14.6]; set yb [uy $r 15.4]
        set y0 [expr {min($ya,$yb)}]; set y1 [expr {max($ya,$yb)}]
        rect m3 [expr {$x + 0.3}] $y0 [expr {$x + 2.0}] $y1
        box values [um [expr {$x + 0.3}]] [um $y0] [um [expr {$x + 2.0}]] [um $y1]
        label $name c m3
    }
}
save pa_core

# ---- size and DRC (Magic's rules; sign-off runs the kit's decks) ----
select top cell
set bb [box values]
set wx [expr {([lindex $bb 2] - [lindex $bb 0]) / double($pdk_units)}]
set wy [expr {([lindex $bb 3] - [lindex $bb 1]) / double($pdk_units)}]
puts [format "pa_core size: %.2f x %.2f um" $wx $wy]
drc on
drc style drc(full)
drc check
drc catchup
set ndrc [drc list count total]
puts "magic drc count: $ndrc"
gds write pa_core.gds
cd ../..

# ======================================================================
# Source paths to the ground point, from the drawn widths and lengths.
# Sheet and via resistances: the kit's technology LEF (sky130_fd_sc_hd,
# nominal): met3 0.047, met5 0.0285 ohm/sq; via2 3.41, via3 3.41,
# via4 0.38 ohm a cut. Cuts a via area holds: Magic's GDS rules for the
# kit (border, size, spacing in um): via2 0.04 0.2 0.2, via3 0.06 0.2 0.2,
# via4 0.19 0.8 0.8. Each unit (main or replica) carries Iq/24 = 0.5 mA;
# everything up to its column's via stack is the same drawing in every
# column, so only the met5 sheet between a main column and the ground point
# separates the main's source from the replica's.
# ======================================================================
set RM3 0.047; set RM5 0.0285; set RV2 3.41; set RV3 3.41; set RV4 0.38
proc cuts {len border size sep} {
    return [expr {int(floor(($len - 2.0 * $border + $sep) / ($size + $sep) + 1e-9))}]
}
set IU [expr {12e-3 / 24.0}]
# unit: two met2 source bars, each through its via2 area (1.5 x 1.4 um)
# into the 1.7 um met3 stripe, 2.1 and 8.3 um from the channel edge
set n2 [expr {[cuts 1.5 0.04 0.2 0.2] * [cuts 1.4 0.04 0.2 0.2]}]
set rs_a [expr {$RM3 * 2.1 / 1.7}]
set rs_b [expr {$RM3 * (8.3 - 2.1) / 1.7}]
set vunit [expr {($IU * $rs_a + 0.5 * $IU * $RV2 / $n2) * 0.5 \
               + ($IU * $rs_a + 0.5 * $IU * $rs_b + 0.5 * $IU * $RV2 / $n2) * 0.5}]
# column: met3 bar across the channel (each row's unit current over a
# quarter of its length), via3 and via4 areas to the met5 sheet
set n3 [expr {[cuts 1.5 0.06 0.2 0.2] * [cuts [expr {$CHM - 0.6}] 0.06 0.2 0.2]}]
set n4 [expr {[cuts 1.4 0.19 0.8 0.8] * [cuts [expr {$CHM - 0.8}] 0.19 0.8 0.8]}]
set rbar [expr {$RM3 * ($CHM / 4.0) / 1.7}]
set vcol [expr {$IU * $rbar + 2 * $IU * ($RV3 / $n3 + $RV4 / $n4)}]
# met5 sheet: 1-D ladder from each main column to the replica's column
set wm5 [expr {$M5Y1 - $M5Y0}]
set rseg [expr {$RM5 * $P / $wm5}]
set nside [expr {$CREP - 1}]
set vsum 0.0; set v 0.0
for {set j 1} {$j <= $nside} {incr j} {
    set v [expr {$v + ($nside - $j + 1) * 2 * $IU * $rseg}]
    set vsum [expr {$vsum + $v}]
}
set vlat [expr {$vsum / $nside}]
set vmain [expr {$vunit + $vcol + $vlat}]
set vrep  [expr {$vunit + $vcol}]
set rmain [expr {$vmain / 12e-3}]
set rrep  [expr {$vrep / 1e-3}]
set err [expr {14.0 * ($vmain - $vrep) * 100.0}]
puts [format "source path, main:    %.2f mohm to the ground point at 12 mA (%.1f uV; met5 sheet %.1f uV of it)" \
    [expr {$rmain * 1e3}] [expr {$vmain * 1e6}] [expr {$vlat * 1e6}]]
puts [format "source path, replica: %.2f mohm to the ground point at 1 mA (%.1f uV), own strap" \
    [expr {$rrep * 1e3}] [expr {$vrep * 1e6}]]
puts [format "  a unit %.1f uV, its column %.1f uV (via2 %d, via3 %d, via4 %d cuts); met5 sheet %.1f um wide, %.2f mohm a column" \
    [expr {$vunit * 1e6}] [expr {$vcol * 1e6}] $n2 $n3 $n4 $wm5 [expr {$rseg * 1e3}]]
puts [format "ratio error from the source drop: %.3f %% of Iq (gm/Id 14, %.1f uV between the sources; limit 0.5 %%)" \
    $err [expr {($vmain - $vrep) * 1e6}]]

# Current density: 25 mA DC and 60 mA peak on drain and source. Rule: the
# kit's technology LEF, Tj 90 C: DCCURRENTDENSITY AVERAGE against the DC
# current (met3 6.8 mA/um; per cut via1 0.29, via2 0.48, via3 0.48, via4
# 2.49 mA), ACCURRENTDENSITY RMS against the peak (met3 14.9 mA/um; a peak
# is never below the RMS); vias hold the peak at their DC figure as well.
set idc 25e-3; set ipk 60e-3
set n1d [expr {2 * 2 * [cuts 1.4 0.055 0.15 0.17]}]
puts [format "drain met3 bus and strap %.1f um: %.1f mA DC (needs 25), %.1f mA RMS (needs 60)" \
    $WDR [expr {6.8 * $WDR}] [expr {14.9 * $WDR}]]
puts [format "a unit (1/24): met3 1.7 um %.1f/%.1f mA; drain via1 %d cuts %.2f mA, via2 %d cuts %.2f mA (needs %.2f DC, %.2f peak)" \
    [expr {6.8 * 1.7}] [expr {14.9 * 1.7}] $n1d [expr {0.29 * $n1d}] [expr {2 * $n2}] [expr {0.48 * 2 * $n2}] \
    [expr {$idc / 24 * 1e3}] [expr {$ipk / 24 * 1e3}]]
puts [format "a column's source (1/12): via3 %d cuts %.1f mA, via4 %d cuts %.2f mA (needs %.2f DC, %.2f peak); met5 sheet %.0f um" \
    $n3 [expr {0.48 * $n3}] $n4 [expr {2.49 * $n4}] [expr {$idc / 12 * 1e3}] [expr {$ipk / 12 * 1e3}] $wm5]

if {$ndrc != 0 || $err >= 0.5 || $wx > 120 || $wy > 120} {
    puts stderr "pa_core: DRC errors, ratio error or size out of bounds"
    exit 1
}
quit -noprompt

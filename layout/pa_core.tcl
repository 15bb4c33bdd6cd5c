# pa_core.tcl: the drawn power stage of cielo-span and its common-centroid
# replica, from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl
# Run from the project root. Writes build/layout/pa_core.gds and the cells'
# .mag files under build/layout/ (nothing here is committed). After the
# drawing, layout/pa_core_checks.tcl prints the source paths, the ratio error
# they give, the current densities and the vcas and g wiring resistance (its
# solvers: layout/sheet_drop.tcl, layout/wire_tree.tcl).
#
# Floorplan (design review W3, the architecture's Budgets):
#   one unit = a half-slice: nfet_01v8 50/0.15 (4 fingers of 12.5 um) under a
#   nfet_g5v0d10v5 50/0.5 cascode (4 x 12.5 um), each in the generator's guard
#   ring; main = 24 units (12 mA), replica = 6 (3 mA, N = 4), every unit
#   0.5 mA; dummies at both ends of each row.
#   Two rows of 17 columns (5.1 um pitch): dummy, 6 main, 3 replica,
#   6 main, dummy. Row 0 is flipped so that the nfet_01v8 halves of both rows
#   face the middle channel;
#   the replica units fill the three centre columns of both rows, so each row
#   is mirror-symmetric about the array's centre column and the replica's
#   centroid is the array's centre (common-centroid with the main).
#     top channel:    vcas (met2), drain (met3) of row 1
#     row 1:          cascodes above, nfet_01v8 below
#     middle channel: g (met2), one met3 source bar a column with its via3
#                     to a met4 pad; each main column's pad reaches the met5
#                     ground sheet (over the channel and both rows'
#                     nfet_01v8 halves) through its own via4; the three
#                     replica columns' pads are one met4 strap whose via4
#                     area, under the centre column's stack, is the common
#                     ground point (gnd label)
#     row 0:          nfet_01v8 above, cascodes below (flipped)
#     bottom channel: vcas (met2), drain (met3) of row 0
#   Right side: drain strap (met3) and vcas strap (met2) join the two rows;
#   right of them the vcas decoupling, two MIM capacitors (design review X5),
#   each as tall as the core allows, so that the 17 columns keep the core
#   within 120 um.
#   Replica drain: met4 stubs over both rows' replica cascodes, joined by a
#   met4 line that crosses the middle channel left of the replica strap.
# Kelvin source: each column's source bar reaches the met4 level through its
# own via3; the main columns go on to the met5 sheet, the replica's three
# columns only through their own met4 strap and its via4 at the ground
# point, so the replica's source shares no metal with the main's return.
# The guard rings reach gnd by metal only through the dummies.

set pdk_units 200            ;# Magic internal units per um in this kit
set LAYOUT_SRC [file normalize layout]   ;# this script's folder (run from the project root)

# ---- sizes (um) ----
set P    5.1                 ;# column pitch: guard-ring taps 0.31 apart, hvntm 1.3 apart
set NCOL 17                  ;# 15 active columns + 2 dummy columns
set REPC {7 8 9}             ;# the replica's columns: the centre three
set WF   12.5                ;# finger width, both devices
set NF   4                   ;# fingers a device: 4 x 12.5 = 50 um
set YL   7.245               ;# nfet_01v8 centre in the unit
set YH   22.61               ;# cascode centre: 0.7 um from the thin tap to hvi
set HU   30.2                ;# unit height
set CHM  6.0                 ;# middle channel height (via stacks, g bus)
set X0   3.5                 ;# left edge of column 0
set WDR  5.0                 ;# drain bus and strap width (met3)
# vcas and g wiring (design review X5; layout/pa_core_checks.tcl prints its
# resistance): at 0.8 um buses, a 1.0 um strap and a one-cut g bridge the
# cascode gates saw 5.1 ohm and the main gates 7.6 ohm (R_eff), and Rollet
# K fell from 20 to 14 at tt (design notes)
set WVB  1.6                 ;# vcas bus width (met2), each row: 6.4 ohm end to end
set WVS  3.0                 ;# vcas strap width (met2), joins the rows and the decoupling
set WGB  2.0                 ;# g bus width (met2), centred in the middle channel
set WGV  1.4                 ;# via1 areas of the g bridge: 4 x 4 cuts each
# the vcas decoupling's width: the widest that keeps the core within 120 um;
# its length: the tallest pair that the core's height holds (82.4 um)
set WCD  16.9                ;# vcas decoupling: two MIM of WCD x LCD um beside the strap, 2.7 pF
set LCD  39.0
set CHO  [expr {1.4 + $WVB + $WDR}]   ;# outer channels: vcas bus and drain bus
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

# ---- middle channel: per column a met3 source bar, its via3 and met4 pad;
# a main column's pad goes on to the met5 sheet through its own via4 ----
for {set c 0} {$c < $NCOL} {incr c} {
    set x [xc $c]
    rect m3 [expr {$x - 2.0}] $YM0 [expr {$x - 0.3}] $YM1
    via 3 [expr {$x - 1.9}] [expr {$YM0 + 0.3}] [expr {$x - 0.4}] [expr {$YM1 - 0.3}]
    rect m4 [expr {$x - 1.95}] [expr {$YM0 + 0.25}] [expr {$x - 0.35}] [expr {$YM1 - 0.25}]
    if {$c ni $REPC} {
        via 4 [expr {$x - 1.85}] [expr {$YM0 + 0.4}] [expr {$x - 0.45}] [expr {$YM1 - 0.4}]
    }
}
# the replica's own strap: its three columns' met4 pads as one plate, and one
# via4 area under the centre column's stack, three times a main column's
# (3 x 3 cuts for its 3 mA, the same drop as a main column's 3 cuts at
# 1 mA). Its centre is the centre of the column stacks (the array's centre
# less the bars' 1.15 um offset), so the main's met5 paths to it are the
# same on both sides: the ground point.
set xa [xc [lindex $REPC 0]]
set xb [xc [lindex $REPC end]]
set xg [expr {($xa + $xb) / 2.0 - 1.15}]
set WG4 4.6                                    ;# via4 area width: 3 cuts of 0.8 um
rect m4 [expr {$xa - 1.95}] [expr {$YM0 + 0.25}] [expr {$xb - 0.35}] [expr {$YM1 - 0.25}]
via 4 [expr {$xg - $WG4 / 2.0}] [expr {$YM0 + 0.4}] [expr {$xg + $WG4 / 2.0}] [expr {$YM1 - 0.4}]
# met5 ground sheet over the channel and the nfet_01v8 halves of both rows
set M5Y0 [expr {$YM0 - 13.5}]
set M5Y1 [expr {$YM1 + 13.5}]
rect m5 $CL $M5Y0 $CR $M5Y1
lab gnd m5 [expr {$xg - $WG4 / 2.0}] [expr {$YM0 + 0.4}] [expr {$xg + $WG4 / 2.0}] [expr {$YM1 - 0.4}]

# g bus (met2) through the middle channel; across the replica's three columns
# it drops to a metal1 bridge under the replica's own gate lines (rep_g,
# met2, joined across the three columns at the bus's height)
set gy0 [expr {$YM0 + ($CHM - $WGB) / 2.0}]
set gy1 [expr {$gy0 + $WGB}]
rect m2 [expr {$X0 - 3.0}] $gy0 [expr {$xa - 1.0}] $gy1
rect m2 [expr {$xb + 1.0}] $gy0 [expr {[xc [expr {$NCOL - 2}]] + 0.5}] $gy1
via 1 [expr {$xa - 1.1 - $WGV}] [expr {$gy0 + 0.27}] [expr {$xa - 1.1}] [expr {$gy1 - 0.27}]
via 1 [expr {$xb + 1.1}] [expr {$gy0 + 0.27}] [expr {$xb + 1.1 + $WGV}] [expr {$gy1 - 0.27}]
rect m1 [expr {$xa - 1.15 - $WGV}] [expr {$gy0 + 0.2}] [expr {$xb + 1.15 + $WGV}] [expr {$gy1 - 0.2}]
rect m2 [expr {$xa - 0.2}] $gy0 [expr {$xb + 0.2}] $gy1     ;# rep_g: the replica columns joined
lab g m2 [expr {$X0 - 3.0}] $gy0 [expr {$X0 - 2.2}] $gy1
for {set c 1} {$c < $NCOL - 1} {incr c} {
    set x [xc $c]
    if {$c in $REPC} {
        rect m2 [expr {$x - 0.2}] $YM0 [expr {$x + 0.2}] $YM1    ;# rep_g: both rows' replica gates
    } else {
        rect m2 [expr {$x - 0.2}] $YM0 [expr {$x + 0.2}] $YM1    ;# both rows' gates onto g
    }
}
lab rep_g m2 [expr {$xa - 0.2}] [expr {$YM0 + 0.5}] [expr {$xa + 0.2}] [expr {$YM0 + 1.5}]

# ---- outer channels: vcas (met2) and drain (met3) of each row ----
set XS [expr {$CR + $MARG + 0.25}]            ;# drain strap, met3
set XV [expr {$XS + $WDR + 0.6}]              ;# vcas strap, met2
foreach r {0 1} {
    set e [uy $r $HU]                          ;# the row's outer edge
    set s [expr {$r == 0 ? -1 : 1}]
    set v0 [expr {$e + $s * 0.6}];  set v1 [expr {$e + $s * (0.6 + $WVB)}]
    set d0 [expr {$e + $s * (1.2 + $WVB)}];  set d1 [expr {$e + $s * (1.2 + $WVB + $WDR)}]
    rect m2 [expr {[xc 1] - 0.5}] [expr {min($v0,$v1)}] [expr {$XV + $WVS}] [expr {max($v0,$v1)}]
    rect m3 [expr {[xc 1] - 2.0}] [expr {min($d0,$d1)}] [expr {$XS + $WDR}] [expr {max($d0,$d1)}]
    # cascode gates onto vcas: every active column, the replica's too
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        set x [xc $c]
        rect m2 [expr {$x - 0.2}] [expr {min($e,$v1)}] [expr {$x + 0.2}] [expr {max($e,$v1)}]
    }
    # main drains onto the drain bus; the replica's drain stays off it
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        if {$c in $REPC} continue
        set x [xc $c]
        rect m3 [expr {$x - 2.0}] [expr {min($e,$d1)}] [expr {$x - 0.3}] [expr {max($e,$d1)}]
    }
}
set ytb [expr {[uy 0 $HU] - 1.2 - $WVB - $WDR}]
set ytt [expr {[uy 1 $HU] + 1.2 + $WVB + $WDR}]
rect m3 $XS $ytb [expr {$XS + $WDR}] $ytt
rect m2 $XV [expr {[uy 0 $HU] - 0.6 - $WVB}] [expr {$XV + $WVS}] [expr {[uy 1 $HU] + 0.6 + $WVB}]
set ymid [expr {($YM0 + $YM1) / 2.0}]
lab drain m3 $XS [expr {$ymid - 1.0}] [expr {$XS + $WDR}] [expr {$ymid + 1.0}]
lab vcas m2 $XV [expr {$ymid - 1.0}] [expr {$XV + $WVS}] [expr {$ymid + 1.0}]

# ---- vcas decoupling on the core (design review X5): two MIM capacitors
# (the kit's generator, WCD x LCD um each) right of the vcas strap, one above
# and one below the middle channel's height. Bottom plates (met3) on vcas,
# joined to the strap by a met3 plate and a via2 area along it; top plates
# (met4) on gnd, through a met4 line along the middle channel's height to
# the right dummy column's met4 pad (gnd, on the met5 sheet through its
# via4). The pin's route from pa_bias (not drawn) then no longer stands
# between the cascode gates and their decoupling at RF. ----
load pa_core_cmim -force
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $WCD l $LCD nx 1 ny 1]]
save pa_core_cmim
load pa_core
# the generator's bottom plate (met3): x within WCD / 2 + 0.93 of the cell's
# origin, y within LCD / 2 + 0.2; its capm sits 0.2 inside, 0.73 off centre to the left
set HCM [expr {$LCD / 2.0 + 0.2}]              ;# half the bottom plate's height
set XCM [expr {$XV + $WVS + 0.6 + $WCD / 2.0 + 0.93}]   ;# the capacitors' centre
set YCM [list [expr {$ymid - 0.7 - $HCM}] [expr {$ymid + 0.7 + $HCM}]]   ;# capm.11: 1.34 um from the other plate
foreach y $YCM {
    getcell pa_core_cmim child 0 0 parent [um $XCM] [um $y]
}
set ycm0 [expr {[lindex $YCM 0] - $HCM}]; set ycm1 [expr {[lindex $YCM 1] + $HCM}]
rect m3 $XV $ycm0 [expr {$XCM - $WCD / 2.0 - 0.43}] $ycm1
via 2 [expr {$XV + 0.3}] [expr {$ycm0 + 0.3}] [expr {$XV + $WVS - 0.3}] [expr {$ycm1 - 0.3}]
rect m4 [expr {[xc [expr {$NCOL - 1}]] - 1.95}] [expr {$YM0 + 0.25}] $XCM [expr {$YM1 - 0.25}]

# ---- replica drain: in each row a met4 stub with via3 on every replica
# drain stripe; a met4 line joins the stubs, crossing the middle channel
# 0.45 um left of the replica strap (wide-metal spacing 0.4), mostly over
# the gap between columns 6 and 7, so that it overlaps little of column
# 6's inner nodes; 1.0 um wide for 3 mA, 1.5 mA from each row ----
set yr 25.3
set WRD 1.0
set xd1 [expr {$xa - 2.4}]; set xd0 [expr {$xd1 - $WRD}]
foreach r {0 1} {
    set y [uy $r $yr]
    foreach c $REPC {
        set x [xc $c]
        via 3 [expr {$x - 1.9}] [expr {$y - 0.3}] [expr {$x - 0.4}] [expr {$y + 0.3}]
    }
    rect m4 $xd0 [expr {$y - 0.35}] [expr {$xb - 0.35}] [expr {$y + 0.35}]
}
rect m4 $xd0 [expr {[uy 0 $yr] - 0.35}] $xd1 [expr {[uy 1 $yr] + 0.35}]
lab rep_d m4 $xd0 [expr {$ymid - 1.0}] $xd1 [expr {$ymid + 1.0}]

# ---- dummies (columns 0 and 15): every terminal to gnd ----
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
# rs rs2..rs6 replica, row 0 then row 1, left to right), so that probes
# of the extracted core find them ----
set k 0
set repnames {rs rs2 rs3 rs4 rs5 rs6}
set kr 0
foreach r {0 1} {
    for {set c 1} {$c < $NCOL - 1} {incr c} {
        if {$c in $REPC} {
            set name [lindex $repnames $kr]
            incr kr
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

# ---- the source paths and current densities, from the drawing's widths ----
source [file join $LAYOUT_SRC pa_core_checks.tcl]

if {$ndrc != 0 || $err >= 0.5 || $wx > 120 || $wy > 120} {
    puts stderr "pa_core: DRC errors, ratio error or size out of bounds"
    exit 1
}
quit -noprompt

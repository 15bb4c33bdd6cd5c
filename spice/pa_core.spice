* pa_core: the power stage of cielo-span and its replica, as drawn
* (layout/pa_core.tcl): one instance per drawn device, one unit per line pair.
* Single-ended class AB cascode: nfet_01v8 common source below a g5v0d10v5
* cascode. The replica is both devices at 1/N = 1/4, fed by the bias loop.
*
* Sizing (first cut, tt, 27 C; numbers from a DC sweep of the kit models):
* - nfet_01v8 W = 100 um L = 0.15 um carries 1.0 mA at Vgs 0.75 V with
*   gm 14 mS (gm/Id 14): a slice. Twelve of them make the main device,
*   1.2 mm: Iq 12 mA with gm 170 mS, enough for 23 mA of fundamental drain
*   current (11 mW into R_L = 40 ohm) from about 0.2 V of gate swing.
* - g5v0d10v5 cascode W = 1.2 mm L = 0.5 um: 12 mA at Vgs 1.0 V, 54 mA peak
*   at about 1.35 V; with vcas 2.07-2.14 V (pa_bias) the nfet_01v8 drain
*   sits near 1.0 V at rest and at most 1.83 V when the stage is held
*   (R8, X4; hold bench, every unit, ff, 85 C).
* - Drawn in identical units (design review W3): a unit is a half-slice,
*   nfet_01v8 50/0.15 under its own g5v0d10v5 50/0.5 cascode, each device
*   4 fingers of 12.5 um. Main = 24 units (1.2 mm), replica = 6 units
*   (300 um, 3 mA), so main and replica have the same finger edges and
*   contacts; the replica's units fill the array's three centre columns.
*   Each unit's nfet_01v8 drain (s1..s24, rs, rs2..rs6) is its own node, as
*   drawn, and every device is its own instance (not m=), so the ratio sees
*   30 independent mismatch draws per device type.
* - Replica size: the kit's mismatch gives one unit's nfet_01v8 a threshold
*   sigma of 3.36 mV/sqrt(W L) times its short-channel factors, 3.5 mV for a
*   12.5/0.15 finger; at gm/Id 14-17 a 100 um replica's current has a sigma
*   of 1.8-2.2% (extracted, 20 samples at ss, -40 C: 2.2%), twice design
*   review R6's 1.1%, and the calibrated Iq missed its 5% in 3 of 60
*   samples. The sigma goes as 1/sqrt(area) at a fixed current density: four
*   units (N = 6), for 1 mA more from vdd, gave a ratio sigma of 0.84-1.25%
*   (pa_core.toml's replica_ratio row, extracted, 20 samples a corner), and
*   a worst draw of 4.00% (ss_cold) against the row's 3.4%. The ratio's
*   sigma goes as sqrt(1/N_rep + 1/24) units: 0.54 at 4 units, 0.46 at 6
*   (-16%), 0.41 at 8 (-24%). Six units (N = 4, 3 mA) cost 1 mA more from
*   vdd, about 0.4 points of PAE at ff_hot; eight would take PAE there under
*   its 10% (architecture, "Replica re-cut"). Six units gave a ratio sigma of
*   0.76-1.11% and a worst draw of 2.37% (ss_cold; replica_ratio, extracted,
*   20 samples a corner); the ratio's mean, -0.17% (ff_hot) to -0.93%
*   (ss_hot), is the replica's drain at vref against the main's through the
*   cascodes, and its spread over the corners stays (pa_bias's feed takes
*   out one value for all).
* - The dummies at the row ends (all terminals at gnd) are not listed.
* - vcas decoupling on the core (design review X5): two MIM of 22 x 30 um,
*   2.7 pF, beside the vcas strap, so that the route from pa_bias's 10.9 pF
*   (about 25 ohm, not drawn) does not stand between the cascode gates and
*   their decoupling at RF; it leaves the cascode gates about 2.3 ohm of
*   their own wiring (the layout script's "vcas wiring"). Without it Rollet
*   K fell from 20 to 14 at tt and the gain at 868 MHz rose 0.15 dB on the
*   cascode gate's feedback (design notes).
* Junction areas, from the drawing (fingers of 12.5 um, shared diffusions;
* perimeters exclude the gate edges):
*   nfet_01v8: source (gnd) two end strips of 0.31 um and one of 0.33 um:
*     as = 11.875 ps = 26.9; drain (s): two strips of 0.33 um: ad = 8.25 pd = 1.32
*   g5v0d10v5: source (s) three strips of 0.29 um, two at the ends:
*     as = 10.875 ps = 26.74; drain: two strips of 0.29 um: ad = 7.25 pd = 1.16
*
* Ports: g main gate, drain main cascode drain, vcas cascode gates,
*        rep_g replica gate, rep_d replica cascode drain, gnd.
.subckt pa_core g drain vcas rep_g rep_d gnd

* ---- main stage: 24 units of nfet_01v8 50/0.15 under g5v0d10v5 50/0.5 ----
xm1  s1   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc1  drain vcas s1   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm2  s2   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc2  drain vcas s2   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm3  s3   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc3  drain vcas s3   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm4  s4   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc4  drain vcas s4   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm5  s5   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc5  drain vcas s5   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm6  s6   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc6  drain vcas s6   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm7  s7   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc7  drain vcas s7   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm8  s8   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc8  drain vcas s8   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm9  s9   g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc9  drain vcas s9   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm10 s10  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc10 drain vcas s10  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm11 s11  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc11 drain vcas s11  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm12 s12  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc12 drain vcas s12  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm13 s13  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc13 drain vcas s13  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm14 s14  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc14 drain vcas s14  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm15 s15  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc15 drain vcas s15  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm16 s16  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc16 drain vcas s16  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm17 s17  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc17 drain vcas s17  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm18 s18  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc18 drain vcas s18  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm19 s19  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc19 drain vcas s19  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm20 s20  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc20 drain vcas s20  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm21 s21  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc21 drain vcas s21  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm22 s22  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc22 drain vcas s22  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm23 s23  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc23 drain vcas s23  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xm24 s24  g    gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xc24 drain vcas s24  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74

* ---- vcas decoupling: bottom plates (met3) on vcas, top plates on gnd ----
xcd1 gnd vcas sky130_fd_pr__cap_mim_m3_1 w=22 l=30
xcd2 gnd vcas sky130_fd_pr__cap_mim_m3_1 w=22 l=30

* ---- replica: 6 units (300 um, 1/4 of the main), 3 mA (R6: W >= 100 um) ----
xr1  rs   rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc1 rep_d vcas rs   gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xr2  rs2  rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc2 rep_d vcas rs2  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xr3  rs3  rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc3 rep_d vcas rs3  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xr4  rs4  rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc4 rep_d vcas rs4  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xr5  rs5  rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc5 rep_d vcas rs5  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
xr6  rs6  rep_g gnd gnd sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=8.25 as=11.875 pd=1.32 ps=26.9
xrc6 rep_d vcas rs6  gnd sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74
.ends pa_core

* vswr: the amplifier into a 3:1 load mismatch (|Gamma| = 0.5) at eight phases
* of Gamma (0, 45, ..., 315 degrees), at 868 and 434 MHz, at the drive that
* gives +10 dBm into 50 ohm at that frequency and corner (design review X7).
* benches/meas/post.py (vswr) reads the records; its docstrings say how.
*
* The load: rfout drives a bank of nine branches through vline (which reads
* the current into the bank), one branch connected at a time: 50 ohm (b50),
* then for each phase phi a lossless 50 ohm line of electrical length
* theta = 180 - phi/2 degrees at the tone ending in 150 ohm (Gamma_end =
* +0.5): at rfout Gamma = 0.5 at angle -2 theta = phi. At the k-th harmonic
* the same line presents |Gamma| = 0.5 at angle -2 k theta: a real load on a
* feed line, mismatched at every frequency, not a lumped R + jX that is
* mismatched at the tone alone. The lines are lossless, so the fundamental
* into the bank is the power delivered to the load. post.py checks each
* phase's reflection at rfout from its own voltage and current (within 0.01
* of 0.5 and 1.5 degrees of phi) and fails otherwise.
* The switches are conductances that ramp between 1 nS and 100 S over 0.5 ns;
* the next branch ramps on as the last ramps off. The lines carry rel=3: the
* lossless line's default (rel=1) sets a breakpoint each time a port's slope
* changes sign, four and more a period on each of nine lines, and the steps
* after them fell to 0.02-3 ps (median 2.8 ps against the 25 ps allowed):
* 534 s for a 1 us record at 868 MHz (ff_cold), against 78 s for 0.5 us
* with rel=3 at the same steps' limit. A smooth tone needs no breakpoints;
* the line's delayed history is interpolated on the record's own steps.
*
* The drive: the trim code is searched on the circuit's own comparator (the
* SAR of the logic, bit by bit in DC, as in compress), the stage is released,
* and at each frequency an AC analysis (into 50 ohm) gives alin, the drive
* for +10 dBm if the small-signal gain held; a record of 120 ns into 50 ohm
* at alin leaves togo dB to +10 dBm over its last 20 periods, and the drive
* is moved by togo (a gain slope of 1 dB/dB: it is 0.9-1 dB/dB 6-7 dB under
* P1dB, and togo was -0.09 to -0.17 dB, so the slope's part is under
* 0.02 dB). post.py reads the 50 ohm stretch of the mismatch record at that
* drive and fails when it is not +10 dBm within 0.15 dB (10.004 and 10.000
* dBm at 868 and 434 MHz at ff_cold, 10.002 and 9.996 dBm at ss_hot).
*
* The record: one a frequency, the load switched along it: 100 ns of 50 ohm
* from the tone's start, then 60 ns at each phase. A fresh tone's replica-loop
* recovery (about 200 ns to 0.01 dB, compress) is paid once, in the 50 ohm
* stretch; a load step moves the bias far less. In records of 1 us (100 ns
* a phase, after 200 ns of 50 ohm; ff_cold and ss_hot), the peaks read over
* 11.5 ns windows were within 1 mV of their value 70 ns later from 24 ns
* after each switch, and the switch's transient had died within the first
* 12.5 ns; the output power moved 0.01-0.04 dB more over the next 60 ns at
* some phases, the spread's precision. post.py reads each stretch's last
* 23 ns window (20 periods at 868 MHz, 10 at 434 MHz) and refuses a phase
* whose peak moved more than 5 mV from the window before (14-37 ns after the
* switch); the spectrum over the last 46 ns. A transient of the switch
* itself is never read. Steps: at most 10 ps at 868 MHz and 20 ps at 434 MHz
* (115 points a period; a peak read on the points is at most 0.04% of the
* swing low), trapezoidal. A corner takes 416 s (ff_cold) to 456 s (ss_hot)
* of one core; with 100 ns a phase after 200 ns of 50 ohm and the default
* line breakpoints it took 944 s at ff_cold.
*
* The ratings (printed by post.py, judged by the own rows vswr_*):
* - nfet_01v8: 1.98 V on every terminal pair, drain-source, drain-gate and
*   gate-source, of each of the 30 units (s1..s24 main under gate g, rs..rs6
*   replica under vg; their sources and bodies are gnd).
* - g5v0d10v5 cascode: the SkyWater SKY130 PDK documentation, "Device
*   Details", section "5.0V/10.5V NMOS FET", "Operating Voltages where SPICE
*   models are valid": V_DS 0 to 11.0 V, V_GS 0 to 5.5 V, V_BS 0 to -5.5 V.
*   Drain-source (drain or rep_d against the unit's s) at 11.0 V, gate-source
*   (vcas against s) at 5.5 V; drain-gate, for which the section gives no
*   figure, at the gate's 5.5 V. Its source-body voltage is the nfet_01v8's
*   drain-source, under 1.98 V.
.include fixture.inc
.param amp=0.01 fsig=868e6 t50=100n tph=60n tsw=0.5n
* the generator, 50 ohm
vsig src 0 dc 0 ac 1 sin(0 {2*amp} {fsig})
rsig src rfin 50
* the load bank: vline reads the current into it; one branch at a time is
* connected to lo through a conductance that ramps between 1 nS and 100 S
* over tsw (k50, then k0..k7, along the record)
vline rfout lo 0
b50 lo 0 i = v(lo)*(1n + v(k50)/50)
vk50 k50 0 pwl(0 1 {t50} 1 {t50+tsw} 0)
* branch k (phi = 45 k degrees): a lossless 50 ohm line of electrical length
* 180 - phi/2 degrees at the tone into 150 ohm (Gamma = +0.5 at its end, 0.5
* at angle phi at lo), connected from t50 + k tph to t50 + (k + 1) tph
b0 lo a0 i = v(lo,a0)*(1n + 100*v(k0))
t0 a0 0 e0 0 z0=50 td={(180 - 0/2)/360/fsig} rel=3
r0 e0 0 150
vk0 k0 0 pwl(0 0 {t50} 0 {t50+tsw} 1 {t50+1*tph} 1 {t50+1*tph+tsw} 0)
b1 lo a1 i = v(lo,a1)*(1n + 100*v(k1))
t1 a1 0 e1 0 z0=50 td={(180 - 45/2)/360/fsig} rel=3
r1 e1 0 150
vk1 k1 0 pwl(0 0 {t50+1*tph} 0 {t50+1*tph+tsw} 1 {t50+2*tph} 1 {t50+2*tph+tsw} 0)
b2 lo a2 i = v(lo,a2)*(1n + 100*v(k2))
t2 a2 0 e2 0 z0=50 td={(180 - 90/2)/360/fsig} rel=3
r2 e2 0 150
vk2 k2 0 pwl(0 0 {t50+2*tph} 0 {t50+2*tph+tsw} 1 {t50+3*tph} 1 {t50+3*tph+tsw} 0)
b3 lo a3 i = v(lo,a3)*(1n + 100*v(k3))
t3 a3 0 e3 0 z0=50 td={(180 - 135/2)/360/fsig} rel=3
r3 e3 0 150
vk3 k3 0 pwl(0 0 {t50+3*tph} 0 {t50+3*tph+tsw} 1 {t50+4*tph} 1 {t50+4*tph+tsw} 0)
b4 lo a4 i = v(lo,a4)*(1n + 100*v(k4))
t4 a4 0 e4 0 z0=50 td={(180 - 180/2)/360/fsig} rel=3
r4 e4 0 150
vk4 k4 0 pwl(0 0 {t50+4*tph} 0 {t50+4*tph+tsw} 1 {t50+5*tph} 1 {t50+5*tph+tsw} 0)
b5 lo a5 i = v(lo,a5)*(1n + 100*v(k5))
t5 a5 0 e5 0 z0=50 td={(180 - 225/2)/360/fsig} rel=3
r5 e5 0 150
vk5 k5 0 pwl(0 0 {t50+5*tph} 0 {t50+5*tph+tsw} 1 {t50+6*tph} 1 {t50+6*tph+tsw} 0)
b6 lo a6 i = v(lo,a6)*(1n + 100*v(k6))
t6 a6 0 e6 0 z0=50 td={(180 - 270/2)/360/fsig} rel=3
r6 e6 0 150
vk6 k6 0 pwl(0 0 {t50+6*tph} 0 {t50+6*tph+tsw} 1 {t50+7*tph} 1 {t50+7*tph+tsw} 0)
b7 lo a7 i = v(lo,a7)*(1n + 100*v(k7))
t7 a7 0 e7 0 z0=50 td={(180 - 315/2)/360/fsig} rel=3
r7 e7 0 150
vk7 k7 0 pwl(0 0 {t50+7*tph} 0 {t50+7*tph+tsw} 1 {t50+8*tph} 1 {t50+8*tph+tsw} 0)
.control
set wr_vecnames
set wr_singlescale
* ---- trim search: set each bit MSB first, keep it unless I_b > I_ref; each
* operating point sets the nodesets for the next (benches/nodeset.inc) ----
let trim = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alterparam c{$bit} = 1
  reset
  op
  foreach n drain g ibcmp ibdrv ibota itrim iunit rep_d vcas vg vref
    let ns = v(xtop.$n)
    alterparam ns_$n = $&ns
  end
  foreach n c1 d1 dq f1 gb holdh iux lb n1 n1s nv nvb nvd okh okl pb pcas pcasc ra rax rb rbx relh rr sc1 sd sf1 st sv1 tq vca vcl vdiv vf vgn vgp vx y
    let ns = v(xtop.xbias.$n)
    alterparam ns_b_$n = $&ns
  end
  foreach n d2 o1 o2 oz pbn sl tail vcl vkn vlim
    let ns = v(xtop.xota.$n)
    alterparam ns_o_$n = $&ns
  end
  foreach n o1 o2 o3 so sr
    let ns = v(xtop.xcmp.$n)
    alterparam ns_c_$n = $&ns
  end
  if v(cmp) > 0.5*v(vcore)
    alterparam c{$bit} = 0
  else
    let trim = trim + weight
  end
  let weight = weight / 2
end
print trim
alterparam relon = 1
* ---- the records: the port, the supplies, the switches' controls (post.py
* finds each load's stretch from them), and every terminal of the core:
* the units' drains s1..s24 and rs..rs6 (the cascodes' sources), the gates
* g and vg, the cascodes' drains drain and rep_d and gate vcas ----
save v(src) v(rfin) v(rfout) i(vline) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
save v(k50) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7)
save v(xtop.drain) v(xtop.vcas) v(xtop.g) v(xtop.vg) v(xtop.rep_d)
save v(xtop.xcore.s1) v(xtop.xcore.s2) v(xtop.xcore.s3) v(xtop.xcore.s4) v(xtop.xcore.s5) v(xtop.xcore.s6)
save v(xtop.xcore.s7) v(xtop.xcore.s8) v(xtop.xcore.s9) v(xtop.xcore.s10) v(xtop.xcore.s11) v(xtop.xcore.s12)
save v(xtop.xcore.s13) v(xtop.xcore.s14) v(xtop.xcore.s15) v(xtop.xcore.s16) v(xtop.xcore.s17) v(xtop.xcore.s18)
save v(xtop.xcore.s19) v(xtop.xcore.s20) v(xtop.xcore.s21) v(xtop.xcore.s22) v(xtop.xcore.s23) v(xtop.xcore.s24)
save v(xtop.xcore.rs) v(xtop.xcore.rs2) v(xtop.xcore.rs3) v(xtop.xcore.rs4) v(xtop.xcore.rs5) v(xtop.xcore.rs6)
set vecs = ( v(src) v(rfin) v(rfout) i(vline) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore) v(xtop.drain) v(xtop.vcas) v(xtop.g) v(xtop.vg) v(xtop.rep_d) )
set vecs = ( $vecs v(k50) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) )
set vecs = ( $vecs v(xtop.xcore.s1) v(xtop.xcore.s2) v(xtop.xcore.s3) v(xtop.xcore.s4) v(xtop.xcore.s5) v(xtop.xcore.s6) v(xtop.xcore.s7) v(xtop.xcore.s8) )
set vecs = ( $vecs v(xtop.xcore.s9) v(xtop.xcore.s10) v(xtop.xcore.s11) v(xtop.xcore.s12) v(xtop.xcore.s13) v(xtop.xcore.s14) v(xtop.xcore.s15) v(xtop.xcore.s16) )
set vecs = ( $vecs v(xtop.xcore.s17) v(xtop.xcore.s18) v(xtop.xcore.s19) v(xtop.xcore.s20) v(xtop.xcore.s21) v(xtop.xcore.s22) v(xtop.xcore.s23) v(xtop.xcore.s24) )
set vecs = ( $vecs v(xtop.xcore.rs) v(xtop.xcore.rs2) v(xtop.xcore.rs3) v(xtop.xcore.rs4) v(xtop.xcore.rs5) v(xtop.xcore.rs6) )
foreach f 868 434
  alterparam fsig = {$f}e6
  alterparam amp = 0
  alterparam t50 = 1
  reset
  let flo = {$f}e6 - 1e6
  let fhi = {$f}e6 + 1e6
  ac lin 3 $&flo $&fhi
  let hmag = abs(v(rfout))
  let alin = 0.5 / hmag[1]
  set p = $curplot
  setplot const
  let adrv = {$p}.alin
  if adrv < 0.1
    echo "Error: vswr: small-signal gain out of range at $f MHz"
    quit 1
  end
  if adrv > 0.6
    echo "Error: vswr: small-signal gain out of range at $f MHz"
    quit 1
  end
  let tmax = 20e-12
  if $f > 600
    let tmax = 10e-12
  end
* ---- the drive: a record of 120 ns into 50 ohm at alin ----
  alterparam amp = $&adrv
  reset
  tran $&tmax 120n 70n
  linearize v(rfout)
  let tw = time
  let vo = v(rfout)
  let wnd = tw gt (tw[length(tw)-1] - 20/{$f}e6)
  let re = mean(vo*cos(6.283185307*{$f}e6*tw)*wnd)/mean(wnd)
  let im = mean(vo*sin(6.283185307*{$f}e6*tw)*wnd)/mean(wnd)
  let togo = -10*log10(4*(re^2 + im^2))
  set p = $curplot
  setplot const
  let togo = {$p}.togo
  if abs(togo) > 3
    echo "Error: vswr: the record at $f MHz lies over 3 dB from +10 dBm"
    quit 1
  end
  let adrv = adrv * 10^(togo/20)
  print adrv togo
* ---- the mismatch record ----
  alterparam amp = $&adrv
  alterparam t50 = 100n
  reset
* written from 40 ns: the 50 ohm stretch's last 60 ns, which post.py reads
  tran $&tmax 580n 40n
  wrdata vswr_{$f}.dat $vecs
  destroy all
end
.endc
.end

* hold: RF present while the stage is held (design review X3). An integrator
* may leave the tone on while rel is low: at power-up, before the search ends,
* or during a recalibration (cal_en) while transmitting. While held, g is
* clamped to gnd (xs2 in pa_bias) and the driver is muted (xmute pulls its
* bias chain to gnd), so the stage gate sees the tone only through the muted
* followers' overlap capacitance; the cascode holds the nfet_01v8 drains near
* vcas less the cascode's threshold, the highest they sit at DC.
*
* The trim code is searched on the circuit's own comparator (as in compress),
* then each record starts from the held operating point with the tone on
* (hold = 1 in the fixture: rel low), releases at trel and holds again at
* thold2 (a recalibration while transmitting), at 868 and 434 MHz and at the
* rated drive (+2 dBm available, past the drive for +10 dBm out at every
* corner) and the rated overdrive (+6 dBm available). The first held stretch
* starts at the held operating point, where the drains already sit at their
* held DC level, so 70 ns of tone give the held peaks and a 23 ns window of
* held output power. Released, the driver comes back as its bias chain
* recharges (100 uA into about 11 pF, 2 V): the output reaches its full level
* 150-200 ns after the release (ff, 85 C), so the stage transmits for 200 ns,
* whose last 23 ns give the full-drive peaks and output power at the rated
* drive and overdrive; 40 ns after the second hold show its transient (the
* drains then rise towards the held level already read in the first stretch).
* benches/meas/post.py (hold) reads every unit's nfet_01v8 drain (s1..s24,
* rs..rs6) against the gates g and vg, and the output power held and
* released. Steps: at most 25 ps at 868 MHz and 50 ps at 434 MHz (46 points
* a period).
.include fixture.inc
.param amp=0.398 fsig=868e6
vsig src 0 dc 0 sin(0 {2*amp} {fsig})
rsig src rfin 50
rload rfout 0 50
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
alterparam hold = 1
alterparam trel = 70e-9
alterparam thold2 = 270e-9
save v(rfout) v(rel) v(xtop.g) v(xtop.vg) v(xtop.drain) v(xtop.vcas) v(xtop.xcore.s1) v(xtop.xcore.s2) v(xtop.xcore.s3) v(xtop.xcore.s4) v(xtop.xcore.s5) v(xtop.xcore.s6) v(xtop.xcore.s7) v(xtop.xcore.s8) v(xtop.xcore.s9) v(xtop.xcore.s10) v(xtop.xcore.s11) v(xtop.xcore.s12) v(xtop.xcore.s13) v(xtop.xcore.s14) v(xtop.xcore.s15) v(xtop.xcore.s16) v(xtop.xcore.s17) v(xtop.xcore.s18) v(xtop.xcore.s19) v(xtop.xcore.s20) v(xtop.xcore.s21) v(xtop.xcore.s22) v(xtop.xcore.s23) v(xtop.xcore.s24) v(xtop.xcore.rs) v(xtop.xcore.rs2) v(xtop.xcore.rs3) v(xtop.xcore.rs4) v(xtop.xcore.rs5) v(xtop.xcore.rs6) i(vsddpa)
foreach f 868 434
  foreach p 2 6
    alterparam fsig = {$f}e6
    let a = sqrt(0.1*10^($p/10))
    alterparam amp = $&a
    let step = 25e-12 * 868 / {$f}
    reset
    tran 20p 310n 0 $&step
    wrdata hold_{$f}_{$p}.dat v(rfout) v(rel) v(xtop.g) v(xtop.vg) v(xtop.drain) v(xtop.vcas) v(xtop.xcore.s1) v(xtop.xcore.s2) v(xtop.xcore.s3) v(xtop.xcore.s4) v(xtop.xcore.s5) v(xtop.xcore.s6) v(xtop.xcore.s7) v(xtop.xcore.s8) v(xtop.xcore.s9) v(xtop.xcore.s10) v(xtop.xcore.s11) v(xtop.xcore.s12) v(xtop.xcore.s13) v(xtop.xcore.s14) v(xtop.xcore.s15) v(xtop.xcore.s16) v(xtop.xcore.s17) v(xtop.xcore.s18) v(xtop.xcore.s19) v(xtop.xcore.s20) v(xtop.xcore.s21) v(xtop.xcore.s22) v(xtop.xcore.s23) v(xtop.xcore.s24) v(xtop.xcore.rs) v(xtop.xcore.rs2) v(xtop.xcore.rs3) v(xtop.xcore.rs4) v(xtop.xcore.rs5) v(xtop.xcore.rs6) i(vsddpa)
  end
end
.endc
.end

* pae: power-added efficiency at +10 dBm of fundamental at 868 MHz, with the
* input power subtracted and every supply counted (vdd, vddpa, vcore).
* Trim code from the circuit's own comparator, then two drives that bracket
* +10 dBm; benches/meas/post.py interpolates Pin and Pdc at +10 dBm.
.include fixture.inc
.param amp=0.01 fsig=868e6
vsig src 0 dc 0 ac 1 sin(0 {2*amp} {fsig})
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
* ---- release and drive, placed as in compress (whose comments give the
* reasons): an AC analysis at the released operating point gives alin, the
* drive for +10 dBm if the small-signal gain held; a first record at alin, a
* second moved by 1.5 togo + 0.1 dB in the direction of +10 dBm; post.py
* interpolates Pin and Pdc between the two. A small-signal record and three
* records at -1, 0 and +1 dB from alin simulated 1.7 times as much time
* (0.91 against 0.54 us). ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
alterparam amp = 0
reset
ac lin 3 867e6 869e6
let hmag = abs(v(rfout))
let alin = 0.5 / hmag[1]
set p = $curplot
setplot const
let adrv = {$p}.alin
if adrv < 0.1
  echo "Error: pae: small-signal gain out of range"
  quit 1
end
if adrv > 0.6
  echo "Error: pae: small-signal gain out of range"
  quit 1
end
foreach rec 1 2
  alterparam amp = $&adrv
  reset
* three windows of 20 periods (23.0 ns) after 195 ns of tone (the replica
* loop's recovery, as in compress); post.py reads each figure with its
* settling estimate (design review W1)
  tran 10p 270n 195n
  wrdata pae_{$rec}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
  linearize v(rfout)
  let tw = time
  let vo = v(rfout)
  let wnd = tw gt (tw[length(tw)-1] - 20/868e6)
  let re = mean(vo*cos(6.283185307*868e6*tw)*wnd)/mean(wnd)
  let im = mean(vo*sin(6.283185307*868e6*tw)*wnd)/mean(wnd)
  let togo = -10*log10(4*(re^2 + im^2))
  set p = $curplot
  setplot const
  let togo = {$p}.togo
  if abs(togo) > 3
    echo "Error: pae: the record lies over 3 dB from +10 dBm"
    quit 1
  end
  if togo > 0
    let adrv = adrv * 10^((1.5*togo + 0.1)/20)
  else
    let adrv = adrv * 10^((1.5*togo - 0.1)/20)
  end
end
.endc
.end

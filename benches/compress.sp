* compress: gain at the drive giving +10 dBm of fundamental at 434 and 895 MHz,
* against the small-signal gain; drain minimum and 2nd harmonic; supply power.
* The trim code is searched on the circuit's own comparator (the SAR of the
* logic, bit by bit in DC), then the stage is released; an AC analysis gives
* the small-signal gain, and two driven records through 50 ohm bracket
* +10 dBm; benches/meas/post.py reads the records, interpolates the drive for
* +10 dBm and prints the figures.
.include fixture.inc
.param amp=0.01 fsig=434e6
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
* ---- release and drive. An AC analysis at the released operating point
* (433-435 or 894-896 MHz; the generator's EMF is 1 V) gives the small-signal
* transfer H to rfout and with it alin = 0.5 / |H|, the drive (amp, the
* amplitude into a matched load) that would give +10 dBm (1 V peak at rfout)
* if that gain held. The first record runs at alin; its fundamental at rfout
* over the last 20 periods (a projection on the record resampled at 10 ps)
* leaves 'togo' dB to +10 dBm, and the second record runs at a drive moved
* by 1.5 togo + 0.1 dB in togo's direction: with the gain's slope above 0.6
* dB/dB (it is near 1, 6-7 dB under P1dB) the two bracket +10 dBm, under 1 dB
* apart (0.74 dB at tt, 434 MHz), and post.py interpolates between them
* (a pair that does not bracket fails there). The small-signal gain is the
* AC analysis's; a -20 dBm record read 0.01 dB more at tt (11.629 against
* 11.620 dB at 434 MHz, 11.752 against 11.742 dB at 895 MHz), so dev434 and
* dev895 read 0.01 dB more than they did from it. A small-signal record, then three
* records at -1, 0 and +1 dB from alin, simulated 1.8 times as much time
* (1.92 against 1.08 us a corner). ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
foreach f 434 895
  alterparam fsig = {$f}e6
  alterparam amp = 0
  reset
  let flo = {$f}e6 - 1e6
  let fhi = {$f}e6 + 1e6
  ac lin 3 $&flo $&fhi
  let hmag = abs(v(rfout))
  wrdata compress_{$f}_ac.dat hmag
  let alin = 0.5 / hmag[1]
  set p = $curplot
  setplot const
  let adrv = {$p}.alin
  if adrv < 0.1
    echo "Error: compress: small-signal gain out of range at $f MHz"
    quit 1
  end
  if adrv > 0.6
    echo "Error: compress: small-signal gain out of range at $f MHz"
    quit 1
  end
  foreach rec 1 2
    alterparam amp = $&adrv
    reset
*   three windows of whole periods (10 at 434 MHz, 20 at 895 MHz: 23.0 and
*   22.3 ns) that post.py reads each figure over, with its settling estimate
*   (design review W1), after 195 ns of tone (the replica loop's recovery
*   from the stage gate's and cascode's charge when the tone starts)
    tran 10p 270n 195n
    wrdata compress_{$f}_{$rec}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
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
      echo "Error: compress: the record at $f MHz lies over 3 dB from +10 dBm"
      quit 1
    end
    if togo > 0
      let adrv = adrv * 10^((1.5*togo + 0.1)/20)
    else
      let adrv = adrv * 10^((1.5*togo - 0.1)/20)
    end
  end
end
.endc
.end

* compress: gain at the drive giving +10 dBm of fundamental at 434 and 895 MHz,
* against the small-signal gain; drain minimum and 2nd harmonic; supply power.
* The trim code is searched on the circuit's own comparator (the SAR of the
* logic, bit by bit in DC), then the stage is released and driven through
* 50 ohm with a sweep of levels; benches/meas/post.py reads the records,
* interpolates the drive for +10 dBm and prints the figures.
.include fixture.inc
.param amp=0.01 fsig=434e6
vsig src 0 dc 0 sin(0 {2*amp} {fsig})
rsig src rfin 50
rload rfout 0 50
.control
set wr_vecnames
set wr_singlescale
* ---- trim search: set each bit MSB first, keep it unless I_b > I_ref ----
let trim = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alterparam c{$bit} = 1
  reset
  op
  if v(cmp) > 0.5*v(vcore)
    alterparam c{$bit} = 0
  else
    let trim = trim + weight
  end
  let weight = weight / 2
end
print trim
* ---- release and drive: available power -20, -6 .. +1 dBm (amp = sqrt(2 x 50 x P));
* +10 dBm of output falls between -4.3 dBm (ff, -40 C) and -0.8 dBm (ff, 85 C) ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
foreach f 434 895
  alterparam fsig = {$f}e6
  foreach a 0.0316 0.158 0.2 0.224 0.251 0.282 0.316 0.355
    alterparam amp = $a
    reset
*   three windows of whole periods (10 at 434 MHz, 20 at 895 MHz: 23.0 and 22.3 ns)
*   after 195 ns of tone: the replica loop takes 100-200 ns to recover from the
*   stage gate's charge when the tone starts; post.py refuses a figure still
*   moving (design review W1)
    tran 10p 270n 195n
    wrdata compress_{$f}_{$a}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
  end
end
.endc
.end

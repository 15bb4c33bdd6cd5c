* pae: power-added efficiency at +10 dBm of fundamental at 868 MHz, with the
* input power subtracted and every supply counted (vdd, vddpa, vcore).
* Trim code from the circuit's own comparator, then a sweep of drive around
* +10 dBm; benches/meas/post.py interpolates Pin and Pdc at +10 dBm.
.include fixture.inc
.param amp=0.01 fsig=868e6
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
* ---- release and drive: available power -6 .. +1 dBm; +10 dBm of output falls
* between -4.3 dBm (ff, -40 C) and -0.6 dBm (ff, 85 C) ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
foreach a 0.158 0.2 0.224 0.251 0.282 0.316 0.355
  alterparam amp = $a
  reset
* three windows of 20 periods (23.0 ns) after 195 ns of tone (the replica loop's
* recovery, as in compress); post.py refuses a figure still moving (design
* review W1)
  tran 10p 270n 195n
  wrdata pae_{$a}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
end
.endc
.end

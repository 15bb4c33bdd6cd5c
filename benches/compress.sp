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
* ---- release and drive. The small-signal record (available power -20 dBm,
* amp = 0.0316 V; amp = sqrt(2 x 50 x P)) gives the gain, and with it alin,
* the drive that would give +10 dBm (1 V peak at rfout) if that gain held;
* alin is then run at -1, 0 and +1 dB. At +10 dBm the gain is within 1 dB of
* its small-signal value wherever the row can pass, so two of the three
* bracket +10 dBm and post.py interpolates between them (a drive that does
* not bracket it fails there). alin is read from the small-signal record's
* peaks: at -6..-9 dBm out the harmonics are 25-30 dB down, a 0.3 dB error at
* most. A fixed sweep of eight levels (-20, -6 .. +1 dBm) ran twice as long
* for the same two records around +10 dBm: 21 min a corner at tt, against the
* 30 minutes a bench may take. ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
foreach f 434 895
  alterparam fsig = {$f}e6
  alterparam amp = 0.0316
  reset
*   three windows of whole periods (10 at 434 MHz, 20 at 895 MHz: 23.0 and 22.3 ns)
*   that post.py reads each figure over, with its settling estimate (design
*   review W1): the small-signal record after 80 ns of tone (at -20 dBm the
*   bias hardly moves; the driver's gate feed and the network settle in tens of
*   ns), the driven records after 195 ns (the replica loop's recovery from the
*   stage gate's and cascode's charge when the tone starts)
  tran 10p 150n 75n
  wrdata compress_{$f}_ss.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
  let vo = v(rfout)
  let alin = 0.0316 * 2 / (vecmax(vo) - vecmin(vo))
  set p = $curplot
  setplot const
  let alin = {$p}.alin
  if alin < 0.1
    echo "Error: compress: small-signal gain out of range at $f MHz"
    quit 1
  end
  if alin > 0.6
    echo "Error: compress: small-signal gain out of range at $f MHz"
    quit 1
  end
  foreach db -1 0 1
    let adrv = alin * 10^($db/20)
    alterparam amp = $&adrv
    reset
    tran 10p 270n 195n
    wrdata compress_{$f}_{$db}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
  end
end
.endc
.end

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
* ---- release and drive: a small-signal record (amp = 0.0316 V, -20 dBm
* available) gives alin, the drive for +10 dBm (1 V peak at rfout) if the
* gain held, which is then run at -1, 0 and +1 dB; two of them bracket +10 dBm
* (as in compress, whose comments give the reasons), and post.py interpolates
* Pin and Pdc between them. The small-signal record is not read for PAE. A
* fixed sweep of seven levels (-6 .. +1 dBm) ran 1.75 times as long. ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
alterparam amp = 0.0316
reset
* the small-signal record only places the drive: 100 ns, of which the last 75 ns
* are kept (post.py measures every record over three windows of 23.0 ns, and
* judges the settling only of the two records that PAE is read from)
tran 10p 100n 25n
wrdata pae_ss.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
let vo = v(rfout)
let alin = 0.0316 * 2 / (vecmax(vo) - vecmin(vo))
set p = $curplot
setplot const
let alin = {$p}.alin
if alin < 0.1
  echo "Error: pae: small-signal gain out of range"
  quit 1
end
if alin > 0.6
  echo "Error: pae: small-signal gain out of range"
  quit 1
end
foreach db -1 0 1
  let adrv = alin * 10^($db/20)
  alterparam amp = $&adrv
  reset
* three windows of 20 periods (23.0 ns) after 195 ns of tone (the replica loop's
* recovery, as in compress); post.py reads each figure with its settling
* estimate (design review W1)
  tran 10p 270n 195n
  wrdata pae_{$db}.dat v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
end
.endc
.end

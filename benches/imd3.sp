* imd3: two tones at 860 and 880 MHz, each at 0 dBm at the output; third-order
* products at 840 and 900 MHz, the worse against the weaker tone (dBc).
* The two sources in series make one 50 ohm generator. A short small-signal
* record places the drive (as compress and pae do); then records of 300 ns at
* that drive and 1 dB either side. post.py reads the last 50 ns (whole periods
* of every 20 MHz-spaced tone), the tones also over the two 50 ns before it to
* refuse an unsettled record, and interpolates the drive for 0 dBm a tone.
.include fixture.inc
.param amp=0.01
vsig  src  mid 0 sin(0 {2*amp} 860e6)
vsig2 mid  0   0 sin(0 {2*amp} 880e6)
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
* ---- release and drive. The small-signal record (each tone -30 dBm
* available, amp = 0.01 V) gives alin, the drive for 0 dBm a tone (0.316 V
* peak each at rfout) if the small-signal gain held: two equal tones swing
* rfout by 4 x their amplitude peak to peak, read over 85 ns, more than one
* 50 ns beat. alin is then run at -1, 0 and +1 dB; at 0 dBm a tone the gain
* is within a few tenths of a dB of its small-signal value wherever the row
* can pass, so two of the three bracket 0 dBm and post.py interpolates between
* them (a drive that does not bracket it fails there). The small-signal
* record gives no figure; a fixed sweep of five levels (-16 .. -8 dBm
* available) ran 1.5 times as long. ----
alterparam relon = 1
save v(rfout)
alterparam amp = 0.01
reset
tran 10p 130n 45n
let vo = v(rfout)
let alin = 0.01 * 4 * 0.3162 / (vecmax(vo) - vecmin(vo))
set p = $curplot
setplot const
let alin = {$p}.alin
if alin < 0.02
  echo "Error: imd3: small-signal gain out of range"
  quit 1
end
if alin > 0.3
  echo "Error: imd3: small-signal gain out of range"
  quit 1
end
foreach db -1 0 1
  let adrv = alin * 10^($db/20)
  alterparam amp = $&adrv
  reset
* three windows of 50 ns (whole periods of every tone 20 MHz apart) after 150 ns
* of tone (saved from 145 ns: ngspice's first saved point lies just after the
* start); post.py refuses a tone still moving (design review W1)
  tran 10p 300n 145n
  wrdata imd3_{$db}.dat v(rfout)
end
.endc
.end

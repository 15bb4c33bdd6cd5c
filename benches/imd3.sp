* imd3: two tones at 860 and 880 MHz, each at 0 dBm at the output; third-order
* products at 840 and 900 MHz, the worse against the weaker tone (dBc).
* The two sources in series make one 50 ohm generator. Records of 300 ns;
* post.py reads the last 50 ns (whole periods of every 20 MHz-spaced tone),
* the tones also over the two 50 ns before it to refuse an unsettled record,
* and interpolates the drive for 0 dBm a tone.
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
* ---- release and drive: each tone -16 .. -8 dBm available ----
alterparam relon = 1
save v(rfout)
foreach a 0.05 0.0631 0.0794 0.1 0.126
  alterparam amp = $a
  reset
* three windows of 50 ns (whole periods of every tone 20 MHz apart) after 150 ns
* of tone (saved from 145 ns: ngspice's first saved point lies just after the
* start); post.py refuses a tone still moving (design review W1)
  tran 10p 300n 145n
  wrdata imd3_{$a}.dat v(rfout)
end
.endc
.end

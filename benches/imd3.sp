* imd3: two tones at 860 and 880 MHz, each at 0 dBm at the output; third-order
* products at 840 and 900 MHz, the worse against the weaker tone (dBc).
* The two sources in series make one 50 ohm generator. An AC analysis places
* the drive (as in compress and pae); then two records of 300 ns that bracket
* 0 dBm for the weaker tone. post.py reads the last 50 ns (whole periods of
* every 20 MHz-spaced tone), the tones also over the two 50 ns before it to
* refuse an unsettled record, and interpolates the drive for 0 dBm a tone.
.include fixture.inc
.param amp=0.01
vsig  src  mid dc 0 ac 1 sin(0 {2*amp} 860e6)
vsig2 mid  0   0 sin(0 {2*amp} 880e6)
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
* (860, 870 and 880 MHz; EMF 1 V) gives each tone's transfer to rfout, and
* alin = 0.3162 / (2 x the lesser |H|), the drive (each tone's amplitude into a
* matched load) for 0 dBm of the weaker tone (0.3162 V peak) if the
* small-signal gain held. The first record runs at alin; the weaker tone's
* power at rfout over the last 50 ns leaves 'togo' dB to 0 dBm, and the
* second record runs at a drive moved by 1.5 togo + 0.1 dB in togo's
* direction, as in compress: the two bracket 0 dBm and post.py interpolates
* between them (a pair that does not bracket fails there). A short two-tone
* record, then three records at -1, 0 and +1 dB from alin, simulated 1.7
* times as much time (1.03 against 0.60 us). ----
alterparam relon = 1
save v(rfout)
alterparam amp = 0
reset
ac lin 3 860e6 880e6
let hmag = abs(v(rfout))
let hmin = hmag[0]
if hmag[2] < hmin
  let hmin = hmag[2]
end
let alin = 0.3162 / (2 * hmin)
set p = $curplot
setplot const
let adrv = {$p}.alin
if adrv < 0.02
  echo "Error: imd3: small-signal gain out of range"
  quit 1
end
if adrv > 0.3
  echo "Error: imd3: small-signal gain out of range"
  quit 1
end
foreach rec 1 2
  alterparam amp = $&adrv
  reset
* three windows of 50 ns (whole periods of every tone 20 MHz apart) after 150 ns
* of tone (saved from 145 ns: ngspice's first saved point lies just after the
* start); post.py refuses a tone still moving (design review W1)
  tran 10p 300n 145n
  wrdata imd3_{$rec}.dat v(rfout)
  linearize v(rfout)
  let tw = time
  let vo = v(rfout)
  let wnd = tw gt (tw[length(tw)-1] - 50n)
  let re1 = mean(vo*cos(6.283185307*860e6*tw)*wnd)/mean(wnd)
  let im1 = mean(vo*sin(6.283185307*860e6*tw)*wnd)/mean(wnd)
  let re2 = mean(vo*cos(6.283185307*880e6*tw)*wnd)/mean(wnd)
  let im2 = mean(vo*sin(6.283185307*880e6*tw)*wnd)/mean(wnd)
  let pk2 = 4*(re1^2 + im1^2)
  if 4*(re2^2 + im2^2) < pk2
    let pk2 = 4*(re2^2 + im2^2)
  end
  let togo = -10*log10(pk2/0.1)
  set p = $curplot
  setplot const
  let togo = {$p}.togo
  if abs(togo) > 3
    echo "Error: imd3: the record lies over 3 dB from 0 dBm a tone"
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

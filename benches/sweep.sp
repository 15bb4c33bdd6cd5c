* sweep: the whole amplifier against available power at 430, 434, 440, 860,
* 868, 895 and 930 MHz, from -12 dBm until the fundamental at rfout is 2 dB
* under the small-signal gain, for the datasheet's curves and the
* transistors' P1dB (`make sweeps`; no row reads it, so `signoff run` does
* not run it). docs/sweeps.py reads the records with the RF benches' own
* reading (benches/meas/post.py: three windows, settling estimate) and
* writes docs/sweeps.md.
* The trim code is searched on the circuit's own comparator (the SAR of the
* logic, bit by bit in DC, as in the compress bench), then the stage is
* released. At each frequency an AC analysis (f +- 1 MHz; the generator's EMF
* is 1 V) gives the small-signal transfer to rfout, written as
* sweep_<MHz>_ac.dat; then one record a drive level, sweep_<MHz>_<n>.dat,
* with what PAE needs: the source, rfin and its current, rfout, every supply
* and its current; and the drain, the main gate and an nfet_01v8 drain (s1)
* for their peaks (design review R8).
* Drive levels (available power, 50 ohm source): -12, -8, -4 and 0 dBm, then
* 1 dB steps. A frequency ends after the first record whose fundamental,
* read here over its last 20 periods, is 2 dB or more under the small-signal
* gain (compressed), or whose drain peaks at 6.5 V or more (the drain limit:
* the g5v0d10v5 cascode's peak in the architecture's budgets), or at +16 dBm
* available (a sweep that stops there without either has failed: docs/sweeps.py
* says so). The control section prints, a frequency, the reason it stopped.
* fmhz = 0 runs all seven frequencies in one run (about 1.5-2 hours at tt);
* fmhz = one of them runs that one alone, as `make sweeps` does (signoff's
* --at, two runs at a time).
.include fixture.inc
.param amp=0.01 fsig=434e6 fmhz=0
.csparam fmhz = {fmhz}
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
* ---- release, then each frequency ----
alterparam relon = 1
save v(src) v(rfin) v(rfout) v(xtop.drain) v(xtop.g) v(xtop.xcore.s1) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
if fmhz = 0
  set flist = ( 430 434 440 860 868 895 930 )
else
  let fsel = fmhz
  set flist = "$&fsel"
end
foreach f $flist
  alterparam fsig = {$f}e6
  alterparam amp = 0
  reset
  let flo = {$f}e6 - 1e6
  let fhi = {$f}e6 + 1e6
  ac lin 3 $&flo $&fhi
  let hmag = abs(v(rfout))
  wrdata sweep_{$f}_ac.dat hmag
  let gss = 20*log10(2*hmag[1])
  set p = $curplot
  setplot const
  let gss = {$p}.gss
  if gss < 0
    echo "Error: sweep: small-signal gain under 0 dB at $f MHz"
    quit 1
  end
  let pav = -12
  let n = 0
  let stop = 0
  while stop = 0
*   amp: the amplitude into a matched load, pav dBm = amp^2 / (2 x 50 ohm)
    let adrv = sqrt(0.1)*10^(pav/20)
    alterparam amp = $&adrv
    reset
*   three windows of 10 (430-440 MHz) or 19-21 periods (860-930 MHz), 22-23
*   ns, after 195 ns of tone, as in the compress bench (design review W1)
    tran 10p 270n 195n
    set rec = "$&n"
    wrdata sweep_{$f}_{$rec}.dat v(src) v(rfin) v(rfout) v(xtop.drain) v(xtop.g) v(xtop.xcore.s1) i(vsig) v(vdd) v(vddpa) v(vcore) i(vsdd) i(vsddpa) i(vscore)
    linearize v(rfout) v(xtop.drain)
    let dpk = vecmax(v(xtop.drain))
    let tw = time
    let vo = v(rfout)
    let wnd = tw gt (tw[length(tw)-1] - 20/{$f}e6)
    let re = mean(vo*cos(6.283185307*{$f}e6*tw)*wnd)/mean(wnd)
    let im = mean(vo*sin(6.283185307*{$f}e6*tw)*wnd)/mean(wnd)
    let pout = 10 + 10*log10(4*(re^2 + im^2))
    set p = $curplot
    setplot const
    let pout = {$p}.pout
    let dpk = {$p}.dpk
    let comp = gss - (pout - pav)
    echo sweep: $f MHz, record $rec: available $&pav dBm, output $&pout dBm, compression $&comp dB, drain peak $&dpk V
    if comp >= 2
      echo sweep: $f MHz ends compressed: $&comp dB at $&pav dBm available
      let stop = 1
    end
    if dpk >= 6.5
      echo sweep: $f MHz ends at the drain limit: $&dpk V at $&pav dBm available
      let stop = 1
    end
    if pav >= 16
      echo sweep: $f MHz ends at the last level, +16 dBm available, neither compressed nor at the drain limit
      let stop = 1
    end
    if pav < 0
      let pav = pav + 4
    else
      let pav = pav + 1
    end
    let n = n + 1
  end
end
.endc
.end

* drift: the stage's quiescent current at the held trim code over temperature
* and supply (design review V2, W2; the architecture's Budgets, "Iq drift at
* the held code").
* The trim code is searched on the circuit's own comparator at the corner's
* temperature and supply (the SAR of the logic, bit by bit in DC, as in the
* compress bench), the stage is released, and the code is held while the
* temperature steps over -40..85 C at each end of the supply (3.0 and 3.6 V,
* both vdd and vddpa). DC only: no RF drive, input and output on 50 ohm.
* Iq is the current drawn from vddpa (the main stage alone).
* Figures:
*   trim           the code found (0..63; 0 or 63 means the search ran out of range)
*   iq_cal_ma      Iq at the calibration point (the corner's temperature and supply), mA
*   iq_drift_pct   worst |Iq / 12 mA - 1| over both sweeps, % (calibration error included)
*   iq_span_pct    (largest - smallest Iq) over both sweeps against iq_cal_ma, %: the drift alone
* Checks that void the run (an "Error:" line, no figure printed, exit 1): an
* operating point of the search that failed or whose comparator output is not
* clearly high or low (a metastable solution), a released operating point that
* failed or lacks the stage's current (under half or over twice 12 mA), and a
* temperature point that made no operating point.
* No meas is used: the figures come from whole vectors (vecmax, vecmin).
* Every result is copied into the const plot, which outlives the analyses'
* plots; each copy is preset to an impossible value, so an analysis that made
* no plot leaves that value and fails its check.
.include fixture.inc
rsig rfin 0 50
rload rfout 0 50
.control
set wr_vecnames
let fail = 0
* ---- trim search: set each bit MSB first, keep it unless I_b > I_ref; each
* operating point sets the nodesets for the next (benches/nodeset.inc) ----
let trim = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alterparam c{$bit} = 1
  reset
  let cmpfrac = -1
  op
  let frac = v(cmp)/v(vcore)
  * the nodesets (benches/nodeset.inc) from this operating point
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
  set p = $curplot
  setplot const
  let cmpfrac = {$p}.frac
  if cmpfrac < -0.5
    echo "Error: drift: no operating point at bit $bit"
    let fail = 1
  end
  if cmpfrac > 0.2
    if cmpfrac < 0.8
      echo "Error: drift: comparator undecided at bit $bit"
      let fail = 1
    end
  end
  if cmpfrac > 0.5
    alterparam c{$bit} = 0
  else
    let trim = trim + weight
  end
  let weight = weight / 2
end
* ---- release, then the calibration point ----
alterparam relon = 1
reset
let iq_cal_ma = -1
op
let iq = -i(vsddpa)*1e3
set p = $curplot
setplot const
let iq_cal_ma = {$p}.iq
if iq_cal_ma < 6
  echo "Error: drift: released operating point without the stage's current"
  let fail = 1
end
if iq_cal_ma > 24
  echo "Error: drift: released operating point with twice the stage's current"
  let fail = 1
end
* ---- code held: temperature sweeps at 3.0 and 3.6 V, 25 C steps (6 points) ----
* Each point is a one-point `dc temp` (an operating point at that device
* temperature; `option temp` in a control section moves no device), which
* starts from the nodesets of the point before it (benches/nodeset.inc); the
* first point of each supply from an operating point at the corner's
* temperature and that supply. (A `dc temp` sweep starts every point from
* scratch, where Newton fails and gmin stepping takes about 1.9 s a point:
* ff_hot 13 fallbacks in a run, 4 this way; docs/design-notes.md.) Iq over temperature is a bow whose extremes
* lie at the ends or, where the tilt is small, at its vertex: with a bow of
* 0.7% over the range, a vertex 12.5 C from the nearest point reads at most
* 0.03% low, against the 0.2% margin of the tightest row. At tt, on the same
* netlist: iq_drift_pct 1.4281% with 5 C, 12.5 C and 25 C steps; iq_span_pct
* 0.904%, 0.902% and 0.891%.
* Each curve is written for the datasheet's plot (docs/datasheet.py):
* drift_3.0.dat and drift_3.6.dat, temperature (C) and Iq (mA).
let iqmax = iq_cal_ma
let iqmin = iq_cal_ma
* the temperatures, filled in by the loop below from its own list
let tdeg = vector(6)*0
setscale tdeg
foreach vs 3.0 3.6
  let k = 0
  let iqt = vector(6)*0 - 1
  alterparam vdd = $vs
  reset
  op
  foreach tc -40 -15 10 35 60 85
    * the nodesets (benches/nodeset.inc) from the last operating point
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
    reset
    set before = $curplot
    dc temp $tc $tc 1
    set p = $curplot
    * a point that made no plot leaves the preset -1 in iqt
    strcmp same $p $before
    if $same ne 0
      let iq = -i(vsddpa)*1e3
      setplot const
      let iqt[k] = {$p}.iq
      setplot $p
    end
    setplot const
    let tdeg[k] = $tc
    let k = k + 1
    setplot $p
  end
  setplot const
  if vecmin(iqt) < 0
    echo "Error: drift: a temperature point at $vs V made no operating point"
    let fail = 1
  else
    if vecmax(iqt) > iqmax
      let iqmax = vecmax(iqt)
    end
    if vecmin(iqt) < iqmin
      let iqmin = vecmin(iqt)
    end
  end
  wrdata drift_{$vs}.dat iqt
end
if fail > 0
  echo "Error: drift: run void, no figure"
  quit 1
end
let errhi = abs(iqmax/12 - 1)*100
let errlo = abs(iqmin/12 - 1)*100
let iq_drift_pct = errhi
if errlo > errhi
  let iq_drift_pct = errlo
end
let iq_span_pct = (iqmax - iqmin)/iq_cal_ma*100
print trim
print iq_cal_ma
print iq_drift_pct
print iq_span_pct
.endc
.end

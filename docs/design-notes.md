# Design notes: failures met, with cause and fix

Each entry: what failed, why, what changed. Figures name the run that showed them.

## The driver

### Small-signal gain short of its budget
- Seen: scratch AC run of pa_driver + pa_core + the first network estimate at tt,
  868 MHz: transducer gain 11.8 dB against the 13 dB budget (architecture, Budgets).
- Cause: the follower (W = 400 um at 3 mA) loses 0.71 to body effect and its own
  output resistance, and its input capacitance takes 8% at the 4 pF coupling cap.
- Fix: follower W = 800 um (gm/Id up at the same 3 mA), coupling cap 8 pF: 12.4 dB.
  The remaining 0.6 dB costs about 0.2 points of PAE (input power is 0.6 mW of
  the 10 mW output); the budget line stays open in the datasheet.

### Small-signal gain over the corners
- Seen: `signoff run signoff/pa.toml` (compress bench, schematic): 9.0 dB at
  434 MHz and 9.4 dB at 895 MHz at ff, 85 C; 12.2 and 12.9 dB at ff, -40 C.
- Cause: at the calibrated 12 mA the stage's gm falls with mobility when hot,
  and the follower's body effect and the stage gate's division do not change.
- Fix so far: none in the circuit; the system bench states its drive (+2 dBm)
  for the lowest-gain corner, and every row holds (function 11.1 dBm, PAE
  10.4% at ff_hot). The 11/13 dB budget lines stay open.

### PAE margin too thin: the driver's standing current
- Seen: scratch runs at ff, 85 C, 3.6 V, 868 MHz, records settled (300 ns,
  last 20 periods), PAE interpolated at +10 dBm (schematic): 10.47% with the
  3 mA follower; supply power 84.3 mW, of which the follower 10.8 mW, input
  power 1.18 mW (small-signal gain 9.4 dB). Design review V3 asked for 11%
  worst before drawing.
- Cause: the follower's current sink must carry the peak of the stage gate's
  discharging current, so its standing current was set by the peak load
  current; the follower's body effect and the Cc2 / stage-gate divider (9.1 pF
  against about 2 pF) lost another 3 dB of gain, paid for in input power.
- Attempts (same runs): follower at 2.0 mA: 10.70%; 2.4 mA: 10.67%; follower
  in an isolated p-well (body = source): small-signal gain +1.4 dB, 10.65%;
  that plus Cc2 doubled and 2.4 mA: small-signal gain 12.7 dB but 2.5 dB of
  compression at +10 dBm (the 2.4 mA sink cannot discharge the larger load):
  gain flatness fails. The Iq target lowered to 10 and 8 mA (scratch, feed
  ratio only) gave 10.71% and 10.79%: the gain lost (1 and 2.2 dB) costs as
  much input power as the stage saves.
- Fix: a complementary (class-AB) source follower, NMOS from vdd (body on
  gnd) and PMOS to gnd (own n-well, body = source), gates AC-coupled from rfin
  and biased by a 1/8 chain fed with the 100 uA of ibias: 0.88-1.07 mA
  standing over the corners (the output NMOS sees more drain voltage than its
  copy), peaks of several mA each way; Cc2 18.2 pF. At ff, 85 C: small-signal
  gain 10.7 dB, 0.04 dB of compression at +10 dBm, input 0.86 mW, supply
  79.7 mW, PAE 11.47% (scratch benches, schematic core, bias as of the
  settling changes); 11.30% on the extracted core.
- An NMOS in an isolated p-well, with the kit's p-well-to-deep-n-well diode
  modelled, made each RF transient 1.6 to 10 times slower and cost part of
  the gain it won: the NMOS stays on the substrate (0.15-0.45 dB of gain).
- A x12 chain gave 1.7 mA instead of 1.2 mA at ff, 85 C (drain-induced barrier
  lowering at L 0.5 um): ratio 8. A 1440 um PMOS left S11 at -12.7 dB
  (ss, 85 C): 720 um gives -15.75 dB at the same gain.
- Open: pa_bias's driver feed (xmv1) keeps 0.35 V of Vsd at ss, -40 C
  (it needs 0.2 V); Cc2 18.2 pF moves the gate's charge more when a tone
  starts than the 9.1 pF the gate feed was first tuned for.

## The benches

### The pre-calibration run read no stage current
- Seen: the cal bench's second power-up (test mode) gave 12 nA in the stage,
  codes all 0, rel and done low, with no error in the run.
- Cause: the logic's Icarus simulation inside d_cosim cannot be restarted in one
  ngspice run: after `reset` the instance reports that the VVP simulation has
  already run and cannot be reused, and its outputs stay at 0. Two instances in
  one run fail the same way.
- Fix: one ngspice run a power-up. cal and startup are command benches
  (benches/powerup.py) that run each power-up from the same header (the same
  mismatch sample), treat that message as an error, and check that done (cal)
  and rel (test mode) rose before reading a figure.

## The LCL solver and pa_lcl

Failures met while building solver/lcl.tcl and spice/pa_lcl.spice, each with
its cause and fix.

### mult= on cap_mim_m3_1 does not scale the capacitance
- Failure: caught in an AC check in ngspice (kit section tt) before the
  netlist used it: a 30 x 30 um unit read 1.818 pF with mult=2, the same as
  without it; m=2 read 3.636 pF. A C_M drawn as one unit with mult=5 would
  have been a fifth of its value.
- Cause: the kit's subcircuit takes mult only into its mismatch term; its
  capacitor is C = sw_cap_mim_ca (w + dw)(l + dw) whatever mult is.
- Fix: every unit is its own instance (xct1.., xcm1..), which also gives each
  its own mismatch draw. The netlist tests fail on any m= or mult= in pa_lcl.

### A residual test alone accepts a network that does nothing at R_L = Za
- Failure: the first search (no bound on the values) returned, for the
  lossless network at R_L = Za = 50 ohm, a "root" L_B 19 uH, C_T 3e-21 F,
  C_M 3.9 nF, L_M 19 uH with a residual under 1e-12. Without bounds, Newton
  from the 625 starts ends at 371 such points: a line that only approaches
  the trivial network (C_T open, C_M short, coils open). Each passes a check
  of Zi.
- Cause: the LCL network only transforms down; as R_L rises to Za the true
  root runs to C_T -> 0 (1.34 pF at 40 ohm, 0.25 pF at 48 ohm, 17 fF at
  49.9 ohm, lossy design inputs), and at Za the equations are met in the
  limit. Above Za the search finds no root with all four values positive
  (tried at 52, 55, 60 and 70 ohm).
- Fix: the solver refuses R_L >= Za before solving; a start that runs past
  1e4 of a norm is dropped, and a root counts only when all four values lie
  within 1e-3..1e3 of their norms. Tests: the degenerate network passes the
  residual check, and the root search at R_L = Za returns no root.

### The Q form of the published lossy example misses it by up to 1.1%
- Failure: with Q 8 (L_B) and 10 (L_M) at 700 MHz, as the reference states
  for its equation (7), the solve gives L_B 2.437 nH, C_T 19.39 pF,
  C_M 10.28 pF, L_M 7.139 nH: 0.7%, 1.1%, 0.8%, 0.3% from 2.42, 19.6, 10.2,
  7.16, outside 0.5%.
- Cause: the reference's R_M of 2.9 ohm with L_M 7.16 nH is a Q of 10.9 at
  700 MHz, not 10 (its R_B of 1.3 ohm is Q 8.2, within the rounding of 1.3);
  the Q form gives R_B 1.34 and R_M 3.14 ohm. With R_B 1.3 and R_M 2.9 ohm
  given, every value is within 0.21% (L_B 2.415 nH, C_T 19.62 pF,
  C_M 10.21 pF, L_M 7.159 nH). The lossless example is within 0.11%.
- Fix: none in the solver. The tests hold the published values at 0.5% with
  the resistances given and at 2% with the Q's, and state why.

## The calibration chain: pa_cal, pa_dac, pa_comp

Logic (rtl/pa_cal.sv), its d_cosim instance (benches/pa_cal_cosim.inc), the trim
DAC (spice/pa_dac.spice) and the comparator (spice/pa_comp.spice).

### Clock read twice per period through the input bridge
- Seen: in ngspice the SAR decided two bits per clock and pinned the code at 63
  with sat = 1, while the same RTL was right in Icarus alone.
- Cause: adc_bridge with in_low = 0.3 vcore and in_high = 0.7 vcore reports an
  unknown level between the two; a clock edge then reaches Icarus as 0 -> x -> 1,
  which Verilog counts as two rising edges.
- Fix: one threshold, in_low = in_high = vcore/2, for every input of the logic.
  No input can then be unknown, which also keeps x away from cmp.

### Slow tails in the mirror current: trapezoidal integration
- Seen: after a code step the current through the PMOS diode on itrim took
  microseconds to settle (k at code 32 read 1.177 instead of 1.115 after 250 ns),
  although every transistor's own drain current had settled within 10 ns.
- Cause: the source current of the ammeter includes the charge terms of the
  charge-based MOS capacitances; with the default trapezoidal rule and steps up
  to tstop/50 they carried errors of several microamps that decayed slowly. The
  comparator could see the same kind of error.
- Fix: `.options method=gear` and a maximum step of 2 ns in the decks that read
  these currents; the difference then stays below 1 nA. The whole chain
  (cal_chain.cir, tt, I_0 14, 20 and 26 uA) gave the same codes and the same
  settled I_b with the default rule and 5 ns steps, so the error sat mostly in
  the reading; decks that read a current within a few hundred ns of a step
  still need gear.

### DAC units too small for the kit's mismatch
- Seen: W 1 L 8 units varied 2.7% sigma each (100 tt_mm units), which puts 3
  sigma of k at 1.2%, over the half-LSB budget of 0.8%.
- Cause: the kit's Vt mismatch for g5v0d10v5 NMOS is 8.2 mV/sqrt(WL) per device
  (11.6 mV um for a pair), about twice the figure first assumed.
- Fix: L 20 (the longest the models take): 1.0% a unit, 3 sigma of k 0.53% at
  code 0 over 30 samples of the whole DAC, all monotonic.

### Comparator mirror: more width did not buy matching
- Seen: W 16 and W 24, L 20, one device a side, both gave 0.18% sigma of trip
  offset (3 sigma 0.55%, budget 0.5%).
- Cause: at fixed L, more width lowers the overdrive and raises gm/I as fast as
  the area lowers the Vt spread; L cannot go past 20 um in the models.
- Fix: two W 24 L 20 devices in series on each side (L 40 in effect): 0.09-0.11%
  sigma over two sets of 40 samples, decision times unchanged.

### Up-shifter node pulled below ground
- Seen: with L 2 load PMOS, the shifted bit q dipped to -0.5 to -0.7 V at each
  rising code edge, forward-biasing its drain junction.
- Cause: as qb falls, the cross-coupled PMOS on q turns on and draws its channel
  charge from q, after q's pull-down (driven by the fast 1.8 V complement) has
  already let go; the long PMOS had the larger gate charge.
- Fix: L 1 loads (half the charge), W 4 pull-downs kept: the dip is -0.36 V and
  the shifter settles within 1 ns at ss, -40 C, vdd 3.6 V with vcore 1.62 V and
  at ff, -40 C, vdd 3.0 V with vcore 1.98 V. Halving the pull-downs made the
  dip worse (-0.73 V) and was undone.

### A missing logic image passes silently
- Seen: with the .vvp absent, ngspice printed "Unable to open input file" and
  "mismatched XSPICE/co-simulator input counts: 6/0" as warnings, and ran on
  with every output of the logic at 0.
- Cause: d_cosim treats the failed load as a warning.
- Fix: none in the model; every deck of the chain measures the rise of done
  (t_done_us), which fails, and so fails the run, when the logic did not run.

## The bias and replica loop: pa_bias, pa_ota

Failures met while designing the bias, each with its cause and fix. Runs are
scratch decks at the five corners (tt; ss -40/85 C at 3.0 V; ff -40/85 C at
3.6 V) unless noted; the kept decks are benches/loop.sp and tests/cases/bias/.

### Reference held in a false state at ss, -40 C
- Seen: start-up from a 5 us ramp; ss, -40 C settled with ra at 0.65 V, the
  start-up device on and 140 uA in the reference.
- Cause: a strong start-up pull-down (W 1 L 1 on pb) carried the mirror's whole
  current, so ra never reached the threshold of the device meant to switch it off.
- Fix: a weak start-up device (W 1 L 8) and a wider switch-off device (W 10 L 1):
  I_0 = 16.5-24.7 uA at the five corners, start-up off once running.

### Replica loop locked with rep_d at 0.1 V
- Seen: start-up transient; vg at the OTA's limit, rep_d and vref near 0.1 V,
  the OTA's input pair without tail current; recovery took tens of us or never.
- Cause: while vcas was still charging, the OTA drove vg to its limit; when
  vcas came up the replica sank several mA, pulled rep_d down and, through R1,
  pulled vref (a resistive source) down with it, below the OTA's common-mode range.
- Fix: vref driven by a class-AB follower pair (NMOS from vdd, PMOS to gnd), which
  holds it against R1's current in either direction; the loop then recovers
  from any imbalance. A one-sided follower and a floor clamp were tried first:
  both left the loop in a rail-to-rail relaxation cycle.

### Output clamp at 1.5-1.65 V instead of about 1.1 V
- Seen: OTA with its input forced high: vg 1.55 V (tt), 1.65 V (ff, -40 C).
- Cause: the clamp PMOS and its reference diode had their bodies at vdd; with
  sources near 1.2 V the body effect raised their threshold and the reference
  node collapsed to 0 V.
- Fix: both in their own n-wells (body = source). Later the clamp moved to the
  OTA's internal node o2, referenced to a copy of the output follower.

### Loop unstable with the main-gate path on the OTA's output
- Seen: loop gain with the second stage driving vg directly: phase -180 deg at
  2-7 MHz, magnitude flat near 0 dB from 1 to 30 MHz.
- Causes: (1) above about 1 MHz the RC, Rb and main-gate branch loads vg with
  5-20 kohm, so the second stage's gain (and the Miller pole splitting) falls
  to about 1; (2) the nulling resistor (2.5-9.8 kohm) was below 1/gm of the
  second stage, whose current limiter, in triode, halves its gm: a right-half
  plane zero at 2-4 MHz; (3) the first-stage mirror (W 16 L 16) put a pole
  at 3 MHz.
- Fix: an NMOS output follower inside pa_ota (vg no longer loads the Miller
  node); a larger limiter (W 64) and Rz 5.9 kohm, above 1/gm6 at every corner;
  a long-channel pair (gm 14.5 uS) with a smaller mirror (W 12 L 6, pole
  11 MHz); Cc 15.2 pF. Phase margin 72-88 deg, crossover 0.7-3.5 MHz.

### Loop gain measured wrong
- Seen: 7 dB of "DC loop gain" with the loop broken at the OTA's inp by a
  large inductor.
- Cause: inn (vref) stayed connected to rep_d through R1, a second, unbroken
  feedback path through the OTA.
- Fix: Middlebrook's double injection at the OTA output (benches/loop.sp):
  63 dB at 1 kHz, as the hand estimate gives.

### Comparator copy too slow on a plain diode
- Seen: a diode at itrim with 56 units of copies (about 14 pF) settled in
  0.4 us after a DAC step, against 250 ns a bit.
- Cause: the diode's gm (about 70 uS) charging the whole gate line.
- Fix: the diode regulated through followers that drive the line; the copy now
  settles within 0.1 uA of a 5 uA step in 100-250 ns.

### itrim too close to vdd for pa_dac's switches
- Seen: with one NMOS follower from itrim to the line, itrim sat 0.65 V below
  vdd; pa_dac's NMOS switches (gate at vdd) need it 1.0-1.7 V below.
- Cause: the follower's Vgs (with body effect, 1.1-1.3 V) between itrim and
  the line.
- Fix: PMOS follower up, 0.3 V resistor drop, NMOS follower (isolated p-well)
  down; Vsg(PMOS) - Vgs(NMOS) stays near 0.2 V over the corners, so itrim sits
  1.27-1.69 V below vdd.

### Iq 2-3% above 12 x the replica current
- Seen: main stage current against 12 x the replica's at the same vg: +1.4 to
  +3.1% (the first feed of 51 units made it +4.5%).
- Cause: the replica's drain sits at vref, 0.9-1.2 V below the main drain; the
  cascode's finite output resistance moves the nfet_01v8's drain.
- Fix: feed of 49 units: calibrated Iq within -0.7..+0.3% of target at the
  five corners.

### bias_ok glitched high during the supply ramp
- Seen: bias_ok at 0.5-0.9 V while vdd was 1.0-1.4 V.
- Cause: comparator and inverter nodes floating before their devices turn on;
  a pull-down gated by vdd coupled the ramp into bias_ok; a thick-oxide
  inverter on vcore cannot pull up below about 0.8 V of vcore.
- Fix: resistor defaults (500 kohm holds the comparator's output low, 400 kohm
  holds okl at vcore), a thick-oxide pull-down as the down-shift and a 1.8 V
  last inverter. bias_ok now rises at vdd 2.4-2.8 V in ramps (2.5-2.7 V DC).
  Below about 0.8 V of vcore its value is not defined.

### Comparator copy disturbed by the replica loop
- Seen: after an I_b step, the comparator copy rang by 1-2% for 0.5 us.
- Cause: the feed's cascode gate (784 um of cascode) shared its bias node with
  the comparator copy's cascode; rep_d's swing reached it.
- Fix: separate, identical cascode-gate nodes for the feed and the copy, each
  bypassed to the line; the remaining ring comes from the regulated diode and
  was damped with 1.6 pF at itrim.

### vref buffer starved
- Seen: the class-AB vref buffer's NMOS half carried 1-9 uA instead of 20 uA,
  vref 0.3 V below its set point.
- Cause: body effect put the NMOS diode's gate within 0.1 V of vdd, starving
  its current source.
- Fix: the NMOS diode and follower in isolated p-wells; quiescent 15-24 uA,
  vref within 20 mV of vdd - 0.5 I_0 Rt.

### RF figures read while the bias still moved under drive
- Seen: a scratch run of the whole amplifier at ff, 85 C, 3.6 V, 868 MHz,
  +2 dBm available, the stage released and the tone on from t = 0, 800 ns
  long, read over 20 periods every 60 ns (schematic): output power 11.377 dBm
  at 60 ns, 11.296 at 120 ns, 11.197 at 240 ns, 11.130 from 600 ns; stage
  current 21.22 mA at 60 ns, 20.43 mA settled. The benches read 60-120 ns
  after the tone started (design review V1).
- Cause: when a tone starts, the stage gate's nonlinear capacitance moves the
  average of g (+6.3 mV at first, 0.6666 V against 0.6603 V settled); the
  charge flows back only through Rb (10.4 kohm) into Cc2 + C_gate (about
  11.5 pF) and then Rf (5.5 kohm) and the OTA's 20 uA follower (about
  3 kohm): a tail of 100-170 ns. vcas, fed from 50 kohm with 10.9 pF, crept
  6 mV over 800 ns (0.55 us), but the output power did not follow it there.
- Fix: Rb 1.34 kohm, Rf 0.53 kohm, Cf 7.3 pF, series switch W 10 (pa_bias);
  the OTA's output follower at 80 uA instead of 20 (pa_ota); vcas from a PMOS
  follower at 3 I_0 behind a level-shift diode (pa_bias). Same run: 11.172 dBm
  at 60 ns, 11.124 at 120 ns, then 11.119-11.124 to 360 ns; vcas within 1 mV
  of settled from 120 ns. Cost: 60 uA in the OTA, 80 uA for vcas, 0.3 dB of
  gain in Rb's load on g. Loop phase margin after the change: 72.2 deg
  (ff, 85 C), 75.0 (ff, -40 C), 77.4 (tt), 87.9 (ss, -40 C) (loop bench,
  schematic of the loop's blocks). A first try with Rb 1.2 kohm and the
  follower at 80 uA but the old vcas left the replica loop disturbed (rep_d
  13 mV) for 240 ns: 0.015 dB of slow drift, which the follower's current
  brought down; the remaining loop tail is the loop's own bandwidth (1-3 MHz).

### A slow tail under drive: the replica loop and vcas
- Seen: `bash .ci/run` on a clean clone (RF records of 270 ns, the tone from
  t = 0, three windows read over the last 69 ns): records at tt and at ss,
  -40 and 85 C, at 434 MHz (compress) and 868 MHz (pae) still stepped by
  0.0004-0.0017 dB per 23 ns window, with ratios near 1: an estimated
  0.03-0.04 dB still to come. Seen again with the four-unit replica and the
  drive placed from the small-signal gain (clean clone of 578a34b): 31
  figures refused over 9 corner runs; at tt, 434 MHz, +10 dBm the steps were
  nearly equal (-0.00178 then -0.00177 dB) and the estimate put the settled
  output power 0.2 dB lower.
- Traced: records of 3 us at 434 MHz and 2 us at 895 MHz (tt, ss -40 C,
  ff 85 C, the +10 dBm drive, extracted core, node averages over 10-20
  periods). The output power peaks 160-190 ns after the tone starts and
  then falls to its settled value: at 270 ns it stood 0.009 dB (tt),
  0.006 dB (ss, -40 C) and 0.010 dB (ff, 85 C) above it at 434 MHz, 0.004 dB
  at 895 MHz, settled by 0.6-0.9 us. The estimate's 0.2 dB was wrong, not the
  bias: a rise and a fall of opposite sign crossing in the three windows
  give two equal steps, which one exponential reads as a tail of
  microseconds. Node by node: vcas rose 5-11 mV with a 55 ns time constant
  (the follower at 3 I_0 rectifying the RF on vcas; 18 ns was its
  small-signal figure), the replica drain dipped 16-20 mV and the loop
  (crossover 1.3 MHz at tt) took it back with 100-120 ns; the main gate's
  rectified offset (2.4-2.8 mV over vg) settles with 45-70 ns. lb, itrim,
  the driver's bias nodes, vca and vcl were settled within 100 ns.
- Fix: the replica loop twice as fast (pa_ota: Cc 7.6 pF, Rz 7.9 kohm;
  phase margin 67.9-91.0 deg, extracted; Rz 6.6 kohm left 57.6 deg at ff,
  -40 C, 9.7 kohm slowed the recovery through its zero's doublet) and the
  vcas follower at 9 I_0 (pa_bias). Same records at 270 ns: 0.0016 dB (tt),
  0.0013 (ss, -40 C), 0.0014 (ff, 85 C) from settled at 434 MHz; at 868 MHz
  0.0005-0.0016 dB (tt, ss 85 C, ff 85 C). Cost: 120 uA more from vdd
  (pae at ff, 85 C: 10.78% against 10.84%). The benches now refuse a record
  whose estimate is over 0.02 dB (post.py), with the floor of
  rfmeas.settle_floor for every window length (7.5-7.7e-4 dB for 23 ns):
  the +1 dB record at tt, 434 MHz, which no figure reads there, stepped by
  7.4e-4 then 7.2e-4 dB (r 0.97) where the fixed 5e-4 dB floor refused it.
  Under that floor a tail of 0.55 us or faster has at most 0.018 dB to come.

### The faster vcas follower overstressed the core at power-up
- Seen: startup bench at ff, 85 C with the follower at 9 I_0: nfet_01v8
  drain 2.29 V and drain-gate 2.29 V (1.98 V allowed) at the end of the 1 us
  ramp; the follower at 6 I_0: 2.05 V.
- Cause: during start-up the reference drives pb low, every pb copy carries
  several I_0, and vca (fed into a diode and 50 kohm) overshot to 3.1 V; the
  stronger follower carried vcas with it, and the held cascode's source
  followed vcas.
- Fix: 7.3 pF on vca (0.37 us with Rv): 1.955 V (1.957 V before the change;
  14.6 pF gave 1.951 V). vca is static in operation, so the capacitor costs
  only area.

### The held drains sat over 1.98 V (RF while held, thin-oxide margins)
- Seen: the hold bench's first cut (benches/hold.sp: a tone at the input
  while rel is low, released, held again), ff, 85 C, schematic blocks around
  the extracted core: held with no tone, every nfet_01v8 drain sat at
  2.01-2.03 V, over the kit's 1.98 V at DC; with +2 and +6 dBm available at
  868 and 434 MHz the stage gate swung down to -0.27 to -0.46 V against its
  clamp and drain-gate reached 2.18-2.28 V. The output while held was -39 to
  -48 dBm. The startup bench's peaks (CI run of 252a8b6, s1 only) sat at the
  release and grew with the hold: fast 1.905, slow 1.938, late core 1.955,
  late vdd 1.897 V.
- Cause: (1) held, the cascode carries only leakage and its source (the
  nfet_01v8 drain) rises to within a threshold of vcas, 2.26 V with Rv 50
  kohm; pa_bias's header gave 1.83 V, a figure read before a held drain had
  finished rising. A long hold (a slow supply ramp, a recalibration) reaches
  the DC level; the power-up runs released before it. (2) While held the
  driver kept driving the gate through Cc2, and xs2 (W 1) is a weak clamp.
- Fix: (1) Rv 41.4 kohm: vcas 0.19 V lower, 2.07-2.14 V at the five corners;
  held drains 1.49-1.80 V (s1). compress at ss -40 C and ss 85 C afterwards:
  gain flatness 0.34 and 0.21 dB at 434 MHz (0.38 dB at ss_cold in the last
  CI run), small-signal gain 12.98 and 11.30 dB at 434 MHz. (2) xmute pulls
  the driver's bias chain to gnd while held: the NMOS follower is off, the
  PMOS follower (its gate at gnd) only follows the tone's troughs; the gate
  swings +-0.15-0.19 V at +6 dBm. With both, the hold bench over every unit
  (+2 and +6 dBm, 868 and 434 MHz): drain-gate 1.92 V at ff, 85 C (2.08 V
  with the mute alone, Rv 50 kohm), 1.81-1.82 V at tt and ss, 85 C,
  1.63-1.67 V at -40 C; output while held about -47 dBm at every corner.
  startup at ff, 85 C over every unit: 1.786 (fast), 1.859 (slow), 1.823
  (late core), 1.784 V (late vdd); unit s6 sits 26-61 mV over s1.
- Cost of the lower vcas: the nfet_01v8 has 0.19 V less drain-source under
  drive. At the system bench's +2 dBm available (the stage well into
  compression there) the output at ff, 85 C fell from 12.27 to 12.00 dBm
  (Rv 50 against 41.4 kohm, the same design otherwise; row function, at
  least 10 dBm); PAE at +10 dBm, ff, 85 C, 10.70% against 10.75%. The
  transistors' P1dB at tt (compression sweeps): 15.70-15.79 dBm over
  430-440 MHz and 16.76-16.79 dBm over 860-930 MHz (`make sweeps` of
  4084665, with the redrawn core's wiring too), against 16.11-16.22 and
  17.48-17.55 dBm before (of 8cf0ad2); the rows ask for 8 dBm.
- Cost of the mute: released, the driver's bias chain recharges (100 uA into about
  11 pF, 2 V) and the output comes back to its full level in 150-250 ns (at
  ss, -40 C still rising 190 ns after the release). The stage's own bias
  settles in 120-180 ns after a release, so a recalibration while
  transmitting costs about 0.1 us more.
- Rated: +6 dBm available (about the P1dB drive at tt, +5.2 to +6.3 dBm,
  compression sweeps of the transistors of 4084665) at the input while held, at every
  corner (own rows nfet01_*_hold). On the mismatch samples: the startup
  bench's slow ramp at ff, 85 C, 10 draws (own rows nfet01_*_powerup_mismatch).
- The rows hold 1.98 V, the figure of design review R8. The kit's
  documentation (SkyWater SKY130 PDK, "Device Details", section "1.8V NMOS
  FET", as read for the vswr bench) gives 0 to 1.95 V as the range where the
  nfet_01v8 models are valid; the highest peaks above (1.92 V held, 1.86 V at
  power-up) lie under that too, the samples' in the datasheet.

### The system bench's steps scatter over the settling floor
- Seen: the same CI run: the system bench at ff, -40 C refused on steps of
  -0.00065 then +0.00084 dB between 23 ns windows (alternating: numerical, not
  a tail).
- Cause: the system run takes steps of up to 100 ps (a third of the run time
  of 20 ps steps); its window-to-window scatter is above the 5e-4 dB floor
  chosen for the other benches' 10 ps steps.
- Fix: the system record keeps 170 ns and is read over three windows of 46
  periods (53 ns), with a floor scaled to them (rfmeas.settle_floor, 1.8e-3
  dB), under which a 0.55 us tail keeps at most 0.9 x the 0.02 dB limit.

### The system record's steps at the clock's edges
- Seen: the clean-clone CI of 7d8f16a refused the system bench's record at
  tt (steps -0.0034 then -0.0044 dB between 53 ns windows, r = 1.31).
  The run again with every bias node saved (vg, rep_d, vref, vcas, I_0's
  rr, lb, itrim): those nodes moved as in the run of the design before,
  whose record settled; the output's power, read over 10-period windows,
  jumped by 0.003-0.004 dB at each edge of the 4 MHz clock (every 125 ns)
  and drifted between them, and the median step in each stretch between
  edges alternated between 31 and 32 ps.
- Cause: numerical. Gear's damping of an 868 MHz tone depends on the step,
  and the step that the truncation-error control settled on after each of
  the clock pulse's breakpoints alternated. The same run with reltol 1e-4
  (14 ps steps) settled smoothly.
- First fix: the trapezoidal rule, which does not damp the tone (the
  fixture keeps Gear for the benches that read supply currents). The same
  run and that of the design before, in scratch decks: smooth records, 48 ps
  steps, 182-189 s CPU against 259 s under Gear. But the clean-clone CI of
  4a3f042 refused the record at ss_hot (steps -0.00087 then +0.0022 dB
  between 53 ns windows): at the default tolerance the trapezoidal record
  scattered by about 0.002 dB between 10-period windows, at every window,
  not only at the clock's edges. A cubic (Hermite) resampling of the same
  record in place of post.py's linear one scattered as much, so the scatter
  is in the simulated waveform, not in the reading; trtol 2 changed nothing.
- Fix: the trapezoidal rule with reltol 3e-4 (scratch reruns of that ss_hot
  run): 27 ps steps, the record moving smoothly (+0.0012 then +0.0014 dB
  between 53 ns windows, a tail under the floor), 354 s CPU; reltol 5e-4
  (34 ps, 274 s) still jumped by 0.0012 dB at a clock edge, 1e-4 under Gear
  (14 ps) was smooth at 2.3 times the CPU.

### Iq not held over temperature after calibration
- Seen: with the trim code held at its calibrated value, Iq moved about
  -0.1%/K: from a calibration at 27 C, +6.4% at -40 C and -7.4% at 85 C (tt);
  -14% from ss calibrated at -40 C, 3.0 V and run at 85 C (design review V2).
- Cause: Iq = 12 x 50 x k(code) x I_0 follows the untrimmed reference, and
  I_0 = Vgs(xm1)/R0 with xm1 (W 10 L 2) below its zero-temperature-coefficient
  point carried about -1150 ppm/K: Vgs falling 0.5 mV/K while R0
  (res_high_po, +514 ppm/K in the kit's models) rose.
- Fix: xm1 W 1.8 L 2, above its zero-TC point: Vgs 1.44-1.53 V rising about
  0.75 mV/K, R0's coefficient times Vgs; R0 74.2 kohm. Drift bench (own rows
  iq_drift and iq_drift_mismatch, benches/drift.sp: calibrated at the corner,
  code held, -40..85 C at 3.0 and 3.6 V): the drift alone (lowest to highest
  Iq) 0.93% at tt and 1.62-1.66% at the ss and ff corners, against 8.0% (tt)
  and 15.1% before. The 1.2% aim of the architecture's Budgets is met at tt
  only: the resistor corner moves I_0 by about 14%, which tilts ff up and ss
  down, and every corner keeps a bow of about 0.7%; no curvature correction
  yet. Three attempts are recorded below. Recalibration on a rising cal_en is
  the remedy for a part whose temperature moves far (README).

### The reference above its zero-TC point lost its headroom
- Seen: with a plain diode at pb and R0's follower draining into it, I_0 moved
  2.5-4% from 3.0 to 3.6 V: xm2 needed about 3.1 V at ss, -40 C.
- Cause: Vgs(xm1) near 1.5 V stacked under xm2's Vgs and the PMOS diode.
- Fix: a follower xf drives pb from xp1's drain d1, so d1 sits a Vgs above pb;
  1 pF at d1 makes it that small loop's dominant pole.

### A folded reference latched
- Seen: R0 fed by a pb copy, xm1's drain on the common-source gate: the loop
  latched at 200-270 uA with R0's feed in triode; an anti-latch device made
  other false states.
- Cause: a second stable point of the folded loop.
- Fix: topology dropped (attempt 2 below).

### Copies of I_0 moved with vdd
- Seen: plain W 20 L 4 copies at 1.9-2.5 V of Vsd against the diode's 0.6 V:
  I_0 into pa_dac moved 1.3-1.4% from 3.0 to 3.6 V.
- Cause: the copies' output resistance.
- Fix: W 160 L 1 cascodes on pb (own n-wells) hold their drains 0.35-0.55 V
  below vdd: 0.1% from 3.0 to 3.6 V.

### bias_ok tripped late with the new reference
- Seen: the trip rose to 2.58-2.74 V of vdd.
- Cause: ra's level moved with the new reference.
- Fix: divider 0.43 -> 0.44 of vdd (340/267 kohm): 2.51-2.67 V (200 us ramp).

### Attempts at the 1.2% drift aim (scratch decks, DC, whole amplifier)
1. Vgs/R, xm1 above its zero-TC point, plain diode at pb: temperature
   cancelled, but xm2 in triode at 3.0 V; I_0 spans 3.5-4.9% (W 1.5),
   1.8-3.4% (W 1.8) over temperature and supply.
2. Folded loop (R0 fed by a pb copy): latched (above); dropped.
3. Follower-driven diode: I_0 spans 2.2-3.0% with plain copies, 1.1-1.7% with
   the cascodes. W 1.7 gave 1.38% (tt), 1.26% (ss, 85 C) and at least 2.3%
   (ff, -40 C); W 1.8 kept: Iq spans 0.93% (tt), 1.62-1.66% elsewhere.

### Drift bench figures lost between analyses
- Seen: figures of the drift deck vanished or kept stale values.
- Cause: ngspice's `let` vectors live in the analysis's plot and vanish when
  the plot changes; string tests on $curplot do not work in `if`.
- Fix: every result is copied into the const plot, preset to an impossible
  value that a failed analysis leaves in place, and checked.

### Open
- OTA offset: 2.7 mV sigma (25 tt_mm samples), 0.24% of the replica current
  against the budget's 0.1% (0.3% at 3 sigma); the calibrated Iq spread of the
  same samples is 1.38% sigma, set by the replica itself (1.33%).
- Comparator copy settling (up to 250 ns for a 25% step at ss, 85 C) is at the
  edge of a 250 ns bit; the calibration bench decides. It did, in the
  calibration itself (cal bench, half-rate run; "The comparator path's timing"
  below): cmp settles 121.5 ns after a trial edge at ss_hot at most, and the
  code at 4 MHz equals the code at 2 MHz at the five corners. Open: the row
  cmp_settle (125 ns, half the bit) keeps only 3.5 ns at ss_hot, and a tt
  mismatch sample settled in 124.9 ns.

### A slow supply ramp calibrated below the supply range (design review X1)
- Seen: on a 100 us vdd ramp at ff_hot the search ran at vdd 2.51-2.67 V and
  found code 16 against 12 at a steady 3.0 V; held, Iq settled at 12.735 mA,
  6.1% over target (the powerup deck of the startup bench, event clock, 10 ns
  steps, extracted core). The trim search in DC (the drift bench's search, run
  at fixed vdd, extracted core) gives, at ff_hot, codes 20/17/15/13/13/12 at
  2.5/2.6/2.7/2.8/2.9/3.0 V, and at ss_cold 44/40/38/36/36/36.
- Cause: below about 2.85 V the reference loses its headroom: xp2 and its
  cascode have vdd - rb = 0.39-0.46 V at 2.7-2.8 V, and I_0 (Vgs(xm1)/R0) sags
  1.5% at 2.8 V, 3.3% at 2.7 V (ff_hot; I_0 within 0.1% at 2.95 V). The
  comparator's reference is off-chip and does not sag, so the code goes up. The
  old bias_ok (0.44 vdd against ra) tripped at a fixed fraction of vdd, 2.51 V at
  ff_hot, and a divider cannot move its trip near 3.0 V: ra spreads 1.036-1.115 V
  over the corners, so a trip of 2.85 V at ff_hot is 3.07 V at ss_cold.
- Fix (pa_bias, the bias_ok part only): bias_ok now measures the reference's
  own headroom. The comparator xq1/xq2 reads vdiv = vdd - 50 kohm x 0.5 I_0
  (0.48-0.52 V below vdd, a resistor ratio times Vgs(xm1)) against rb, so nvd
  rises once vdd - rb exceeds 0.48-0.52 V; while nvd is low 0.1 I_0 more flows in
  the 50 kohm (xqh, xqs2), so bias_ok drops only about 0.1 V lower (hysteresis).
  The 340/267 kohm divider is gone. bias_ok rises at 2.83 V into a 1 us ramp
  (ss_cold) and at 2.947 V (ff_hot) and 2.943 V (ss_cold) on the 100 us ramp; there
  the search finds 12 (ff_hot) and 36 (ss_cold), the steady 3.0 V codes, and Iq
  settles at 12.052 and 11.989 mA (the startup bench's powerup deck, extracted
  core). Margin at ss_cold, the highest trip: about 60 mV under 3.0 V.
- The startup bench now runs a steady 3.0 V power-up and two slow ramps
  (row startup_ramp_code, at most 1 LSB): 100 us whole, and the slope of a 1 ms
  ramp from 2.6 to 3.0 V (below 2.6 V bias_ok is low at every corner and the
  bias follows the supply quasi-statically). Both run the logic on an event
  clock (the power-up fixture's "events" form), now with 50 ns steps and a
  breakpoint 2 ns before each clock edge (next note).
- The startup bench at the five corners (schematic blocks, extracted core;
  event clock with breakpoints, 50 ns steps): codes at a steady 3.0 V / on the
  100 us ramp / on the 1 ms slope 25/25/25 (tt), 36/36/36 (ss_cold), 37/37/37
  (ss_hot), 13/13/13 (ff_cold), 12/12/12 (ff_hot): ramp_code_lsb 0 at
  every corner. bias_ok rose on the 100 us ramp at 2.926 V (tt), 2.942 V
  (ss_cold), 2.916 V (ss_hot), 2.926 V (ff_cold), 2.946 V (ff_hot), and on
  the 1 ms slope within 1 mV of those; the stage current settled at
  11.984-12.062 mA on every ramp (startup_iq 0.13-0.51%). At ff_hot bias_ok
  was high for 39 ns at 1.014 us on the 1 ms slope, where the bench's 2.6 V/us
  stand-in for the first 0.8 ms ends: the logic's input flops were still in
  reset (rst_n released at 0.95 us, two clocks to pass), so it saw nothing; a
  real 1 ms ramp has no such edge.
- The rest did not move with bias_ok: the cal bench's calibrated run with the
  old divider put back (the rest as built) against the headroom sense gave the
  same code and Iq to five digits, 25 and 12.052 mA at tt, 12 and 12.061 mA at
  ff_hot. The cal bench at the five corners: codes 25/36/37/13/12 as before,
  iq_err_pct 0.430/0.133/0.134/0.514/0.504% against the datasheet's
  0.427/0.093/0.075/0.407/0.437% (its run predates the held-RF changes, vcas
  0.19 V lower and the driver muted), iq_precal_err_pct 1.98/13.90/14.76/
  14.67/16.17%. Drift bench at tt: trim 25, iq_drift_pct 0.491% (0.470),
  iq_span_pct 0.951%. System bench at tt: 13.791 dBm with either bias_ok
  (the datasheet's 13.92 dBm predates the held-RF changes).

### bias_ok rose over 3.0 V with low resistors (the crossings of the ranges)
- Seen: at 3.0 V with the kit's low resistors and capacitors, bias_ok never
  rises at tt, 85 C and at ss, -40 and 85 C: no calibration, no release, Iq 0
  (cal bench, done never rose). On a 20 mV/us ramp it rises at 3.07 V
  (tt, 85 C), 3.13 V (ss, -40 C) and 3.20 V (ss, 85 C) (trip bench,
  signoff/pa_crossings.toml, on signoff/pending). And the reference does
  lack headroom there: at 3.0 V I_0 is 0.35% (ss, -40 C), 0.67% (tt, 85 C)
  and 2.34% (ss, 85 C) short of its value at 3.6 V (scratch transient of the
  same ramp, schematic core).
- Cause: the reference needs rb = Vgs(xm1) + Vgs(xm2), plus xp2's Vsd
  (0.35-0.55 V, set by its cascode), plus xp2c's saturation. A low R0
  raises I_0 by 15% and both Vgs with it: rb is 2.47-2.57 V at 3.0 V there,
  against 2.44 V at ss_cold (high resistors). The locked corners pair ss
  with high resistors and ff with low, so no bench met the case. The
  threshold, vdd - rb against 0.5 (Rh/R0) Vgs(xm1), follows neither xp2's
  Vsd nor the cascode's saturation over temperature: it lies 0.11-0.15 V above
  the supply at which I_0 is 0.3% short at -40 C and 0.02-0.05 V at 85 C.
- Attempt 1 (scratch transients of the trip ramp at the twelve crossings,
  then the benches; not landed):
  - the cascode xp2c narrower (W 20 L 1) or longer (W 80 or 160, L 2), to
    lower xp2's Vsd. W 20 L 1 put xp2 near triode: I_0 then moved 0.2-0.56%
    from 3.0 to 3.6 V at every crossing, against 0.04-0.07%. W 160 L 2
    gained 20 mV at ss, 85 C, low resistors, but moved I_0 by 0.5%, and at
    ss_hot the search's bit 1 then came 0.3% of I_ref from balance:
    cmp_settle 176 ns against its 125 ns. Dropped.
  - kept for the attempt: xm2 W 400 L 0.5 (weak inversion), rb 0.18-0.31 V
    lower; bias_ok reading xp2c's saturation (xpk, xp2c's device at its
    current density, W 40 L 1 at I_0/4, puts vdiv where rbx stands; the
    comparator trips when vdiv exceeds rb; I_0/4 more into xpk while
    bias_ok is high; comparator pair W 16 L 2, loads W 8 L 4; 1.8 pF at nvd,
    after a 51 ns bias_ok pulse at vdd 2.0 V while the reference started at
    ff, 85 C, high resistors). An xpk of W 60 reached 2.987 V over 20
    samples (sigma 12.6 mV).
  - what it gave (`signoff sim` of trip, cal, startup, drift; `signoff run
    signoff/pa_crossings.toml`): bias_ok at 2.62-2.66 V at the five corners
    and 2.39-2.94 V over the twelve crossings (2.958 V at worst over 20
    samples at ss, 85 C, low resistors), I_0 within 0.23% of its 3.6 V value
    at every rise; the crossings' amplifier calibrated and delivered
    11.73 dBm at worst; at the five corners startup_ramp_code 0, cmp_settle
    63-119 ns, iq_drift 2.35% (2.11%), iq_drift_mismatch 4.79% (4.58%).
  - why not landed: the clean-clone CI of 7d8f16a (the attempt, with
    the calibrated Iq's ff_cold samples) refused the system bench's record at
    tt (output steps -0.0034 then -0.0044 dB between 53 ns windows, growing:
    the locked rows function_typ and function unmeasured), and the half-rate
    calibration found a code 1 LSB off at ss_cold sample 18 (its LSB trial so
    near balance that cmp fell only 281 ns after the edge, past the 4 MHz
    sampling edge; I_0 had moved about 0.2% with xm2). The circuit went back
    to the threshold above; the cause of the system record's drift at tt was
    not found then (the record moves 0.007 dB over its last 150 ns).
- Attempt 2 (landed): attempt 1's circuit again, with the two causes of its
  failures mended, both found by rerunning the refused records with more
  nodes saved:
  - the system record's drift was numerical: Gear's damping of the tone
    changed with a 1 ps change of the step at the clock's edges (above, "The
    system record's steps at the clock's edges"); the system bench now
    integrates with the trapezoidal rule at reltol 3e-4;
  - the half-rate code at ss_cold sample 18 came from the comparator path's
    near-balance decisions, which any shift of I_0 moves onto another sample
    (below, "The comparator's near-balance decisions"): pa_comp's
    transimpedance stage and a faster line lb.
  - signoff run signoff/pa_crossings.toml: bias_ok rises at 2.39-2.94 V
    over the twelve crossings (2.958 V at worst over the 40 samples at ss
    with low resistors), I_0 within 0.21% of its 3.6 V value where it rises
    (0.23% over the samples); at 3.0 V with low resistors the part
    calibrates (Iq within 0.91%) and delivers 11.8-14.1 dBm. The clean-clone
    CI of the commit gives the five corners' figures (README).

### Time reversal at the event clock's edges
- Seen: the startup bench's ramp_1m logged 1-3 d_cosim "time reversal" errors
  (5.015e-7 -> 4.959e-7 s at ff_hot) at the first clock edge, 0.5015 us, while
  reset was held, and the bench voided the run (ss_cold, ff_hot; 10 ns steps).
  The cal bench's half-rate run did the same at tt (three errors at 0.5015 us,
  20 ns steps), and, ended at done with 20 or 40 ns steps, at ff_hot on a
  search edge (7.0015 -> 6.984 us).
- Cause: a clock edge of the event clock is a digital event: ngspice puts an
  analog point on it and Icarus takes the edge there. When ngspice then
  rejected that point (truncation error: the step onto the edge was 2-20 ns)
  it stepped back, and Icarus, which cannot go back, was ahead. The first edge
  fell in the 2.6 V/us part of the supply ramp; at a search edge the step had
  grown to 15-20 ns.
- Tried first: holding the event clock off until reset is released. Not
  equivalent: d_cosim's rst_n input starts low and never falls, so no flop saw
  a reset (they take it on a falling rst_n or on a clock edge while it is
  low); the code outputs read 0, not the reset code 23, until the search's
  first trial (half-rate run, ff_hot). The search still found 12 (it sets
  its state on entry), but that power-up is not the pulse clock's.
- Fix: the event clock places an analog breakpoint 2 ns before each rising
  and falling edge (vbrk, the power-up fixture): the step onto an edge is
  2 ns or shorter. No time reversal since, in any run below (startup bench at
  the five corners, cal bench at the five corners and on samples). It also
  reads cmp 2 ns or less before each edge whatever the maximum step, so the
  steps were lengthened: ramp_1m at ff_hot, 50 ns against 10 ns: 7442 points
  against 19156, 36 s CPU against 95 s, the same code 12 and cmp crossings
  within 1.2 ns. The slow ramps now take 56-69 s CPU a corner (the two; the
  steady 3.0 V power-up 22-28 s more).

### The comparator path's timing (design review X6)
- The cal bench repeats each calibration with the logic at 2 MHz (tclk 500 ns;
  first on the event clock, now on the pulse, below) and compares the code (rows cal_halfrate_code at the five
  corners, cal_halfrate_code_mismatch on the 20 samples at tt, ss_cold,
  ff_hot). From the same record it reads the comparator path's settling, from
  a code edge to a settled cmp: for each of the six trial edges, the time to
  cmp's last crossing of vcore/2 before the edge that samples it, the code's
  way through the up-shifters, pa_dac, pa_bias's mirror and pa_comp (row
  cmp_settle, the slowest decision that moved cmp, at every corner, against
  the 4 MHz half period, 125 ns). With 500 ns a decision no crossing is cut
  off by its sampling edge, as it could be at 4 MHz.
- cal bench, five corners (schematic blocks, extracted core): the same code
  at 2 MHz as at 4 MHz, 25/36/37/13/12 at tt/ss_cold/ss_hot/ff_cold/ff_hot.
  cmp crossed (ns after each trial edge that moved it): tt 46.5, 47.0, 58.5,
  89.7; ss_cold 45.7, 97.9, 69.4; ss_hot 63.9, 88.1, 121.5, 96.9; ff_cold
  34.0, 84.2, 53.1; ff_hot 57.9, 70.4. cmp_settle is 121.5 ns at ss_hot,
  3.5 ns under the half period: the 4 MHz clock leaves it 128 ns more, but the
  row's margin is thin there (open item above). Two samples each at tt,
  ss_cold and ff_hot (the sample path, `--samples 2`): the same code at both
  rates (26, 25; 37, 36; 13, 12); cmp settled in 124.9, 103.6; 108.7, 117.2;
  114.1, 63.8 ns: a mismatch draw can take the path over 125 ns, which no row
  reads on the samples (cmp_settle is a corner row).

### The half-rate run cost 16 s
- Seen: the half-rate run took about 16 s CPU (9448 Newton iterations, 2268
  points, at ff_hot: run to 11.75 us at 20 ns steps), 18 CPU minutes over the
  65 runs of a full sign-off (five corners, 20 samples at three).
- Cause: past the code it simulated the release of the stage (about 500
  points at 10.5-11 us), and its 20 ns steps bounded how stale cmp could be at
  an edge. Over half of what is left is the power-up, the supplies' 1 us ramp
  and the ringing after it (4389 of 7383 iterations in the first 1.5 us, gear,
  ff_hot), the same as the 4 MHz run's.
- Fix: the run ends where done rises (ngspice's "stop when"; the code is
  final one period before); the event clock's breakpoints bound the staleness
  at 2 ns, so the steps may be 100 ns; trapezoidal integration with the same
  tolerances (the fixture's gear keeps the supply current clean of ringing, and
  this run reads none): 5532 iterations at tt, 6307 at ff_hot, the same codes
  and cmp crossings within 0.7 ns of gear's: 0.59-0.67 of the old run's
  iterations, about 10 s where it took 16, 11 CPU minutes over the 65 runs.
  Measured in the cal bench, two runs at a time beside other sessions' work:
  8.2-15.9 s CPU at the five corners, 9.1-11.9 s on five samples (two each at
  tt, ss_cold, ff_hot) and 21.2 s on the sixth, a tt sample of 1214 points
  against 1224 for the 10.9 s one (the machine's load: the same samples' 4
  MHz runs took 40.0 and 20.0 s). Old and new decks side by side: 16.2 and
  11.7 s at ff_hot, 21.2 and 12.6 s at tt (0.72, 0.59). At 0.65 of 18 CPU
  minutes, about 11.7: under the budget of 12, with little to spare.

### The half-rate run reversed time on three samples
- Seen: the sign-off run of bb20889: the cal bench's half-rate run failed on
  3 of the 20 samples at ss_cold (2, 13, 20) with a d_cosim "time reversal"
  at the second rising edge of the 2 MHz event clock (5.015e-7 ->
  5.011e-7 s), so those samples printed no figure at all (iq_cal_mismatch,
  a locked row, among them). The other 62 runs gave the 4 MHz code.
- Cause: the breakpoint 2 ns before each edge bounds the step onto an edge,
  but ngspice can still reject that step, inside the supplies' 1 us ramp,
  after the logic has taken the edge.
- Fix: the half-rate run takes the pulse clock at 2 MHz (the fixture's pulse
  with its times doubled), the form of every 4 MHz run, which never reversed
  time: the logic's clock comes through the bridge from an analog node at an
  accepted point. Sample 13 at ss_cold: code 37 as at 4 MHz, no error, 13.8 s
  CPU against the event clock's 9.1 s (about 15 CPU minutes over the 65 runs,
  where the event clock gave about 11). The slow ramps keep the event clock:
  they run at the five corners only, where none reversed.
### The mismatch draw moved with a new capacitor; Iq centred on its target
- Seen: `bash .ci/run` on a clean clone of 5f31a36 (the loop and vcas changes
  above): iq_drift_mismatch 5.63% at ff, 85 C, sample 14 (limit 5%; 4.78% in
  the run before), iq_cal_mismatch 3.83% (3.41%); every other row met.
- Cause: the samples' mismatch is drawn device by device in netlist order:
  the capacitor added on vca redrew every later device. With it removed
  (the rest as built) sample 14 gave 4.78% again; with it, the same sample
  index is a worse draw. Beneath that, a systematic offset: the search keeps
  I_b at or under I_ref, so the code lands up to one LSB (1.2%) low, and the
  calibrated Iq sat 0.58-1.10% under 12 mA at all five corners.
- Fix: the replica feed at 99 units of I_b instead of 98 (pa_bias): cal bench
  +0.08..+0.44% at the five corners; drift bench at ff, 85 C, 20 samples:
  sample 14 4.66% (iq_cal_ma 11.69-12.30 mA over the samples).

### The comparator's near-balance decisions (design review Y7)
- Seen: the attempt on bias_ok (above, "bias_ok rose over 3.0 V with low
  resistors") and the six-unit replica each broke cal_halfrate_code_mismatch
  on one or two of the 60 samples, though neither touched the comparator
  path: a trial whose I_b lay within a few tens of nA of I_ref was decided one
  way at 4 MHz and the other at 2 MHz. Sample 18 at ss_cold (the attempt's
  record, rerun with the comparator's nodes saved): at the LSB trial ib crept
  from its clamp level towards the threshold at about 85 mV/us, cmp fell
  281 ns after the code edge, past the 4 MHz sampling edge.
- Cause, two parts:
  - pa_comp: ib was a high-impedance node near balance, charged by the
    difference alone from the level where the clamp had held it on the last
    decision (about 20 mV past the threshold). A scratch deck (0.3 uA of one
    sign for 1 us, then 1-100 nA of the other, comp_trip's set-up): 10 nA
    took 135-310 ns, 3 nA up to 740 ns, and at ss -40 C 10 nA never crossed
    within 1 us (the threshold moved with the direction of approach).
  - pa_bias: the comparator copy on line lb was not settled at the sampling
    edge. ib_step.cir's set-up (comparator input held at 1.37 V): after a
    25% rise of I_b the copy rang, 0.28 uA off at 250 ns at ff 85 C and
    within 10 nA only after 198-588 ns over the five corners; a trial that
    lies that near I_ref follows the tail across the threshold after the
    4 MHz edge. Sample 3 at tt (the cal bench with the comparator below and
    the old line): the code-24 trial read I_b 35 nA over I_ref at 245 ns and
    4 nA over at 490 ns.
- Fix:
  - pa_comp: Rf, 1 Mohm (res_xhigh_po), from the first inverter's output to
    ib, and the two inverters after it of the first's size, so their
    thresholds are its own: a transimpedance stage whose settling does not
    slow as the difference shrinks. Same scratch deck: 1-100 nA decided
    within 25 ns at tt, ss -40 C and ff 85 C, cmp then holding; Rf 0.5 Mohm
    left 1-10 nA at up to 220 ns, 2 Mohm 10 nA at 150 ns (ss, -40 C).
    comp bench: dec_ns 20.9 ns at tt (was 26-37 ns over the corners).
    Offset over 16 tt_mm samples (comp_trip): 0.12% sigma, as before.
  - pa_bias: lb's follower xmf at 320 uA (W 320, four times the current at
    the same density, so the same Vgs), Ci 0.8 pF (was 1.6), xpf and its
    source at 2 I_0 (was I_0): within 10 nA in 116-298 ns after a 25% rise,
    80-160 ns after a 25% fall, 44-70 ns after an LSB (five corners; at most
    7 nA off at 250 ns). Ci 3.2 pF overdamped the loop (0.14-0.3 uA off at
    250 ns); Ci 0.8 pF with xmf at 80 or 160 uA still rang (up to 0.15 uA
    and 86 nA off). Cost: 260 uA from vdd; pae at ff_hot 10.52% (schematic
    core, signoff sim).
  - The same sample 3: the code-24 trial 19.0 nA over I_ref at 245 ns, 16.2
    at 490 ns; code 24 at both rates. cal bench, 20 samples each (signoff
    sim, schematic core): the half-rate code the same as at 4 MHz in all 80
    (tt, ss_cold, ff_hot, ff_cold); cmp_settle 27.6-103 ns over the samples
    at tt (was up to 311 ns with the old line), 26.5-73.8 at ss_cold,
    32.4-168 at ff_hot.
- Open: a trial that lies within a few nA of I_ref still crosses late (168
  ns at ff_hot on one sample above): near balance the crossing's time is set
  by how near, not by the path. Design review Y7's row, cmp_settle on the
  samples within 125 ns, is not built: it belongs to release 2's first step.

## The drawn core: pa_core

Failures met while drawing layout/pa_core.tcl (Magic, the kit's device
generators), each with its cause and fix.

### The generators draw only at the cell's origin
- Seen: the first unit had its nfet_01v8 and its cascode drawn on top of each
  other.
- Cause: sky130::*_draw places the device at the current cell's origin, not at
  the cursor box.
- Fix: one cell a device (pa_core_n01, the cascode's), placed into the unit cell.

### Column pitch against the high-voltage rules
- Seen: at a 4.5 um column pitch Magic reported high-voltage implant (HVNTM)
  spacing under 0.7 um; at 4.52 um, guard-ring taps of neighbouring units
  partly overlapping.
- Cause: the cascode's thick-oxide and high-voltage layers extend past its
  guard ring.
- Fix: 5.1 um pitch, taps 0.31 um apart; DRC clean in the kit's KLayout deck
  and in Magic's full rules.

### Unit inner nodes lost their names in extraction
- Seen: the extracted netlist named the units' inner nodes net_..., so the
  benches' probes of v(xtop.xcore.s1) and v(xtop.xcore.rs) (peak nfet_01v8
  drain voltages, design review R8) would have failed on the extracted core.
- Cause: identical units are symmetric; netgen could not tell them apart and
  kept Magic's names.
- Fix: each unit's inner-node stripe is labelled with its schematic name
  (s1..s24, rs, rs2) in the top cell.

### Drain capacitance above its estimate
- Seen: `signoff sim signoff/pa.toml drain --corner tt` on the extracted core:
  C_d = 684 fF, against 549 fF from the schematic with its wire-load estimates
  (485 fF without them).
- Cause: drain-to-inner-node coupling of about 9.8 fF a unit: 4.6 fF from the
  generator's interleaved strips, the rest from the met3 stripes and bars.
- Fix: the bars trimmed to their own stripe (7 fF less); the network re-solved
  on 684 fF (solver/pa_lcl.cfg): C_T stays 1.335 pF, its MIM pad falls from
  0.786 to 0.651 pF, C_d = 0.51 C_T, inside design review R13's 0.8.

### Rollet K below 1 at 4-5 GHz on the extracted core
- Seen: `signoff run signoff/pa.toml`, sparam bench on the extracted core:
  K 0.20 (tt) and -2.3 (ss, 85 C) at 4.7 GHz, |S22| just above 1 from
  4.2 GHz; on the schematic core, the same circuit otherwise, K 20.6
  (ss, 85 C). The old driver on the extracted core gave -4.3: not the driver.
- Cause: the drawn units couple the drain to the cascodes' sources (about
  9.8 fF a unit, 235 fF in all). A common-gate stage whose source node is
  capacitive and fed from its drain through C_ds shows a negative output
  conductance of about -gm x C_ds / (C_s + C_ds) once w (C_s + C_ds) passes
  gm; at the drain, only lossless capacitors and a 50 ohm port through C_M
  stood against it. A 30 ohm gate stopper (Rg) and 20 ohm stoppers at the
  driver's gates made K worse (-2.7, -3.9).
- Fix: a damping resistor R_T = 10 ohm (res_generic_po) in series with the
  C_T pad, written by the solver (solver/pa_lcl.cfg, R_T): at 4.7 GHz it is
  the drain's only loss, at 868 MHz it costs about 0.07 dB; the network as
  built moves to 39.79 ohm at 895 MHz (90.4% to the load). K 15.8-24.1 over
  the five corners (sparam bench, extracted). 30 and 60 ohm gave K 45 and 63
  at ss, 85 C for 0.2 and 0.4 dB more loss.

### The replica's mismatch is over its share of the Iq budget
- Seen: `signoff run signoff/pa_core.toml`, row replica_ratio, 20 samples at
  each of the five corners (extracted): worst 4.22% (ff, -40 C), 3.91%
  (ss, -40 C), against the budget's 3.4% (3 sigma) for the replica; nominal
  errors 0.01-0.67%.
- Cause: the kit's mismatch gives a 100 um nfet_01v8 at gm/Id 14 a current
  sigma of 1.4-2.2% (design review R6 estimated 1.1%). The single-instance
  replica of the schematic before drawing gives the same (1.41% sigma at tt),
  so the split into half-slices is not the cause.
- And the whole chain: `bash .ci/run` on a clean clone with the extracted core
  in every bench: the locked row iq_cal_mismatch reaches 6.61% (ss, -40 C,
  sample 15), 5.59% (tt, sample 15) and 5.00% (ss, -40 C, sample 14) against
  5%; it was 3.63% on the schematic core. The row fails: the drawn core does
  not meet it yet.
- Fix: the replica doubled to four half-slice units (200 um, 2 mA, N = 6) in
  the two centre columns of both rows (layout/pa_core.tcl, 91.5 x 80.4 um);
  pa_bias feeds it 98 units of I_b against the comparator's 100 (the same 2%
  short as 49/50), R1 halved to 0.585 kohm so that gm(replica) x R1 stays 15
  and the loop's poles stay where they were. Design review W5 had kept the
  replica at 100 um and 1 mA for PAE; the 1 mA more costs about 0.45 points
  at ff, 85 C, paid from the class-AB driver's savings. Figures:
  `signoff run signoff/pa_core.toml`, replica_ratio, extracted, 20 samples a
  corner: worst 3.17% (ss, -40 C, sample 14), ratio sigma 0.84-1.25%; with the
  schematic core (`signoff sim ... cal drift --schematic`, 60 samples):
  iq_cal_mismatch 3.43% worst (ss, -40 C, sample 2) and iq_drift_mismatch
  4.38% worst (ss, -40 C, sample 2); loop phase margin 72.5-88.6 deg over the
  five corners (schematic).

### The Iq budget, re-cut from the measured spread (design review X2)
- Seen: the rows hold each of 20 draws a corner (one seed), and the
  replica_ratio row called its worst draw the replica's 3-sigma share. From
  the per-sample figures of the clean-clone run of 60bc532 (docs/datasheet.py
  reads them; the datasheet prints them), signed, in % of 12 mA:
  - calibrated Iq (cal, extracted, tt / ss_cold / ff_hot): mean -0.14 /
    -0.37 / +0.45, sigma 1.07 / 1.18 / 1.21, abs(mean) + 3 sigma 3.3 / 3.9 /
    4.1, against the 5% of every draw;
  - the replica-to-main ratio as the Iq error it gives (pa_core.toml,
    extracted, tt / ss_cold / ss_hot / ff_cold / ff_hot): mean -0.53 / -0.77
    / -0.82 / -0.23 / -0.13, sigma 0.90 / 1.05 / 0.86 / 1.22 / 0.83,
    abs(mean) + 3 sigma 3.2 / 3.9 / 3.4 / 3.9 / 2.6: over the 3.4% that the
    architecture's Budgets gave the replica at ss_cold and ff_cold, while
    the worst draw (3.17%) is under it.
- Re-cut (3 sigma, the architecture's Budgets against the measured):
  - replica 3.4% budgeted; measured 3 x 1.22 = 3.7% (ff_cold) plus a mean
    up to 0.8% (ss_hot);
  - the rest together (DAC, comparator, I_b mirror, OTA), budgeted RSS
    1.4% (0.8, 0.5, 1.0, 0.3): from the difference of the variances at the
    cal bench's corners, 3 x sqrt(1.07^2 - 0.90^2) = 1.7% (tt),
    3 x sqrt(1.18^2 - 1.05^2) = 1.6% (ss_cold), 3 x sqrt(1.21^2 - 0.83^2) =
    2.6% (ff_hot);
  - total: abs(mean) + 3 sigma 4.1% at worst (ff_hot), 0.9 points under 5%;
    the replica carries most of the variance at tt and ss_cold (71% and 79%),
    half of it at ff_hot (47%).
- Limits of the estimate: the replica's draws (pa_core.toml) and the
  calibrated Iq's (pa.toml) are different samples, so the split is an
  estimate; 20 draws give a sigma to about +-16% (one sigma of the estimate).
  The cal bench has no samples at ss_hot and ff_cold (the locked row's
  corners), so the rest is not estimated there.
- Again on the current design (sign-off run of 3ef2546: the redrawn core and
  the new bias_ok put the seed's draws on other devices, and vcas is lower):
  - calibrated Iq (tt / ss_cold / ff_hot): mean +0.54 / +0.34 / +1.12, sigma
    1.16 / 1.38 / 1.04, abs(mean) + 3 sigma 4.0 / 4.5 / 4.2;
  - replica ratio (tt / ss_cold / ss_hot / ff_cold / ff_hot): sigma 1.22 /
    1.44 / 1.18 / 1.65 / 1.12, abs(mean) + 3 sigma 4.2 / 5.0 / 4.4 / 5.1 /
    3.4, worst draw 4.00% (ss_cold; signoff/pending);
  - drift over temperature and supply at the held code (tt / ss_cold /
    ff_cold / ff_hot): abs(mean) + 3 sigma 3.7 / 4.1 / 5.9 / 4.2, worst draw
    4.58% (ff_cold), the row's 5% met by every draw.
  The replica's sigma now exceeds the calibrated Iq's at tt and ss_cold, so
  the difference of variances gives no estimate of the rest: with 20 draws
  a sigma is known to about +-16%, and the two come from different samples.
  What the estimate says plainly: at ff_cold the drift's abs(mean) + 3 sigma,
  5.9%, is over 5%, so beyond the 20 draws some parts calibrated at one
  temperature would leave 5% at another; the calibrated Iq itself (4.5% at
  worst) and each draw stay inside. The replica is the lever (above: six
  units for sqrt(1.5) less sigma).
- Changed: the rows' texts say what they hold (the worst of each corner's 20
  draws); iq_drift_mismatch runs at ff_cold too, the worst corner of
  iq_drift (20 drift runs more; its statistics are in the datasheet). Not
  changed: the design and every limit.

### The doubled feed slowed the comparator copy
- Seen: tests/cases/bias/ib_step.cir with the 98-unit feed: the comparator
  copy took 440 ns to settle within 0.1 uA after a 25% step of I_b at tt
  (6% overshoot), against 100-250 ns before and a 250 ns bit.
- Cause: the line lb carries 105 units (about 26 pF) instead of 56; its pole,
  gm(xmf) / C(lb), halved and left the regulated diode's loop underdamped.
- Fix: xmf's bias doubled (xnf W 40, 80 uA, 40 uA more from vdd): 155-255 ns
  rising and 95-115 ns falling at tt, ss -40 C, ff -40 C and ff 85 C, overshoot
  up to 4%.

### The met5 source-drop estimate was too low
- Seen: the layout script's one-dimensional ladder gave 80 uV of met5 drop for
  the main; a grid solve of the sheet (scratch, NumPy, equipotential ground
  point) gave 126.5 uV. For the two-unit replica drawing it had printed a
  0.094% ratio error that the grid puts near 0.17%.
- Cause: the ladder spreads each column's current over the whole 33 um of the
  sheet, but the current enters through a 1.4 x 5.2 um via area and leaves at
  a small ground point; the crowding near both was left out.
- Fix: the script solves the met5 sheet and the met4 strap in two dimensions
  (a cosine series of the sheet equation, each via area an even source or
  sink), checked first against a strip of known drop laid along x and along
  y (within 1%, or the script exits 1): 141 uV, ratio error 0.182% against
  the 0.5% limit.

### The vcas and gate wiring that the extraction leaves out (design review X5)
- Seen: the extraction keeps capacitance only, so no bench saw the metal
  between the core's pins and its units. The layout script now solves that
  wiring as a tree of segments from the drawn widths and lengths and the
  kit's sheet and cut resistances (its technology LEF, nominal; Magic's
  extraction rules give the same values), and prints R_far (pin to the
  farthest unit) and R_eff (the series resistance that the units, in
  parallel, see: R/3 for an even bus fed at one end). On the drawing of
  0f27462: vcas R_far 22.0 ohm, R_eff 5.09 ohm (1.0 um strap 4.3 ohm, 0.8 um
  row buses 12.6 ohm end to end); g R_far 27.9 ohm, R_eff 7.59 ohm, 11.4 ohm
  of it in the met1 bridge across the replica's columns (one via1 cut at each
  end). spice/pa_top.spice carries R_eff and the routes between the blocks
  (not drawn; assumed: 25 ohm of met2 from pa_bias's 10.9 pF to the vcas
  strap, 1.6 ohm from the driver's Rg to g). `signoff sim` runs, extracted
  core, all five corners for sparam ("base" = 0f27462, "wired" = the same
  drawing with the resistors): least K fell from 15.8 (ff_cold) to 11.7
  (ss_cold), 20.0 to 14.4 at tt, and the least moved from 2.4-3.8 GHz to
  1.9-2.0 GHz; S21 at 868 MHz fell 0.13-0.23 dB (tt 11.76 to 11.58 dB,
  ff_hot 10.44 to 10.21 dB). At tt, each net alone: the g wiring lowered S21
  by 0.33 dB and raised K (to 25.9); the vcas wiring lowered K to 11.0 and
  raised S21 by 0.15 dB, the cascode gate's own feedback through its
  resistance.
- Cause: the vcas decoupling sat in pa_bias, 30 ohm of wire from the cascode
  gates, and the g bus reached half its units through a one-cut bridge.
- Fix: 2.7 pF of vcas decoupling on the core (two MIM of 22 x 30 um beside
  the strap, top plates on gnd through the right dummy column's met4 pad),
  the vcas strap 3.0 um and the row buses 1.6 um (the outer channels 0.8 um
  taller), the g bus 2.0 um with 4 x 4 via1 cuts at each end of its bridge:
  vcas R_far 13.1, R_eff 2.33 ohm; g R_far 11.2, R_eff 2.33 ohm; the core
  118.0 x 82.0 um (was 91.5 x 80.4). Magic's extraction puts the new
  capacitors on the lumped vcas node, behind the 2.3 ohm of R_eff in pa_top,
  where in the drawing they sit at the strap: the simulation spares the
  units that much resistance to their decoupling. Runs "redrawn" (this
  drawing, extracted, with its estimates in pa_top), least K 17.1 (ff_cold),
  19.3 at tt; S21 at 868 MHz 0.06-0.10 dB under base (tt 11.68 dB, ff_hot
  10.34 dB).
- compress, extracted core (small-signal gain and its fall at +10 dBm, at
  434 / 895 MHz; base, wired, redrawn): tt 11.62 / 0.37, 11.74 / 0.17 dB;
  11.58 / 0.35, 11.55 / 0.07 dB; 11.63 / 0.37, 11.65 / 0.12 dB. ff_cold
  13.90 / 0.18, 14.05 / 0.09 dB; 13.87 / 0.14, 13.86 / 0.06 dB; 13.93 /
  0.18, 13.98 / 0.01 dB. ss_cold 13.01 / 0.38, 13.61 / 0.18 dB; 12.98 /
  0.36, 13.47 / 0.06 dB; 13.02 / 0.38, 13.53 / 0.13 dB. ss_hot (base,
  redrawn) 11.34 / 0.28, 11.35 / 0.13 dB; 11.34 / 0.28, 11.24 / 0.08 dB.
  ff_hot 10.71 / 0.09, 10.41 / 0.03 dB; 10.73 / 0.08, 10.30 / 0.10 dB.
  Supply power at +10 dBm moved under 0.2 mW. (ss_cold is the corner of
  least K with the wiring alone, ff_cold before and after the redraw.)
  The gain at +10 dBm moved less than the small-signal gain (tt, 895 MHz:
  11.57, 11.48, 11.53 dB), so the compression at +10 dBm did not grow. The
  P1dB rows are the model's, fitted on the core alone with ideal gate and
  cascode biases: the wiring in pa_top does not reach them.
- Model bench at tt (`signoff sim ... model`, run "redrawn"): P1dB 16.19 dBm
  (430 MHz) and 17.51 dBm (860 MHz), as before (17.53 dBm at 895 MHz);
  agreement at 868 MHz 0.55 dB (0.43 dB in the CI run of 60bc532): the
  transistor chain's gain at +10 dBm is 11.82 dB against the model chain's
  12.37 dB.

### The model fault went unseen once the core had its own decoupling
- Seen: with the redrawn core the planted model fault (pa_bias's vcas
  decoupling written with mult=6 for m=6: 1.8 pF of 10.9 pF) moved the
  agreement at 868 MHz, tt, from 0.55 to 0.93 dB (run "fault, mult"), under
  the row's 1 dB: not caught.
- Cause: the core's 2.7 pF now decouples the cascode gates, and pa_bias's
  capacitor sits 25 ohm away behind the route; losing most of it changes
  what vcas sees at 868 MHz from about 23 to 42 ohm, where it was 18 to
  100 ohm.
- Kept: the slip stays planted and is listed on signoff/pending as a miss
  (pa:faults:pa_bias_vcas_decap_mult). Added: a second slip in the same
  part, pa_bias's vcas decoupling written onto vca (the node of the line
  below it): agreement 1.25 dB at tt (run "fault, vca"; its records settled
  within 0.007 dB), caught by model_agree_typ. In the sign-off run of
  3ef2546 (vcas lowered since): the first 0.99 dB, still under; the second
  1.31 dB, caught.

### The replica ratio's draws fell on other devices
- Seen: `signoff run signoff/pa_core.toml` on the redrawn core: DRC, LVS,
  extraction and the layout fault pass; replica_ratio fails, 3.99% at
  ss_cold sample 11 against 3.4% (3 of 100 draws over), where the drawing of
  0f27462 gives 3.17% with the same seed (rerun here). The nominal ratio is
  the same to the last digit at every corner (core_ratio without samples,
  both drawings: 0.376% at tt, 0.591% at ss_cold).
- Cause: Magic lists the extracted devices in another order once the
  drawing changes, so each corner's 20 draws fall on other devices; the core
  runs its DC bench with the cascode gates on an ideal source, where neither
  the capacitance nor the wiring enters. With the new draws the mean of
  |error| is 0.9-1.3% against 0.7-1.0%; the replica's abs(mean) + 3 sigma of
  3.9% at ss_cold and ff_cold was already over its 3.4% share (design review
  X2; "The Iq budget, re-cut from the measured spread").
- Since: the ratio bench's cascode gates follow the lowered vcas (2.1 V
  against 2.2 V): 4.00% at ss_cold sample 11 (sign-off run of 442a33c).
- Not fixed: the row's limit sits inside the ratio's spread, so any redraw
  of the core can pass or fail it by the draw. On signoff/pending
  (pa_core:spec:replica_ratio) until the replica grows (six units would take
  the sigma down by sqrt(1.5), for 1 mA more) or the Budgets are re-cut.

### The calibrated Iq's spread at ff_cold, and the six-unit replica
- Seen: the calibrated Iq over 20 mismatch samples at ff_cold (own rows
  iq_cal_mismatch_ff_cold, every draw, and iq_cal_mismatch_3sigma, abs(mean)
  + 3 sigma of the signed error at the four sampled corners): worst draw
  3.67% (sample 18) but abs(mean) + 3 sigma 6.06% (mean +0.98%, sigma 1.69%;
  `signoff sim signoff/pa.toml cal --corner ff_cold --samples 20`). The row
  is on signoff/pending.
- Cause: the replica-to-main ratio (4 units against 24, N = 6) spreads the
  stage's current per unit of trimmed current (replica_ratio's own abs(mean)
  + 3 sigma is 3.4-5.1% by corner), and the search's one-sided step adds up
  to 1.2%.
- Attempt 1, six replica units (architecture, release 2, "Replica re-cut";
  a branch of this work, not merged): pa_core in 17 columns (dummy, 6 main,
  3 replica, 6 main, dummy, both rows), the feed 148 units with its cascode
  at W 8 a unit, xmf at 120 uA, pa_ota's Cc 11.4 pF and Rz 6.8 kohm (with Cc
  unchanged loop_pm fell to 50.2 deg at ff_cold; with 1.5x Cc and the W 16
  cascode, 58.9 deg). Figures (`signoff run signoff/pa_core.toml`, `signoff
  sim` of cal, pae, model, loop): replica_ratio 2.37% at worst (was 4.00%),
  the calibrated Iq's abs(mean) + 3 sigma 3.28-4.21% at the four sampled
  corners (4.03% at ff_cold), PAE 10.22% at ff_hot, the stretch PAE 11.88% at
  tt (12.4%), loop_pm 63.9 deg at ff_cold, cmp_settle 123 ns at ss_hot. But
  the half-rate calibration then found a code 1 LSB off the 4 MHz code in 2
  of the 60 samples (tt sample 17, ss_cold sample 13; row
  cal_halfrate_code_mismatch, met before): on the samples cmp settled in up
  to 237 ns, 17 of 60 over 125 ns (221 ns before). The larger feed loads
  line lb more (design review Y7); xmf at 160 uA made it worse (3 of 80
  half-rate codes off, settling 354 ns at tt). Not landed: it breaks a row
  that holds. The comparator path's settling on the samples comes first.
- Attempt 2 (landed): the same replica on the comparator path as mended
  since ("The comparator's near-balance decisions": pa_comp's transimpedance
  stage, line lb's faster follower), with xmf scaled to lb's 154 units:
  480 uA (W 480; at 320 uA a 25% rise took 180-436 ns to within 10 nA, at
  480 uA 164-344 ns; ib_step.cir's set-up). cal bench, 20 samples at each of
  tt, ss_cold, ff_hot, ff_cold (signoff sim, extracted core): the half-rate
  code equal in all 80, abs(mean) + 3 sigma of the calibrated Iq 3.48%,
  4.31%, 3.04%, 3.96%, every draw within 3.02% at ff_cold; pae at ff_hot
  10.04% (0.04 points over the locked 10%: the replica's 1 mA and lb's
  follower take the rest of the margin). The clean-clone CI gives the
  figures of record (README).
- Also found there: layout/pa_core_checks.tcl reads the replica's strap from
  two fixed columns; with three it printed a wrong mean (-14.2 uV).

## Sign-off run time

### The compress bench ran past its 30 minutes
- Seen: `bash .ci/run` on a clean clone (the replica of four units), with two
  more simulations running beside it: the compress bench had not finished
  after 30 minutes at any corner (15 of its 16 records written), so
  gain_flat_434, gain_flat_895 and supply_power were not measured. Alone at
  tt it took 21 min; the whole run took 65 min, against the architecture's
  30 (CI budget).
- Cause: 16 records of 270 ns at 10 ps steps (eight drive levels a band), of
  which post.py reads the small-signal one and the two around +10 dBm. Larger
  steps are no way out: 20 ps steps moved dev434_db from 0.392 to 0.287 dB
  and dev895_db from 0.180 to 0.089 dB (tt).
- Fix: compress and pae run a small-signal record, take from it the drive
  that would give +10 dBm at that gain, and run that drive at -1, 0 and
  +1 dB: four records a band. Same corner, fixed sweep against the new decks:
  dev434_db 0.3921 / 0.3924, dev895_db 0.1801 / 0.1789, pdc_mw 82.16 / 82.25
  (tt); pae_pct 12.189 / 12.187 (tt) and 10.829 / 10.842 (ff, 85 C). compress
  takes 11.5 min a corner, pae 8.5 min. The drift bench's temperature sweeps,
  whose every point converges from scratch, went from 5 C to 12.5 C steps
  (92 s to 43 s a run; iq_drift_pct unchanged at tt).

### Still over the 30 minutes
- Seen: the clean-clone run of 578a34b took 48 min here with a helper beside
  it (35.6 min on the CI machine). Single runs at tt (one thread each, this
  machine): system 391 s, imd3 383 s, compress about 690 s, pae about 510 s,
  startup 114 s, drift 58 s, cal 33 s, loop 30 s, sparam 18 s; with 60
  mismatch samples each for cal and drift, about 17,000 s of simulation.
- Fix: imd3 places its drive from a short two-tone small-signal record and
  runs three records of 300 ns instead of five; pae's small-signal record,
  which only places the drive, is 100 ns; compress's small-signal records
  (a figure: the reference gain) are 150 ns, settled to 4e-5 dB at tt;
  drift sweeps temperature in 25 C steps (ngspice's temperature sweep
  converges every point from scratch, about 1.9 s a point; more Newton
  iterations, `noopiter` and KLU were tried and were slower or no faster):
  39 s a run against 56 s, iq_drift_pct unchanged at tt.

### Operating points from scratch, and simulated time nobody reads
- Seen: the clean-clone run of b0fca57 took 38-44 min here and 35.4 min on
  the CI machine. Summed over the run folders (full load): compress 3562 s,
  drift 2992, cal 2701, system 2229, pae 1957, imd3 1824, startup 1019; the
  rest under 500 s; 16,800 s in all over 8 cores.
- Cause 1, every operating point from scratch: Newton's method does not
  converge on the amplifier from scratch; ngspice falls back to gmin stepping
  (the dynamic kind folds near gmin = 1.4e-8 S, then true gmin stepping
  converges), 1.6 s an operating point against 0.07 s for a direct solution.
  Every point of a `dc temp` sweep starts from scratch the same way, even
  0.2 C from the last. Tolerances (abstol, vntol, reltol), more iterations
  (itl1 400, 2000), rshunt and gmin did not help (rshunt 1e9 and gmin 1e-10
  moved Iq by 0.5%). Guesses of every net of pa_bias and pa_ota and the nets
  between the blocks, from the same corner's own operating point, let Newton
  converge directly (ss, -40 C: all six temperature points); tt's guesses at
  ss mostly did not, nor did guesses of the reference's five nets, of the
  gate nets or of the OTA alone; adding the DAC's up-shifters, set from the
  code, changed nothing.
- Fix 1: benches/nodeset.inc (nodesets as parameters, tt defaults) in the
  fixture; the drift, compress, pae and imd3 decks set them from each
  operating point of their trim search, and drift again before each
  temperature sweep at its supply. drift's figures are the same to 5 digits
  at the five corners and in the 40 samples of ss_cold and ff_hot; a run fell
  from 43 s to 20-46 s (hot corners still fall back at the far end of the
  sweep).
- Found on the way: 4 of the 20 ss_cold samples voided the drift bench,
  "no operating point at bit 0". The check read any cmp/vcore under 0 as
  the missing operating point's preset (-1), and a low cmp solves a hair
  under 0 V (sample 5: cmp/vcore = -2.2e-9, in a separate test run of the
  same deck). It now tests under -0.5: all 20 samples pass, with the figures
  of the last CI run.
- Cause 2, simulated time that no figure reads:
  - system ran its whole 6.6 us power-up at steps of at most 100 ps for a
    tone that starts at 5.75 us;
  - compress, pae and imd3 ran a small-signal transient record, then three
    driven records, of which post.py reads two;
  - the cal bench's test-mode power-up (iq_precal, a corner row) also ran on
    each of the 60 mismatch samples, whose rows read only iq_err_pct;
  - the startup power-ups ran 7-8 us past their release.
- Fix 2:
  - system: steps of at most 5 ns; the truncation-error control takes
    29-54 ps steps while the tone is on, the same steps and figures as
    before to 5 digits at tt, in 272 s against 517 s.
  - compress, pae, imd3: the small-signal gain and the first drive from an
    AC analysis; the first record at that drive; its fundamental, read in
    the control section (the record resampled at 10 ps, projected over the
    last whole periods), places the second record 1.5 times the remaining
    distance plus 0.1 dB beyond the target, so that the two bracket it.
    At tt: gain_ss434 11.620 dB from AC against 11.629 dB from the -20 dBm
    record (dev434 0.374 against 0.365 dB; 895 MHz likewise 0.010 dB),
    pae 12.099% against 12.093%, imd3 -49.317 against -49.321 dBc.
    Simulated time: compress 1.08 us a corner against 1.92, pae 0.54
    against 0.91, imd3 0.60 against 1.03.
  - cal: a mismatch sample runs only the calibrated power-up (the header's
    MC_MM_SWITCH tells a sample from a corner run).
  - startup: each power-up stops 2.25 us after its release (14, 23, 22,
    19 us became 8, 17, 17, 13.5 us); the same settle_us to 4 digits at tt
    and ff_hot.

- Result: the clean-clone run of fcd3557, with the model bench added (about
  8 CPU-minutes a corner), took 28.8 min here (spec 1400 s, faults 228 s);
  the run of 0182688 before it (its model bench failed at once: the
  nodesets' include not found) summed 10,943 s of run folders without the
  model bench, against 16,800 s before the cuts.

### The model fault's run would have doubled the model bench
- Seen (read in the sign-off tool's fault check, not run): a [[fault]] with
  fails = "spec:ROW" re-runs ROW at every corner ROW has, with
  cores // faults cores (2 of 8 with three faults), after the rest of the run.
  With fails = "spec:model_agree" the model bench's five corners, about
  8 CPU-minutes each, would add 15-20 minutes to CI.
- Fix: the own row model_agree_typ holds model_agree's figure (agree_db) and
  limit at tt alone, and the model fault names it; model_agree itself still
  holds the figure at every corner. The catch at tt: 0.435 dB clean, 1.414 dB
  with the fault (the model bench's design notes below).

### The CI machine's 30 minutes, again
- Seen: the clean-clone run of 2637622 (the same benches as fcd3557) took
  32.8 min here (spec 1636 s, faults 240 s, 225.7 CPU-minutes), where
  fcd3557 had taken 28.8; the CI machine took 30.2 min on it. Summed run
  folders (full load): compress 2747 s, model 2302 s of wall time on two
  processes, drift 1644, cal 1481, system 1446, pae 1349, imd3 1079,
  startup 528; the rest under 200 s. The spec check runs eight at a time
  and is bound by CPU time; the faults' check is the model bench alone at
  tt (236 s: the two transistor records of each frequency one after the
  other, in two slots with the core and the model chain) beside two short
  faults.
- Tried, no help:
  - the KLU solver (`.options klu`) on the pae deck alone: 186 s against
    181 s;
  - drift's temperature points one at a time (a one-point `dc temp`
    each), each from the nodesets of the point before: 37.2 s against
    37.8 s at ff_hot, the same figures.
- Cause, drift: most of its gmin stepping was in the trim search's
  operating points (ff_hot: 4 of 6 fell back), and there the comparator's
  nets, left free so as not to steer the decision, were what Newton could
  not find. Guesses for the DAC's up-shifters from the code being tried did
  not help (13 fallbacks at ff_hot, as before).
- Fix:
  - nodesets for the comparator's nets (benches/nodeset.inc), set from
    the operating point before like the others: the search's operating
    points converge directly after the first. The decision is the
    comparator's DC solution, which a guess does not choose: the drift
    bench's 65 runs (five corners, 60 mismatch samples) found the same
    codes as in the clean-clone run of 2637622, their iq_drift_pct within
    0.0013 points.
  - with those, drift's temperature points one at a time from the point
    before: ff_hot 4 fallbacks against 13; 18.3 s against 31.6 s for the
    same deck run side by side; iq_drift_pct the same to 4 digits and
    iq_span_pct within 0.001 points (the tolerance of a converged point).
  - the model bench runs the two transistor records of each frequency side
    by side, at -0.8 and +0.8 dB about the drive that gives +10 dBm at the
    ac gain (they bracket +10 dBm at every corner; a third, placed from the
    nearer, only where they do not), with up to five ngspice runs at once.
    The same CPU time; alone (the fault's run at tt) the bench takes about
    one transistor record and the core, fit and model chain after it.
    agree_db 0.4333 against 0.4354 dB at tt (the pair read between moved).
- Result: the clean-clone run of 60bc532 took 25.2 min here, nothing else
  running (spec 1314 s, faults 117 s; 184.4 CPU-minutes against 225.7),
  SIGNOFF PASS on both configurations with the same figures as before to
  the third digit (model_agree 0.542 against 0.546 dB at ff_hot); the
  model fault's run needed no third record (agree_db 1.410 dB at tt).
- This machine's speed moved by a third within the session: the pae deck at
  tt, alone, took 181 s at 00:59 and 248 s at 04:00. The same benches took
  25.2 min (60bc532, 184.4 CPU-minutes), 29.3 min (ad74309, 214.3) and
  32.6 min (83c41c6, 238.3) in clean-clone runs, nothing else running for
  the last. Compare run times against such a reference, not across hours.

### The benches of the amplifier in its system
- Seen: the clean-clone run of 3ef2546 (hold, vswr, the slow ramps, the
  half-rate calibration, 20 drift samples more at ff_cold, 10 power-up
  samples at ff_hot) took 44.6 min here with the model sweeps (up to five
  ngspice runs) beside it for 36 of them: 267 CPU minutes (user), spec check
  2388 s, faults 163 s. Single runs, alone or two at a time: hold 185 s a
  corner (the 434 MHz records at 50 ps steps, 30 s each against 54 s at
  25 ps), vswr 416-456 s at each of its two corners, startup's slow ramps
  56-69 s a corner, the half-rate run about 14 s (65 runs).
- Not measured here: the run alone on the machine; the CI machine's time
  is the landing's.

## The logic through the flow

rtl/pa_cal.sv through the stock OpenROAD flow on sky130hd (`make flow`:
mk/flow.mk, flow/config.mk, flow/pa_cal.sdc; work folders under build/flow),
read by flow/report.py; the flow bench of signoff/pa.toml runs both with the
work folders in its own run folder.

- Set-up: yosys's slang front end (SYNTH_HDL_FRONTEND = slang); CORNERS =
  slow fast, ss 1.60 V 100 C and ff 1.95 V -40 C; 5% derate early and late;
  HOLD_SLACK_MARGIN 0.1 ns; a 90 x 90 um die with 70 x 70 um of rows; two
  threads. Clock 250 ns. The code and the flags are due 25 ns after the edge
  and cmp may arrive 225 ns after it: the analog path (up-shifters, DAC,
  mirror, comparator) gets 200 ns of the period. cmp is not synchronised (see
  the logic's header) and keeps its setup and hold checks, hold from 0 ns.
  bias_ok, cal_en, tm_precal and rst_n are bounded by a 5 ns max delay from
  the pin, without clock latency, with no hold or removal check.
- Result (`signoff sim signoff/pa.toml flow`, routed and extracted, finish
  report): 34 flip-flops, 237 instances with the taps (fill aside), 41% of the rows;
  worst setup slack 4.38 ns (slow: the max delay from cal_en into its first
  synchroniser stage; the worst clocked path, cmp into the code, has
  22.19 ns); worst hold slack 0.10 ns (fast: removal from the reset
  synchroniser into the state register); 0 violations after detailed routing
  (112 after the first pass, 0 after the fourth). The bench takes 87 s.
  Without the derate the same design gives 4.39 ns and 0.12 ns (OpenSTA on
  6_final.odb with its SPEF, at both corners).

### Twenty hold buffers from the clock uncertainty
- Seen: the first run met every row, but the flow had inserted 21 hold
  buffers, for about 100 cells of logic (38 timing-repair buffers in all).
- Cause: the 0.25 ns clock uncertainty applied to hold as well: with the
  0.1 ns margin, every short register-to-register path (synchronisers, the
  trial shift) needed 0.35 ns plus the hold time beyond the clock-to-output
  delay.
- Fix: uncertainty 0.25 ns for setup (the reference's jitter from one edge to
  the next) and 0.05 ns for hold (one edge against itself, the tree's skew
  being timed): 2 delay cells, 19 timing-repair buffers, hold slack
  0.10 ns (was 0.09), setup unchanged.

## The stage's model: first cut

model/pa_stage.va is the main path of pa_core (gate, drain, ground) as its
equations: a class AB transfer about the quiescent point (slope gm, an
exponential expansion of voltage Ve) limited in Rapp form above (Imax, p) and
at cut-off below (Iq, q), a first-order lag tau of the transconductance, a
drain fold tanh(max(V(d) - Vsat, 0) / Vk) with the plateau's slope lam about
the quiescent drain Vdq (design review R12), and Cin, Cout. `make model`
compiles it with OpenVAF into build/model/pa_stage.osdi and checks that it
loads in ngspice and carries 12 mA at its quiescent gate voltage.
benches/core_amam.sp (since replaced by the model bench's core deck, see
"The model's bench") recorded pa_core alone with the bench's own bias (design
review W4): ideal gate source at the voltage that gives 12 mA (DC search),
cascode gate 2.26 V, drain from vdd through R_B and a 100 nH choke, loaded by
40 ohm (R_L) and by 80 ohm; 868 MHz, gate amplitudes 0.01-0.5 V; and the
output characteristic at gate offsets 0-0.4 V. model/fit.py fits them.

Runs (all at tt, one thread each, extracted pa_core; scratch configuration
in build/ that adds the bench, the OSDI library and the fitted card):
- `signoff sim <scratch>.toml core_amam --corner tt`: 9.7 min alone, 12.3 min
  beside another simulation (24 RF records of 80 ns at 10 ps steps, the
  transfer curve and five output characteristics); vq_v = 0.73008 V,
  iq_ma = 12.000, vdq_v = 3.162 V.
- `python3 model/fit.py <run folder>` (3 s): Vgq 0.7301 V, Iq 12 mA,
  gm 0.1525 S (DC slope 0.1510 S), tau 26.1 ps, Ve 0.141 V, Imax 130 mA,
  p 0.89, q 1.89, Vsat -0.052 V, Vk 0.520 V (knee, where the fold leaves 95%:
  0.90 V), lam 0.018 /V, Vdq 3.162 V, Cin 2.01 pF, Cout 0.660 pF (the drain
  bench's C_d: 0.686 pF). Residuals: |I1| 1.8% rms, 5.0% worst; DC current
  2.9% of Iq rms, 6.2% worst; output characteristics 3.3% rms. The worst
  records are those whose drain dips to 0.3-1.2 V (40 ohm at 0.22-0.3 V of
  gate swing: |I1| 2.5-4% high; 80 ohm at 0.22-0.3 V: 3.5-7% low): the tanh
  fold's knee is too round for the cascode's. Two runs of the bench gave the
  same parameters to all printed digits.
- The compiled model against fit.py's equations (scratch, plain ngspice with
  the OSDI library): the fitted model in core_amam's loads at the same 24
  drives; fit.py's prediction on the simulated waveforms matches the
  simulated |I1| within 0.16% and the DC current within 0.32% of Iq.
- The chain with the model, source -> pa_driver -> pa_stage -> pa_lcl -> 50
  ohm (scratch deck; gate bias Vgq through pa_bias's gate feed, Rf 0.53 kohm,
  Cf 7.3 pF, Rb 1.34 kohm; the driver fed 100 uA): 28 s for both bands (32
  records of 250 ns). Drive: a -20 dBm record gives the small-signal gain and
  the drive that would give +10 dBm at that gain; it is run from -2 to +12 dB
  about it in 1 dB steps, available power from the 50 ohm source, so that two
  records bracket +10 dBm of output (the gain is interpolated there as the
  compress and pae benches do) and the sweep reaches 1 dB under the
  small-signal gain past the model's expansion (+0.6 dB). Every record that
  a figure is read from passes the benches' settling estimate.
- The transistor chain: `signoff sim signoff/pa.toml pae --corner tt`
  (6.5 min) for 868 MHz, its records read by the same interpolation; the
  P1dB sweep below (30 min, cut short).

| At tt | Model chain | Transistor chain |
|---|---|---|
| Small-signal gain, 868 MHz | 12.10 dB | 11.72 dB |
| Gain at +10 dBm, 868 MHz | 12.33 dB | 11.90 dB |
| Drain minimum at +10 dBm, 868 MHz | 1.88 V | 1.93 V |
| Stage current at +10 dBm, 868 MHz | 18.8 mA | 19.2 mA |
| Small-signal gain, 434 MHz | 11.88 dB | 11.57 dB |
| Gain at +10 dBm, 434 MHz | 12.25 dB | 11.97 dB |
| P1dB, 868 MHz | 17.5 dBm | above 16.75 dBm (gain 0.23 dB under small-signal there) |
| P1dB, 434 MHz | 16.19 dBm | 16.17 dBm |

Agreement at +10 dBm: 0.43 dB at 868 MHz (the model_agree row allows 1 dB),
0.28 dB at 434 MHz (design review R12's own row). The transistor chain's
P1dB is from a scratch copy of the compress deck with the same trim search
and records of 270 ns, driven 0, 2, 4, 5, 6, 7 and 8 dB above the drive for
+10 dBm at the small-signal gain: it ran into the 30-minute limit of a run
(about 2 min a record at tt) before the last 868 MHz record, so the 868 MHz
sweep ends at 16.75 dBm of output, short of its P1dB.
Both chains reach P1dB far past the design's drain floor: at 434 MHz the
drain dips to 0.50 V (model) and 0.52 V (transistors) there, at 868 MHz to
0.47 V (model). The nfet_01v8 voltage limits (design review R8) are not
checked at those drives, and the model's fit is least accurate there (the
records' worst region).

### pre_osdi is not a .spiceinit command
- Seen: the load check printed "pre_osdi: no such command available in
  ngspice" and "Unable to find definition of model".
- Cause: ngspice 45 does not take pre_osdi in .spiceinit; the command that
  loads a library there is osdi.
- Fix: `osdi <library>` in the check's .spiceinit; signoff's runs take the
  library from [spice] osdi.

### A warning voided the bench's first run
- Seen: the first core_amam run wrote all its records, then signoff reported
  "vector vq_v is not available or has zero length" as the run's error.
- Cause: vq_v, measured in the DC plot, was printed after `reset` and `op`,
  whose plot no longer holds it; signoff voids a run on any ngspice error.
- Fix: vq_v is printed in the DC plot, iq_ma and vdq_v after the operating
  point.

### Cout at twice the drain capacitance
- Seen: Cout from the small-signal record at 40 ohm alone came out 1.33 pF
  (1.00 pF at 80 ohm), against 0.686 pF from the drain bench.
- Cause: the drain current lags the gate by 8.1 deg at 868 MHz beyond what
  the drain's capacitance gives (the cascode's source node and the channel);
  with one load, a lag in phase with the drain swing reads as capacitance.
- Fix: the two loads' different drain swings separate them: Cout 0.660 pF and
  a lag of 26.1 ps, which the model carries as an internal node
  (V(gx) + tau dV(gx)/dt = V(g)): continuous-time, no delay operator.

### The AM-AM fit stopped in a local minimum
- Seen: on records made from known parameters with gm and Imax doubled, the
  fit returned gm 6% off with p 0.2 and q 3.1 (residual 1%).
- Cause: one start (Imax 3 Iq, p = q = 1) far from the answer; the shape
  parameters trade against each other.
- Fix: Imax starts from the highest current the records reach, from four
  starts (Ve 0.15 or 0.5 V, p 0.8 or 2); the best is kept. Both synthetic
  sets come back within 1%.

### The drain floor came out below 0 V
- Seen: the first fit of the fold, tanh(max(V(d) - Vsat, 0) / Vk), to the
  output characteristics normalised at their top gave Vsat -0.08 V and
  Vk 0.63 V; the model's declared range [0, inf) then stopped the chain's run
  ("Parameter Vsat is out of bounds!"). Holding Vsat >= 0 made the fit worse
  (output characteristics 5.6% rms, |I1| 5.4%, DC 9.2%), and fitting Vsat and
  Vk on the RF records together with the AM-AM diverged (28% rms).
- Cause: the characteristics rise 2% a volt on their plateau, which the
  normalisation at 3.6 V charged to a wide fold; and the stage's current
  falls smoothly from its knee to zero at 0 V, with no flat floor for Vsat to
  sit on.
- Fix: a plateau slope lam about the quiescent drain (curves normalised there)
  and Vsat free down to -1 V: Vsat -0.05 V, Vk 0.52 V, knee 0.90 V; residuals
  |I1| 1.8%, DC 2.9%, characteristics 3.3% rms. Vsat is the fold's origin,
  the knee the drain floor that R12 names.

### The model's P1dB lay outside the first sweep
- Seen: the first model chain swept 6 dB above the drive for +10 dBm and
  never fell 1 dB under its small-signal gain; at 434 MHz, records of 150 ns
  failed the settling estimate.
- Cause: the class AB transfer expands (gain +0.6 dB at 14.5 dBm) before the
  drain fold compresses it; the gate feed's RC (Rb with the coupling
  capacitor) moves the gate's average for longer at 434 MHz.
- Fix: the sweep reaches +12 dB, records of 250 ns: every record settled.

### Open
- The tanh fold's knee is rounder than the cascode's: |I1| errs by 4-7% where
  the drain dips to 0.3-1.2 V, which is where P1dB is read. The knee moves
  with the current (the output characteristics reach 95% of their
  quiescent-drain current at about 1.2 V at 12 mA, 0.9 V at 66 mA, 1.0 V at
  135 mA), which no fold of V(d) alone follows: a Rapp-form fold with its
  own sharpness gave 3.15% rms on the characteristics against tanh's 3.30%
  (scratch), not worth its parameter.
- Gain at +10 dBm differs by 0.43 dB at 868 MHz, 0.38 dB of it already at
  small signal; the model chain's gate bias is ideal and the transistor
  chain's comes from the calibrated loop: not traced further.
- Fitted at tt only, with vcas at its tt level; a corner's bench must bias the
  cascode gate as pa_bias does at that corner.
- Not yet a sign-off bench: the model rows need one command bench that, at
  each corner, records pa_core from $SIGNOFF_NETLIST, fits, runs the model
  chain over 430-440 and 860-930 MHz and the transistor chain at 868 and
  434 MHz, and exits non-zero on any failure; a bar on the fit's residuals;
  the model's PAE; the model fault of design review W4 with a run that shows
  its catch; and a run time that fits the CI budget (tt alone: records 10 min,
  transistor gain 6.5 min, model chain 0.5 min).

## The model's bench

benches/model.py is the model bench of signoff/pa.toml, a command bench run
at each corner (design review R12, W4). In its own folder a step: the
transistor chain (pa_top through the shared fixture) with the trim searched
on its own comparator and the stage released, its operating point (vcas, the
main gate, Iq, the driver's bias current) and an ac analysis; two records of
it at 868 MHz and two at 434 MHz, placed about +10 dBm (the first at the ac
gain, the second from what the first gave); pa_core alone (the extracted
netlist, benches/model_core.inc) with its gate at 12 mA and its cascode at
the chain's vcas, fed by the bench; the fit (model/fit.py) and its card; the
model chain (benches/model_chain.inc: the same pa_driver fed the chain's
bias current, pa_stage with the card, the same pa_lcl; the gate fed through
a copy of pa_bias's gate feed) at 430-440 and 860-930 MHz for P1dB and at 868
and 434 MHz for the gain at +10 dBm and PAE. Two ngspice runs at once.

| Figure (model bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| p1db_low_dbm (least of 430, 435, 440 MHz; all at 430) | 16.18 | 15.91 | 14.82 | 16.37 | 15.98 | model chain |
| p1db_high_dbm (least of 860, 895, 930 MHz; all at 860) | 17.51 | 16.92 | 16.02 | 18.21 | 17.75 | model chain |
| pae_typ_pct (868 MHz, +10 dBm) | 12.44 | 14.08 | 13.57 | 11.66 | 11.06 | model chain; vdd and vcore from the transistors |
| gain at +10 dBm, 868 MHz: model / transistors (dB) | 12.38 / 11.94 | 14.26 / 13.81 | 12.03 / 11.52 | 14.50 / 14.16 | 10.96 / 10.42 | both |
| gain at +10 dBm, 434 MHz: model / transistors (dB) | 12.31 / 11.99 | 13.79 / 13.40 | 12.00 / 11.62 | 14.39 / 14.08 | 11.23 / 10.80 | both |
| agree_db (868 MHz) | 0.435 | 0.454 | 0.510 | 0.349 | 0.546 | both |
| agree_434_db | 0.321 | 0.392 | 0.372 | 0.308 | 0.430 | both |
| fit residuals, rms: I1, DC, output characteristics (%) | 1.6, 3.4, 3.3 | 2.0, 4.2, 3.5 | 1.7, 4.1, 3.8 | 2.8, 4.7, 4.3 | 1.9, 2.9, 3.3 | extracted core |
| largest settling estimate of a record read (dB) | 0.0042 | 0.0030 | 0.0023 | 0.0003 | 0.0017 | both |
| run time, wall and CPU (min) | 4.9, 8.5 | 4.5, 8.1 | 3.9, 7.0 | 4.3, 7.6 | 4.7, 8.1 | - |

tt is run m4 (`signoff sim signoff/pa.toml model --corner tt`), ss_cold and
ff_hot runs m5, ss_hot and ff_cold runs m6 (the same, one after the other),
each with other simulations on the machine (load 1.5-4); the extracted pa_core, the other
blocks schematic. The model's PAE is under the 20% stretch row at every
corner (the design review's estimate of drain efficiency, about 18% at tt,
put it out of reach). At tt the figures are close to the first cut's
scratch run (P1dB 16.19 and 17.5 dBm, agreement 0.43 and 0.28 dB).

### The first core deck took ten minutes
- Seen: benches/core_amam.sp took 9.7 min at tt for 24 records.
- Cause: a second pa_core (for the output characteristics) was in every
  transient, and each record gave the drain feed (a 100 nH choke on 100 pF,
  a 3.9 ns decay) 50 ns before its window: records of 80 ns.
- Fix: one core; its output characteristics by sweeping the feed with R_B set
  to 1 mohm. A 30 nH choke on 30 pF (Q 0.6): the drain current is steady
  within 1e-4 dB by 14 ns after the tone starts (scratch, tt, 0.01 and 0.5 V
  of gate at 40 and 80 ohm). Twelve records (0.01, 0.1 ... 0.5 V at each load) of
  37.5 ns: 71 s at tt. fit.py judges each record's drain current (its
  fundamental and average, three windows of 6 periods, floor 2e-3 dB). The
  fit at tt (run m4: gm 0.1525 S, tau 26.3 ps, Ve 0.143 V, Imax 130 mA,
  p 0.92, q 2.05, knee 0.91 V, Cin 2.01 pF, Cout 0.660 pF) is the first cut's
  within 4% on every parameter but q (2.05 against 1.89).

### ac lin 2 wrote one frequency
- Seen: `ac lin 2 434e6 868e6` followed by wrdata wrote only the 434 MHz row.
- Fix: `ac lin 3 434e6 868e6` for the transistor chain (434, 651 and
  868 MHz), a 1 MHz grid (`ac lin 501 430e6 930e6`) for the model chain; the
  reader refuses a frequency the table lacks.

### The fit's test records were not steady
- Seen: the new settling check of fit.py refused the tests' synthetic records
  at 80 ohm with gm doubled (steps of 0.1 dB between windows).
- Cause: the tests solved the drain of a resistive load by a damped fixed
  point, d = VDC - R (i(d) - mean); near the fold its loop gain is about 16
  and the iteration jumped between two values at some points.
- Fix: at each point a bisection of d + R i(d) = VDC + R mean (it rises with
  d), the mean by the secant method; dV(drain)/dt for Cout's current from the
  drain's own equation, not from differences on the scattered steps.

### The Rapp limit overflowed in the fit
- Seen: numpy overflow warnings from fit.py; (x / Imax)^(2p) overflowed for
  the large p of some trial steps, and x / inf gave 0 where the limit is Imax.
- Fix: the Rapp form in logs (logaddexp).

### Records refused at their settling floor
- Seen: the first settings (transistor records of 200 ns, model records of
  250 ns at 20 ps) passed at tt and ff_hot; at ss_cold a model record near
  P1dB (435 MHz) was refused, its steps 8.8e-4 and 9.8e-4 dB just over the
  floor (7.7e-4 dB) and not shrinking; with the transistor records at 250 ns
  both 434 MHz records were refused at tt the same way (steps 7.9e-4 and
  8.3e-4 dB), where at 200 ns they had passed.
- Cause: tails of about 70 ns that are not single exponentials. At tt, 434 MHz,
  +10 dBm (scratch record of 700 ns) the transistor chain's output rises
  0.005 dB over the first 170 ns, with the main gate's DC (0.2 mV), then
  falls back: at 200 ns the steps are small because they turn, at 250 ns they
  are at their steepest. Near P1dB at ss_cold (435 MHz) the model chain's
  gate DC falls by 0.7 mV with a time constant of about 70 ns, and its output
  with it.
- Fix: transistor records of 300 ns at 434 MHz (the scratch record passes at
  every end from 300 ns on) and 250 ns at 868 MHz; model records of 300 ns (a
  scratch record of the refused drive, 600 ns, passes at every end from
  250 ns, at 10 ps and at 20 ps; the bench's own 250 ns record had failed on
  its scatter). 20 ps for the model chain holds the figures: against 10 ps,
  gain within 0.01 dB at tt; 40 ps moved the gain up to 0.03 dB and its
  scatter failed a settling estimate.

### The bench's run time
- Seen: four transistor records of 270 ns (the compress bench's length) take
  8 min at tt on one core, over the 6 minutes the bench may take.
- Fix: the first drive from an ac analysis at the released operating point
  (no small-signal record), two records a frequency, the driven records at
  the code the bias run's search found (six operating points fewer each:
  5.9 and then 4.9 min at tt, runs m3 and m4, other simulations running
  beside them, load 2-4), and the runs two at a time: 434 MHz's records
  first, then 868 MHz's, the core, fit and model chain in the gaps. The model
  chain is cheap (about 1 s a record at 20 ps).

### The first model faults were not caught
- Seen, at tt on patched copies: pa_bias's Rb drawn in res_generic_po
  (0.17 kohm against 1.34 kohm) lowered the transistor chain's gain at
  +10 dBm by 0.40 dB at 868 MHz and 0.52 dB at 434 MHz: agreement 0.83 and
  0.84 dB, under the 1 dB limit. vcas's decoupling wired to vca instead
  leaves vcas undecoupled (removed, in a scratch record: 2.8 dB less gain at
  868 MHz), but the records did not settle (0.077 dB left at 868 MHz after
  200 ns): the bench exited with no figure, which is no catch.
- Cause: the driver, a source follower behind Cc2 and Rg, drives the stage
  gate from about 50 ohm, so a resistive load there costs little. Without
  vcas's decoupling, vcas's DC moves under drive (decoupling removed: +85 mV
  at 868 MHz, scratch) and the output took hundreds of ns to settle; not
  traced further.
- Fix: the planted slip is vcas's decoupling written with mult=6 for m=6
  (the kit's capacitor takes mult only into its mismatch term: 1.8 pF of
  10.9 pF, the pitfall of "mult= on cap_mim_m3_1 does not scale the
  capacitance"). With records of 200 ns its 434 MHz records drifted too
  (steps of 0.003 dB, not shrinking); at the lengths above they settle, and at
  tt (run f2 on a patched copy) the transistor chain's gain at +10 dBm falls from 11.94 to
  10.96 dB at 868 MHz and from 11.99 to 11.22 dB at 434 MHz while the model
  chain's stays at 12.38 and 12.32 dB: agree_db 0.435 to 1.414 dB
  (model_agree fails), agree_434_db 0.321 to 1.100 dB. Listed as a fault in
  signoff/pa.toml.

### The longer model sweep: two refused records at ss_cold
- Seen (`make model-sweeps` of 7516d4f: 26 frequencies at each corner):
  at ss_cold the records either side of P1dB at 880 and 890 MHz were
  refused by the settling estimate (steps of -0.0007 then -0.0009 dB
  between the three windows, growing: a drift, not a decaying tail), so the
  bench failed at that corner; the other 24 frequencies there and every
  frequency at the other four corners settled, and the sign-off's own
  frequencies (860, 895, 930 MHz) settled at every corner. The two
  values (16.93 dBm) lie on the curve of their neighbours.
- Not traced: near P1dB the model chain's gate and drain DC recover with
  about 70 ns at ss_cold (above); a longer record was not run.
- Kept: model_p1db.dat says which P1dB stood on refused records
  (written before the bench judges them), docs/model-sweeps.md marks them
  and leaves them out of each band's least, and `make model-sweeps` fails.

### Open
- The model chain's gain at +10 dBm is above the transistor chain's by
  0.31-0.55 dB at every corner, most of it at small signal (tt: 0.35 dB at
  868 MHz). The fit's cascode gate is an ideal source: in the transistor
  chain, vcas's 10.9 pF (18 ohm at 868 MHz) lets the cascode gates move, and
  ten times that capacitance raises the transistor chain's small-signal gain
  by 0.24 dB at 868 MHz and 0.17 dB at 434 MHz (tt, ac, scratch). The rest is
  not traced.
- Not run: mismatch samples (no model row asks for them); the model fault at
  corners other than tt.

## The load-mismatch bench (design review X7)

benches/vswr.sp drives the amplifier at the drive that gives +10 dBm into
50 ohm, then switches its load along one record through eight 50 ohm lines,
each ending in 150 ohm: 3:1 VSWR at eight phases, mismatched at the
harmonics too. Extracted core, the rest schematic; runs of
`signoff sim signoff/pa.toml vswr` at ff_cold and ss_hot on the design of
0f27462 (vcas 0.19 V higher than now, no mute: neither acts on a released
stage's peaks but through vcas; the datasheet gives the sign-off run's).

### Result: no rating crossed
- Worst peaks over both frequencies and eight phases (ff_cold / ss_hot):
  nfet_01v8 drain-source 1.345 / 1.400 V, drain-gate 0.747 / 0.845 V, both
  at 434 MHz, 180 degrees; gate-source 0.848 / 0.940 V (434 MHz,
  0 degrees), against 1.98 V. g5v0d10v5 drain-source 4.21 / 3.59 V and
  drain-gate 3.16 / 2.54 V (868 MHz, 315 degrees), gate-source 1.45 /
  1.72 V (434 MHz), against 11.0 and 5.5 V. Under full drive the cascode
  holds the thin-oxide drains 0.6 V under their rating at every phase; the
  tightest thin-oxide margin stays the held stage at power-up (X3, X4).
- Output power into the load over the phases: 6.19-12.14 / 6.05-12.21 dBm
  at 868 MHz, 6.91-10.99 / 6.55-11.55 dBm at 434 MHz (+10 dBm into 50 ohm).
  Stage current 18.2-19.8 / 18.4-19.7 mA at 868 MHz and 19.4-20.7 /
  20.9-21.9 mA at 434 MHz; vdd + vddpa 22.5-25.9 mA over both. No line
  outside the tone and its harmonics above -64 dBc at rfout (the largest
  non-harmonic bin over 40 periods at 868 MHz, 20 at 434 MHz): no
  oscillation at any phase.

### The lossless lines' breakpoints cost three quarters of the run
- Seen: a first cut (100 ns a phase after 200 ns of 50 ohm, steps of at
  most 25 ps) took 944 s at ff_cold, 534 s of it in the 868 MHz record; its
  steps had a median of 2.8 ps and a tenth of them under 0.33 ps.
- Cause: ngspice's lossless line (T) sets a breakpoint, one delay later,
  wherever a port's slope changes sign (rel = 1); every sine peak on each
  of the nine lines, with the small steps that follow each breakpoint.
- Fix: rel=3 on the lines (no slope change reaches it: no breakpoints); the
  steps then stand at their limit, and the records at 10 ps (868 MHz) and
  20 ps (434 MHz). The peaks agree with the first cut's within 1-4 mV
  and the output power within 0.05 dB (ss_hot, 868 MHz; part of it the
  first cut's longer stretches), and each phase's reflection at rfout reads
  0.5 at its angle within 3e-4.

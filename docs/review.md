# Review table

Each finding of the design review of the plan (R1-R15), of the second review
(S1-S3), of the review of the first landing (V1-V4), of the review of the
plan for the drawn core, the model and the flow (W1-W5) and of the review of
the drawn core, the model and the flow (X1-X8), with the fix in the design
and the test or run that covers it, or plainly what does not cover it yet. "Row" names a row of signoff/pa.toml,
signoff/pa_core.toml or the locked limits; "bench" a deck or command in benches/.

## Design review of the plan

| # | Finding | Fix in the design | Covered by | Not covered yet |
|---|---|---|---|---|
| R1 | Replica loop with three gain stages; RF through Rb moves Iq | R1 = 1.17 kohm from rep_d to a buffered vref makes the sensed node low-gain (gm x R1 = 15); RC (0.53 kohm, 7.3 pF) on vg; Rb 1.34 kohm (design review V1); poles listed in pa_ota.spice and pa_bias.spice | row loop_pm (bench loop: Middlebrook double injection at the OTA output, codes 0, 23 and 63) at every corner; compress prints the stage current at +10 dBm (istage434_ma, istage895_ma) | |
| R2 | Symmetric trim range cannot reach a ratio error | k = (58 + code)/81 = 0.716..1.494; sat flags a code pinned at 0 or 63 | logic bench (tests/cases/cal/pa_cal_tb.sv: untrimmed current at both ends and beyond, sat); row dac_carry; cal bench prints code at every corner | |
| R3 | Start-up and calibration share 10 us | 4 MHz clock; 8-clock wait, 6 bits, release = 3.75 us | row startup (fast, slow, late-core and late-vdd ramps) | |
| R4 | MSB decided before the bias settles | the SAR starts on a synchronised bias_ok and then waits 8 clocks | logic bench (bias wait, bias lost mid-run); rows startup and startup_iq from slow ramps | |
| R5 | Drain headroom at 3.0 V with the 2nd harmonic | vcas tracks the cascode's Vgs (2.07-2.34 V); benches read the fundamental only | compress prints drain_min434_v, drain_min895_v and h2_434_dbc at every corner, ss_cold and ss_hot among them | the drain floor (<= 1.2 V) is printed, not a row |
| R6 | Replica mismatch | N = 6, replica four 50 um half-slices of the stage (200 um, 2 mA: at two half-slices, 100 um and 1 mA, the kit's mismatch gave the calibrated Iq over 5% in 3 of 60 samples), main 24 identical half-slices, each its own instance | row iq_cal_mismatch (20 samples at tt, ss_cold, ff_hot); row replica_ratio in signoff/pa_core.toml (extracted, 20 samples at each corner) | |
| R7 | PAE margin at ff_hot | driver 3 mA from the trimmed current (5 x I_b mirrored 30x) | row pae at every corner (input power subtracted, every supply counted) | |
| R8 | OTA can put the supply on thin-oxide gates | OTA output limited to 1.02-1.09 V by its own stage; vcas up before release | rows nfet01_gate_powerup, nfet01_repgate_powerup, nfet01_drain_powerup, nfet01_gd_powerup (startup, four ramps), nfet01_gate_drive, nfet01_drain_drive (system, full drive) | |
| R9 | Hold fails safe only with vcore up | hold switch and clamp in the vdd domain, rel level-shifted inside pa_bias, held without vcore | startup prints iq_held_ua, the stage current while the supplies are up and rel is low, over every ramp (late_core among them); row startup_iq | iq_held_ua is printed, not a row |
| R10 | Level shifters at crossed rail extremes | up-shifters sized at ss, -40 C, vdd 3.6 V, vcore 1.62 V; thick-oxide input in the comparator's down-shift | rows dac_shift_high, dac_shift_low and comp_decision at vcore 1.62 and 1.98 V at every corner | |
| R11 | Comparator too slow at balance | comparison node clamped | row comp_decision (0.1 uA of either sign after a 10 uA step, <= 150 ns) | |
| R12 | Model without a drain-voltage limit | pa_stage carries a drain fold fitted on the extracted core's output characteristics, and a DC-current fit | model bench at every corner: rows p1db_433band, p1db_868band, model_agree, and model_agree_434 (own row, 434 MHz) | the fold's knee is rounder than the cascode's (design notes) |
| R13 | R_L window partly infeasible | R_L = 40 ohm; solver refuses R_L >= Za and C_d > C_T, warns above 0.8 C_T | tests/solver.test | |
| R14 | Pre-calibration Iq reads zero | test-mode input tm_precal releases the stage at the reset code (cal_en low keeps the stage held, S2) | cal bench, second run; row iq_precal (printed) | |
| R15 | 2nd harmonic of 434 MHz lands in the 868 MHz band | reported, not a limit | compress prints h2_434_dbc at every corner; the datasheet (docs/datasheet.md, "Limitations for the system") states it at every corner from the sign-off run | |

## Second review (cases found by reading the plan)

| # | Case | Held for the plan? | State |
|---|---|---|---|
| S1 | Calibration can run before vdd is up: the logic's wait was tied to its reset, not to vdd; a stuck comparator gives code 0 or 63 and nothing recalibrates; the start-up row measured settling to the run's own final current | held | fixed: pa_bias gives a vdd-domain bias_ok (reference up and vdd above about 2.6 V), which the logic synchronises and waits for before its 8 clocks; the startup bench has a late-vdd ramp, and row startup_iq holds every ramp's final Iq within 5% of 12 mA |
| S2 | cal_en low after calibration discarded the trim and left the stage on; a cal_en that resets low released an uncalibrated stage | held | fixed: a separate test-mode input tm_precal releases at the reset code; cal_en low keeps the stored code and rel, and rel stays low until a first calibration ends; a rising cal_en recalibrates. The logic bench checks both sequences |
| S3 | Nothing limits Iq drift after the power-up calibration | held | still open, listed in signoff/pending (iq-drift): the untrimmed reference moves 16.5-24.7 uA over the corners, about -13% from -40 to 85 C at ss; no row calibrates at one extreme and measures at the other yet |

## Review of the first landing (V1-V4) and of the plan for the drawn core (W1-W5)

| # | Finding | Fix in the design | Covered by | Not covered yet |
|---|---|---|---|---|
| V1 | RF figures read before the bias settled under drive | gate feed Rb 1.34 kohm, Rf 0.53 kohm, Cf 7.3 pF; the OTA's output follower at 320 uA; vcas from a PMOS follower at 9 I_0; the replica loop at 2.5-7.6 MHz (Cc 7.6 pF) (pa_bias, pa_ota; docs/design-notes.md, "RF figures read while the bias still moved under drive" and "A slow tail under drive: the replica loop and vcas") | rfmeas.settle_db and settled_figure (tests in tests/test_meas.py): every record that compress, pae, imd3 and system read a figure from is estimated from three windows and refused (the bench fails) when more than 0.02 dB from settled; settle_db printed at every corner | the intermodulation products of imd3 are not checked for settling: at -47 to -58 dBc they lie near ngspice's relative tolerance, and their window-to-window scatter (0.1-5 dB) is numerical; the two tones that set the drive are checked |
| V2 | Iq not held after calibration over temperature and supply | reference device above its zero-TC point (pa_bias), cascoded copies; recalibration on a rising cal_en stated in the README | own rows iq_drift (every corner) and iq_drift_mismatch (20 samples at tt, ss_cold, ff_hot), benches/drift.sp | the 1.2% drift aim of the Budgets is met at tt only (1.6-1.7% elsewhere, docs/design-notes.md); the row's 5% holds |
| V3 | PAE margin too thin for the drawn core | class-AB complementary follower driver (pa_driver) | row pae at every corner, extracted core | |
| V4 | 2nd harmonic at rfout while sending at 434 MHz | none within one network (R15) | compress prints h2_434_dbc at every corner; the datasheet states it at every corner as a limitation for the system | |
| W1 | A two-window settle test passes an unsettled record | three windows with an exponential-tail estimate; under the floor of rfmeas.settle_floor (7.5-7.7e-4 dB for 23 ns windows, 1.7-1.8e-3 dB for 50-53 ns) a tail of 0.55 us or faster has at most 0.018 dB to come; the bias settles under drive within 0.002 dB of its value 270 ns after a tone starts (records of 2-3 us, tt, ss and ff) | tests/test_meas.py: a 0.1 dB tail of 0.55 us refused (either sign) by settle_db and by the compress, pae, imd3 and system measurements (which then print no figure), a steady tone passes, known remaining distances returned | |
| W2 | Drift adds to calibration and mismatch error | as V2; the drift bench runs on the mismatch samples; the calibrated Iq centred on 12 mA (replica feed at 99 units against the search's one-sided quantization) | row iq_drift_mismatch | |
| W3 | Capacitance-only extraction hides the source drop between replica and main | identical half-slice units, replica in the two centre columns of both rows, its sources on their own met4 strap to the ground point; layout/pa_core.tcl prints each source path's resistance (the met5 sheet and the strap solved in two dimensions) and the ratio error (0.182% at 12 mA) and fails above 0.5% | signoff/pa_core.toml: DRC, LVS, the layout fault (one slice's cascode gates off vcas, caught by LVS), row replica_ratio (extracted, 20 samples at each corner) | |
| W4 | A model fault in the drawn core or in shared blocks is never caught | the model is fitted on pa_core alone (extracted) with bench-fed bias: the gate at 12 mA, the cascode at the chain's vcas from an ideal source | the model fault in signoff/pa.toml: pa_bias's vcas decoupling written with mult=6 for m=6 (1.8 pF for 10.9 pF), caught by the model bench's agreement at tt (1.41 dB against 0.44 dB without it), through the own row model_agree_typ (model_agree's figure and limit at tt; a fault run re-simulates every corner of its row) | the fault is run at tt only |
| W5 | PAE levers that reopen R13 and R6 | R_L kept at 40 ohm (C_d extracted 0.684 pF = 0.51 C_T), replica first kept at 100 um and 1 mA, then doubled to 200 um and 2 mA for R6 (about 0.45 points of PAE); the margin comes from the driver | row pae at every corner, extracted core | |

## Review of the drawn core, the model and the flow (X1-X8)

Each finding is built and covered by the test or run named below; what each
leaves out is in the last column. Two items that the work on X5 opened stay
on signoff/pending: the replica ratio's draws after the redraw
(pa_core:spec:replica_ratio) and the first model fault, no longer caught
(pa:faults:pa_bias_vcas_decap_mult).

| # | Finding | Fix in the design | Covered by | Not covered yet |
|---|---|---|---|---|
| X1 | A slow supply ramp calibrates below the supply range | bias_ok reads the saturation of the reference's cascode (a copy of it at its current density against rb, I_0/4 of hysteresis) instead of 0.44 vdd: it rises at 2.62-2.66 V at the five corners and under 3.0 V at every crossing of process, resistor corner and temperature (design notes, "A slow supply ramp calibrated below the supply range", "bias_ok rose over 3.0 V with low resistors") | startup bench: a steady 3.0 V power-up, a 100 us ramp and the slope of a 1 ms ramp (2.4 to 3.0 V), the logic on the event clock; own row startup_ramp_code at every corner (1 LSB at ff_cold, 0 at the others; 1 allowed); their Iq in startup_iq; signoff/pa_crossings.toml: bias_ok_trip, bias_ok_headroom at the twelve crossings with samples, and the whole amplifier from power-up at 3.0 V with low resistors | on the mismatch samples the startup bench runs only its 10 us ramp; the 1 ms ramp's first 0.8 ms (0 to 2.4 V, bias_ok low) is a 1 us stand-in |
| X2 | The Iq rows are the worst of 20 draws; their spread is not shown | - (the design and every limit unchanged) | the datasheet's generator (docs/datasheet.py) states mean, sigma and abs(mean) + 3 sigma of the calibrated Iq, of the drift bench's figure and of the replica-to-main ratio at each sampled corner, from the sign-off run's samples; the rows' texts say "the worst of each corner's 20 draws"; the Iq budget re-cut from the measured sigmas in docs/design-notes.md ("The Iq budget, re-cut from the measured spread"); iq_drift_mismatch has 20 samples at ff_cold too, the worst corner of iq_drift | - (six replica units since: the calibrated Iq's abs(mean) + 3 sigma within 5% at the four sampled corners, own row iq_cal_mismatch_3sigma; design notes, "The calibrated Iq's spread at ff_cold, and the six-unit replica") |
| X3 | RF present while the stage is held | the driver muted while held (xmute in pa_bias pulls its bias chain to gnd); vcas 0.19 V lower (Rv 41.4 kohm), since the held drains sat over 1.98 V even with no tone (docs/design-notes.md, "The held drains sat over 1.98 V") | bench hold (benches/hold.sp, post.py hold, tests in tests/test_meas.py): +2 and +6 dBm available at 868 and 434 MHz from the held state, released, held again (a recalibration as the stage sees it: rel low; the search's code steps move only the replica's loop while g is clamped); own rows nfet01_ds_hold, nfet01_dg_hold, nfet01_gs_hold at every corner over every unit; the datasheet rates +6 dBm at the input while held and states the output while held | the output's return after a release (150-250 ns, the driver's bias) is read from the records, not a row |
| X4 | The thin-oxide margin at power-up rests on one unit | vcas 0.19 V lower (as X3) | powerup_peaks reads every unit (s1..s24, rs..rs4); own rows nfet01_drain_powerup_mismatch and nfet01_gd_powerup_mismatch: 10 mismatch samples at ff_hot of the slow ramp (the highest peaks of the nominal netlist); the full-drive peaks at 434 and 868 MHz and at +6 dBm (about the P1dB drive at tt) are the hold bench's transmitting figures (sent_ds01_peak_v, sent_dg01_peak_v), under its rows | the transmitting stretch is read 200 ns after the release, when the output is within about 0.5 dB of its settled level (still rising at ss_cold) |
| X5 | Extraction hides the vcas and gate wiring | 2.7 pF of vcas decoupling on the core (two MIM beside the strap), the vcas strap 3.0 um and row buses 1.6 um, the g bus 2.0 um with 16 via1 cuts at each end of its bridge: R_eff 2.33 ohm on each net (was 5.09 on vcas, 7.59 on g); spice/pa_top.spice carries the core's R_eff and the assumed routes between the blocks (25 ohm on vcas from pa_bias, 1.6 ohm on g from the driver) as marked estimates | `make layout` prints R_far and R_eff of both nets (layout/wire_tree.tcl, from the kit's technology LEF) and stops where pa_top's estimates are not the drawing's; tests/wire_tree.test (an even bus fed at one end R/3, one far unit R, a hand-solved tree in both orders, garbled trees and LEFs fail); sparam and compress at every corner before and after (design notes, "The vcas and gate wiring that the extraction leaves out") | the routes between the blocks are assumed, not drawn; the extraction lumps the new decoupling with the units; replica_ratio's draws moved with the redraw (signoff/pending) |
| X6 | The comparator path's timing is assumed | from a trial edge cmp settles in 32-60 ns at the five corners, and the code at 2 MHz equals the 4 MHz code; near-balance trials settle too since pa_comp's first stage is a transimpedance stage and line lb settles faster (design notes, "The comparator path's timing", "The comparator's near-balance decisions") | cal bench: the calibration repeated at 2 MHz (event clock); own rows cal_halfrate_code (every corner), cal_halfrate_code_mismatch (the 20 samples at tt, ss_cold, ff_hot), cmp_settle (from a code edge to a settled cmp, every corner, against the 4 MHz half period, 125 ns); row comp_decision (the comparator alone) | the samples' settling is read but not held (168 ns on one ff_hot sample, a trial within a few nA of I_ref; design review Y7's row is not built) |
| X7 | No bench loads the output with anything but 50 ohm | none needed: no rating crossed (docs/design-notes.md, "The load-mismatch bench") | the vswr bench (3:1 at eight phases, 868 and 434 MHz, +10 dBm drive) and its own rows vswr_nfet01_ds/dg/gs and vswr_hv_ds/gs/dg at ff_cold and ss_hot | the other corners and mismatch samples; a 2:1 or worse than 3:1 load; the overdriven stage |
| X8 | The drawing script also carries a source-drop solver | the solver and its known-answer check in layout/sheet_drop.tcl, the source paths and current densities in layout/pa_core_checks.tcl, sourced after the drawing; layout/pa_core.tcl is the drawing (the same GDS, compared with KLayout's LayoutDiff, and the same printed figures) | tests/sheet_drop.test (a strip of known drop along both axes, twice the resistance and twice the current, the sign); the check also runs in every `make layout` | |

# cielo-span

cielo-span is the transmit power amplifier IP of a sub-GHz wireless
microcontroller on SKY130. It delivers +10 dBm into 50 ohm across the 433 MHz
(430-440 MHz) and 868/915 MHz (860-930 MHz) ISM bands from one output, with no
band switch: a dual-band LCL network, solved by the project's own Tcl solver,
gives the drain its load-line resistance at 434 and 895 MHz at once. Its
class AB quiescent current is calibrated at power-up by a 6-bit successive
approximation in SystemVerilog against an off-chip 20 uA reference, so the
stage has the same bias at every corner.

## Block diagram

```
 vdd 3.0-3.6 V (driver, bias, OTA, DAC, comparator)          vddpa (= vdd)
                                                                 |
 rfin --+--Cc--[pa_driver]--Cc--Rg--+-- g --[pa_core]-- drain --[pa_lcl]-- rfout (50 ohm)
        |   class-AB complementary  |       main: nfet_01v8 1.2 mm under a
       Rin 50 ohm  source follower Rb       g5v0d10v5 cascode; replica 1/4
        |                           |        rep_g=vg   rep_d      vcas
       gnd                  hold ---+            |        |          |
                                    vg ----------+   +----+   +------+
                              [pa_ota] <-- rep_d, vref    [pa_bias] reference with start-up,
                               Miller, vg <= 1.4 V         I_b mirrors, vcas, Rb, hold, bias_ok
                                                              ^ itrim        | I_b copy
 code[5:0] ---------------------------------------> [pa_dac] -+              v
                                                   6-bit, 0.72..1.50 x I_0  [pa_comp] <-- iref 20 uA
 clk 4 MHz, rst_n, cal_en ---> [pa_cal: SAR, SystemVerilog, vcore 1.8 V] <-- cmp   (off-chip)
                                rel, done, sat, code[5:0]  <-- bias_ok
```

| Block | File | What it is |
|---|---|---|
| pa_driver | spice/pa_driver.spice | 50 ohm shunt input match (kit poly), AC-coupled complementary (class-AB) g5v0d10v5 source follower at 0.9-1.1 mA, coupling MIM and gate stopper Rg |
| pa_core | spice/pa_core.spice, layout/pa_core.tcl | class AB stage: 24 half-slices (nfet_01v8 50/0.15 under a g5v0d10v5 50/0.5 cascode), replica of 6 half-slices (1/4, 3 mA) in the array's three centre columns; drawn in Magic from the kit's device generators (118.0 x 82.0 um, with 2.7 pF of vcas decoupling on the core), extracted in every bench |
| pa_lcl | spice/pa_lcl.spice | the dual-band LCL network, written by solver/lcl.tcl from solver/pa_lcl.cfg |
| pa_ota | spice/pa_ota.spice | two-stage Miller OTA of the replica bias loop, output limited to 1.4 V |
| pa_bias | spice/pa_bias.spice | untrimmed reference (Vgs/R above the device's zero-TC point) with start-up, I_b mirrors, replica feed, vcas follower, gate feed and hold switch, bias_ok |
| pa_dac | spice/pa_dac.spice | 6-bit current-steering trim, k = (58 + code)/81, with up-shifters |
| pa_comp | spice/pa_comp.spice | current comparator, I_b copy against iref: a transimpedance first stage (1 Mohm around an inverter) with a follower clamp, vcore output |
| pa_top | spice/pa_top.spice | wires the blocks (the decks include it) |
| pa_cal | rtl/pa_cal.sv | the calibration SAR: waits for bias_ok and 8 clocks, 6 bits, then rel and done; sat; tm_precal test mode |
| pa_cal, routed | flow/ | the same logic through the stock OpenROAD flow on sky130hd at 4 MHz, slow and fast corners |
| pa_stage (model) | model/pa_stage.va, model/fit.py, benches/model.py | Verilog-A model of pa_core's main path: class AB transconductance with Rapp limits, its lag, the drain-voltage fold (R12), input and output capacitance; fitted at each corner on records of the extracted core alone at the corner's calibrated bias (model bench), then placed behind the transistor driver and the network for P1dB over both bands |

## Results

Figures below are from `bash .ci/run` on a clean clone of commit 3ec640d,
2026-12-24 (`signoff run` of signoff/pa.toml, pa_core.toml and
pa_crossings.toml; tables in build/signoff/*/spec/table.md), with pa_core
drawn and extracted (capacitance only) in every bench, the rest of the
amplifier as schematic transistors; worst over the five locked corners (tt;
ss at 3.0 V, -40 and 85 C; ff at 3.6 V, -40 and 85 C), and over the
mismatch samples where a row has them (20 at tt, ss_cold, ff_hot and
ff_cold for the calibrated Iq and its drift; 10 at ff_hot for the power-up
peaks). The run took 59.7 minutes on this machine's 8 cores, its first 27
minutes beside the end of another CI run, 354 CPU minutes (user); the
amplifier's spec check 3034 s, its faults 173 s; the longest single run,
the compress deck at ff_hot, about 18 minutes under that load (10.6 minutes
in a run alone before), against its 30-minute time-out: over the quarter
aimed at (design review Y8, release 2).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typ, function: +10 dBm at 868 MHz from power-up, logic calibrating | >= 10 dBm | 11.85 dBm | ff_hot | extracted core |
| gain_flat_434: gain at +10 dBm against small-signal (AC), 434 MHz; the gain expands at every corner (+0.06 to +0.36 dB) | <= 1 dB | 0.36 dB | tt | extracted core |
| gain_flat_895: the same at 895 MHz; it compresses at ff (-0.13 dB at ff_hot) and expands at tt and ss (up to +0.12 dB) | <= 1 dB | 0.13 dB | ff_hot | extracted core |
| p1db_433band: least P1dB at 430, 435, 440 MHz | >= 8 dBm | 14.20 dBm | ss_hot | model (fitted on the extracted core) |
| p1db_868band: least P1dB at 860, 895, 930 MHz | >= 8 dBm | 15.51 dBm | ss_hot | model (fitted on the extracted core) |
| pae: PAE at +10 dBm, 868 MHz | >= 10 % | 10.04 % (0.04 points of margin) | ff_hot | extracted core |
| imd3: two tones 860/880 MHz at 0 dBm each | <= -30 dBc | -50.2 dBc | tt | extracted core |
| s11: input, 430-930 MHz | <= -10 dB | -15.7 dB | ss_hot | extracted core |
| rollet_k: least K, 10 MHz-5 GHz | > 1 | 17.9 | ff_cold | extracted core |
| supply_power: all rails at +10 dBm, typical | <= 130 mW | 87.3 mW | tt | extracted core |
| iq_cal: Iq after calibration against 12 mA | <= 5 % | 0.55 % | ss_cold | extracted core |
| iq_cal_mismatch: 20 samples at tt, ss_cold, ff_hot | <= 5 % | 2.79 % | ss_cold, sample 3 | extracted core |
| iq_precal: Iq at the reset code (reported) | - | 15.7 % | ff_hot | extracted core |
| loop_pm: replica loop phase margin | >= 60 deg | 70.1 deg | ff_hot | extracted core with the loop's blocks (pa_bias, pa_ota, pa_dac) |
| startup: supplies at 90% to Iq within 2%, vdd ramps of 1-10 us | <= 10 us | 5.83 us | ss_cold | extracted core |
| logic_bench, logic_reset: failed checks, unknowns after reset | 0, 0 | 0, 0 | - | RTL |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | >= 0 ns | 4.38 ns, 0.10 ns | slow, fast | routed logic (stock OpenROAD flow, sky130hd) |
| flow_drc: violations after detailed routing | 0 | 0 | - | routed logic |
| model_agree: gain at +10 dBm, 868 MHz, model against transistors | <= 1 dB | 0.74 dB | ff_hot | model and extracted core |
| pae_stretch: PAE at +10 dBm, 868 MHz (stretch, typical) | >= 20 % | 11.7 % (missed; a stretch row, out of reach by the design review's estimate) | tt | model |

The project's own rows in the same run, each met (limit in brackets):
- Bias: iq_drift (Iq at the held code over -40..85 C at 3.0 and 3.6 V,
  calibrated at the corner) 1.72% (ff_cold; 5%); iq_drift_mismatch 4.36%
  (ff_hot, sample 3; 5%), over 20 samples at ff_cold too; the calibrated Iq
  on 20 samples at ff_cold, iq_cal_mismatch_ff_cold, 3.02% (sample 3; 5%),
  and its abs(mean) + 3 sigma, iq_cal_mismatch_3sigma, 3.48% (tt), 4.31%
  (ss_cold), 3.04% (ff_hot), 3.96% (ff_cold) (5%); startup_iq 1.51%
  (ff_cold; 5%); comparator decision 26.2 ns (150 ns); DAC carry 0.98 LSB.
- Power-up and calibration (design review X1, X6, Y7): on a 100 us vdd ramp
  and on the slope of a 1 ms ramp the search finds the code of a steady
  3.0 V, or one LSB off (startup_ramp_code 1 LSB at ff_cold, 0 at the other
  corners; 1 LSB allowed); bias_ok rises once the reference has its
  headroom: 2.62-2.66 V on a 20 mV/us ramp (own row bias_ok_trip), I_0 then
  within 0.20% of its value at 3.6 V (own row bias_ok_headroom); a
  calibration at 2 MHz finds the 4 MHz code at every corner and in all 60
  samples (cal_halfrate_code 0 LSB); from a trial edge cmp settles in 94.4 ns
  at worst (ff_hot; cmp_settle against the 4 MHz half period, 125 ns; the
  sampling edge comes 250 ns after the trial edge); on the samples, read but
  not held, up to 179 ns (ff_hot), a trial within a few nA of I_ref.
- The crossings of the ranges (signoff/pa_crossings.toml: tt, ss and ff with
  either resistor corner at -40 and 85 C, all at 3.0 V): bias_ok rises at
  2.39-2.94 V (2.958 V at worst over 40 samples, ss, 85 C, low resistors),
  I_0 then within 0.21% of its 3.6 V value (0.23% over the samples); at
  3.0 V with low resistors (tt 85 C, ss -40 and 85 C) the part calibrates
  (Iq within 0.91%) and delivers 11.8-14.1 dBm.
- nfet_01v8 voltages over every unit of the core (1.98 V): at power-up
  1.884 V (ff_hot, drain) and 1.909 V over 10 samples at ff_hot; with a tone
  of up to +6 dBm available while held, released and held again, drain-gate
  1.920 V (ff_hot; rows nfet01_*_hold at every corner); at the system
  bench's drive 1.275 V; into a 3:1 VSWR at eight phases 1.26 V
  (ff_cold, ss_hot); the g5v0d10v5 cascode there 4.37 V drain-source
  (11.0 V) and 3.35 V drain-gate (5.5 V).
- Model: model_agree_434 (the model's agreement at 434 MHz, design review
  R12) 0.52 dB worst (ss_cold; 1 dB); model_agree_typ (the model faults' row, tt) 0.63 dB (1 dB).

Printed beside the rows (compress bench, extracted core): small-signal gain
10.5-13.7 dB at 434 MHz and 10.1-13.8 dB at 895 MHz over the corners; 2nd
harmonic at rfout with a 434 MHz tone -9.7 dBc worst (ss_cold), which falls
in the 868 MHz band (design review R15: the system's filter must take it);
drain minimum at +10 dBm 1.47 V (ss_cold, 434 MHz); stage current at +10
dBm 21.7 mA (ss_hot, 434 MHz). The drawn core: 118.0 x 82.0 um with 2.7 pF
of its own vcas decoupling, DRC and LVS clean, source-drop ratio error
0.181%, vcas and gate wiring 2.38 and 2.43 ohm (R_eff, simulated as marked
estimates in pa_top with the assumed routes between the blocks;
docs/img/pa_core_layout.png, drawn from the GDS that `make layout` builds).
The model bench fits the stage's Verilog-A model (model/pa_stage.va) at
each corner on the extracted core alone and places it behind the transistor
driver and the network (benches/model.py; docs/design-notes.md, "The
model's bench").

The datasheet, docs/datasheet.md, gives every row at every corner from this
run, RF at the input while held (the rated +6 dBm), the load mismatch, the
mean, sigma and abs(mean) + 3 sigma of the calibrated Iq, of its drift and
of the replica ratio over the mismatch samples, the limitations for the
system, and the curves (each naming its run). The longer sweeps, not part
of CI, are both of 60aad03 and not rerun since: its pa_bias had the
bias_ok circuit as now, but the four-unit replica, the comparator without
its feedback resistor and line lb's slower follower: the transistors at tt (`make sweeps`, docs/sweeps.md) give P1dB
15.70-15.79 dBm over 430-440 MHz and 16.77-16.79 dBm over 860-930 MHz,
within 0.01 dB of the sweeps of 4084665; the model at every corner and
every MHz of 430-440 MHz and every 5 MHz of 860-930 MHz (`make
model-sweeps`, docs/model-sweeps.md) gives a least P1dB of 14.20 dBm
(ss_hot, 430 MHz) and 15.51 dBm (ss_hot, 860 MHz); one of its points, at
ss_cold 880 MHz, was read from records that the settling estimate refused,
and that run is stated failed there.

## Using it: power-up and recalibration

After both supplies are up (bias_ok), the logic waits 8 clocks of its 4 MHz
clock, decides the 6-bit trim in 6 clocks and releases the stage: about 3.75 us
from bias_ok. With vdd rising in 10 us or less that is under 7 us from both
supplies at 90% (row startup, ramps of 1-10 us). On a slower vdd ramp the
stage is released about 3.75 us after vdd passes bias_ok's threshold, and
that lies under 90% of the lowest supply: bias_ok rises at 2.62-2.66 V at the
five corners and at 2.39-2.94 V over every crossing of process, resistor
corner and temperature at 3.0 V (trip bench, 20 mV/us; it reads the
saturation of the reference's cascode), so the part calibrates and releases
at 3.0 V everywhere. On the slow ramps the search then runs at 2.6-2.8 V;
the code it finds is that of a steady 3.0 V, or one LSB off (the slope of a
1 ms ramp at ff_cold: code 14 against 13, Iq 1.51% from 12 mA; own rows
startup_ramp_code, 1 LSB allowed, and startup_iq). The trim code is then
held. With the code held, Iq moves with temperature and supply by the drift of
the untrimmed reference: 0.9% at tt and 1.6-1.7% at the ss and ff corners over
the whole -40..85 C and 3.0-3.6 V (drift bench, extracted core, iq_span_pct of the CI run above; own row iq_drift).
A part whose temperature moves far from the one it was calibrated at is
recalibrated by a rising edge on cal_en: about 2.5 us (10 clocks: the 8-clock
wait is skipped unless bias_ok fell since the last calibration; rtl/pa_cal.sv
and its logic bench), during which the stage is held.

While the stage is held its gate is clamped to gnd and the driver is muted,
so the input may carry a tone: up to +6 dBm available is rated, at power-up
and during a recalibration (hold bench, own rows nfet01_*_hold). After the
release the output is back at its full level in 150-250 ns. Into a 3:1 VSWR
at any phase, at the +10 dBm drive, no device crosses its rating (vswr
bench at ff_cold and ss_hot; datasheet, "Load mismatch").

## How to run

Tools this project needs: ngspice 45, Icarus Verilog, Magic (with the SKY130
kit under $PDK_ROOT) and Netgen, KLayout (the drawn core's DRC; its Python
module for the layout picture), OpenVAF (the stage's Verilog-A model), Yosys
and OpenROAD with the stock OpenROAD flow in $FLOW_HOME (the logic's flow),
tclsh with tcllib, GNU make, Python 3 with NumPy and Matplotlib (the
datasheet's curves), and the machine's sign-off command `signoff`. `make
setup` installs the Debian packages (tcl, tcllib, patch), NumPy and
Matplotlib where they are missing; `make test` and `make system` run it
first. `signoff` is the project's sign-off: only its last line SIGNOFF
PASS means signed off (SIGNOFF OPEN: everything that failed is on
signoff/pending).

- Main job, the whole amplifier at typical (system bench):
  `make system`
- Tests (the solver, the drawn core's sheet solver, the measurement code and
  the datasheet's reading, the logic's bench and reset test, the committed
  network against a fresh solve):
  `make test`
- Sign-off, every configuration in signoff/ (pa.toml, the whole amplifier;
  pa_core.toml, the drawn core; pa_crossings.toml, the whole amplifier and
  bias_ok's threshold at the crossings of process, resistor corner and
  temperature that the five corners leave out): `make signoff`
  (CI: `bash .ci/run` installs what it uses, builds, tests and signs off.)
- The logic through the stock OpenROAD flow: `make flow` (work folders under
  build/flow; flow/report.py reads the slacks and routing violations).
- The stage's Verilog-A model: `make model` (compiled with OpenVAF, load-checked
  in ngspice); the model bench, which fits it at a corner and sweeps the model
  chain: `signoff sim signoff/pa.toml model --corner tt` (benches/model.py;
  the fit alone: `python3 model/fit.py RUNFOLDER` on its core records).
- The transistors' compression sweeps at tt, 430-930 MHz (not part of CI,
  about an hour on two cores): `make sweeps` (records in build/sweeps;
  docs/sweeps.py writes the table, docs/sweeps.md).
- P1dB against frequency from the model at every corner, every MHz of
  430-440 MHz and every 5 MHz of 860-930 MHz (not part of CI, about 25
  minutes on four cores): `make model-sweeps` (records in
  build/model-sweeps; docs/model_sweeps.py writes the table,
  docs/model-sweeps.md).
- The datasheet, docs/datasheet.md, and its curves: `make datasheet
  SIGNOFF_RUN=<build/signoff/pa of a sign-off run>` after the two sweeps
  (docs/datasheet.py, from the template docs/datasheet.in.md).
- The drawn core alone: `make layout` (build/layout/pa_core.gds; the script
  prints the core's size, the source-path resistances and the ratio error);
  `make layout-png` redraws docs/img/pa_core_layout.png from it.
- One bench at one corner while designing:
  `signoff sim signoff/pa.toml BENCH --corner tt`

## Layout of the project

- spice/: one subcircuit a block, with the reasons for its sizes beside the devices.
- benches/: plain ngspice decks, one a bench; benches/meas/ the measurement code
  that reads their records (tests in tests/test_meas.py).
- solver/: the dual-band LCL solver and its inputs; tests in tests/solver.test.
- rtl/: the calibration logic; its bench in tests/cases/cal/pa_cal_tb.sv.
- flow/: the logic's configuration and constraints for the stock OpenROAD flow,
  and the reader of its reports (tests in tests/test_flow_report.py).
- model/: the power stage's Verilog-A model and its fit (tests in
  tests/test_model_fit.py); benches/model.py the bench that fits and places
  it (measurements in benches/meas/modelmeas.py, tests in
  tests/test_model_meas.py).
- layout/: pa_core.tcl (the drawn core, Magic), pa_core_checks.tcl (its source
  paths, ratio error, current densities and vcas and gate wiring resistance,
  sourced after the drawing), sheet_drop.tcl (the sheet solver those use,
  with its known-answer check; tests in tests/sheet_drop.test),
  wire_tree.tcl (the wiring-tree solver and the kit's sheet and cut
  resistances, with its known-answer check; tests in tests/wire_tree.test),
  plot_layout.py (its picture).
- signoff/: pa.toml (the amplifier's configuration), pa_core.toml (the drawn
  core: DRC, LVS, the replica ratio, the layout fault), pa_crossings.toml (the
  crossings of the ranges at 3.0 V: bias_ok's threshold at all twelve, the
  whole amplifier at tt and ss with low resistors), pa.limits.toml (the
  locked limits, an exact copy), pending (every figure not met and part not built, with reasons).
- docs/: datasheet.md (generated by datasheet.py from datasheet.in.md and the
  runs it names, with its curves in img/), sweeps.md and model-sweeps.md (the
  longer sweeps' tables, generated by sweeps.py and model_sweeps.py),
  design-notes.md (failures met, cause and fix), review.md (each design
  review finding and the test or run that covers it).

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
       Rin 50 ohm  source follower Rb       g5v0d10v5 cascode; replica 1/12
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
| pa_core | spice/pa_core.spice, layout/pa_core.tcl | class AB stage: 24 half-slices (nfet_01v8 50/0.15 under a g5v0d10v5 50/0.5 cascode), replica of 2 half-slices (1/12) in the array's centre; drawn in Magic from the kit's device generators (86 x 80 um), extracted in every bench |
| pa_lcl | spice/pa_lcl.spice | the dual-band LCL network, written by solver/lcl.tcl from solver/pa_lcl.cfg |
| pa_ota | spice/pa_ota.spice | two-stage Miller OTA of the replica bias loop, output limited to 1.4 V |
| pa_bias | spice/pa_bias.spice | untrimmed reference (Vgs/R above the device's zero-TC point) with start-up, I_b mirrors, replica feed, vcas follower, gate feed and hold switch, bias_ok |
| pa_dac | spice/pa_dac.spice | 6-bit current-steering trim, k = (58 + code)/81, with up-shifters |
| pa_comp | spice/pa_comp.spice | clamped current comparator, I_b copy against iref, 1.8 V output |
| pa_top | spice/pa_top.spice | wires the blocks (the decks include it) |
| pa_cal | rtl/pa_cal.sv | the calibration SAR: waits for bias_ok and 8 clocks, 6 bits, then rel and done; sat; tm_precal test mode |

## Results

All figures below are from the schematic (transistors with junction areas and
estimated wire loads; pa_core is not drawn yet, so rows that the specification
holds on extracted transistors are shown on the schematic), worst over the five
locked corners (tt; ss at 3.0 V, -40 and 85 C; ff at 3.6 V, -40 and 85 C), made
by `signoff run signoff/pa.toml` in `bash .ci/run` on a clean clone, 2026-12-21,
with the stock ngspice 45 (build/signoff/pa/spec/table.md; 19 minutes on 8 cores).
Verdict of that run: every row that has its bench is met; the rows of the model
and of the logic's flow are not built yet and stand on signoff/pending, with the
layout, so the sign-off is SIGNOFF OPEN, not signed off.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typ: +10 dBm at 868 MHz from power-up, logic calibrating | >= 10 dBm | 12.63 dBm | tt | schematic |
| function: the same at every corner | >= 10 dBm | 11.08 dBm | ff_hot | schematic |
| gain_flat_434: gain at +10 dBm against small-signal, 434 MHz | <= 1 dB | 0.47 dB | ss_cold | schematic (row asks extracted) |
| gain_flat_895: the same at 895 MHz | <= 1 dB | 0.27 dB | ss_cold | schematic (row asks extracted) |
| p1db_433band, p1db_868band: P1dB from the model | >= 8 dBm | not built | - | model (pending) |
| pae: PAE at +10 dBm, 868 MHz | >= 10 % | 10.44 % | ff_hot | schematic (row asks extracted) |
| imd3: two tones 860/880 MHz at 0 dBm each | <= -30 dBc | -43.6 dBc | ss_hot | schematic |
| s11: input, 430-930 MHz | <= -10 dB | -17.0 dB | ss_hot | schematic (row asks extracted) |
| rollet_k: least K, 10 MHz-5 GHz | > 1 | 29.2 | ff_cold | schematic (row asks extracted) |
| iq_cal: Iq after calibration against 12 mA | <= 5 % | 0.82 % | ff_hot | schematic |
| iq_cal_mismatch: 20 samples at tt, ss_cold, ff_hot | <= 5 % | 3.63 % | ss_cold, sample 7 | schematic |
| iq_precal: Iq at the reset code (reported) | - | 23.8 % | ff_cold | schematic |
| supply_power: all rails at +10 dBm, typical | <= 130 mW | 83.0 mW | tt | schematic |
| pae_stretch: PAE at typical (model) | >= 20 % (stretch) | not built | - | model (pending) |
| loop_pm: replica loop phase margin | >= 60 deg | 72.4 deg | ff_hot | schematic |
| startup: supplies at 90% to Iq within 2% | <= 10 us | 6.48 us | ss_cold | schematic |
| model_agree: model against transistors | <= 1 dB | not built | - | pending |
| logic_bench, logic_reset: failures, unknowns after reset | 0, 0 | 0, 0 | RTL | Icarus |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | not built | - | pending |

Own rows (signoff/pa.toml): comparator decision 36.7 ns worst (<= 150 ns, at
vcore 1.62 and 1.98 V); DAC up-shifter high 1.00 / low 3e-9 of vdd; DAC step at
the major carry 0.98 LSB; final Iq of every power-up within 0.99% of 12 mA;
peak nfet_01v8 voltages: gate 0.81 V (power-up) and 1.01 V (full drive), drain
1.83 V, drain-gate 1.78 V (<= 1.98 V). Printed beside the rows (compress bench,
schematic): small-signal gain 9.0-12.2 dB at 434 MHz and 9.4-12.9 dB at 895 MHz
over the corners, short of the 11 and 13 dB budget lines (docs/design-notes.md);
2nd harmonic at rfout with a 434 MHz tone -8.7 dBc worst (ss_cold), which falls
in the 868 MHz band (design review R15: the system's filter must take it);
drain minimum at +10 dBm 1.41 V (ss_cold, 434 MHz).

## Using it: power-up and recalibration

After both supplies are up (bias_ok), the logic waits 8 clocks of its 4 MHz
clock, decides the 6-bit trim in 6 clocks and releases the stage: about 3.75 us
from bias_ok, under 7 us from the supplies (row startup). The trim code is then
held. With the code held, Iq moves with temperature and supply by the drift of
the untrimmed reference: 0.9% at tt and 1.6-1.7% at the ss and ff corners over
the whole -40..85 C and 3.0-3.6 V (drift bench, schematic, own row iq_drift).
A part whose temperature moves far from the one it was calibrated at is
recalibrated by a rising edge on cal_en: the same 3.75 us, during which the
stage is held.

## How to run

Tools this project needs: ngspice 45, Icarus Verilog, Magic (with the SKY130
kit under $PDK_ROOT) and Netgen, KLayout's Python module (only for the layout
picture), tclsh with tcllib, GNU make, Python 3 with NumPy, and the machine's
sign-off command `signoff`. `make setup` installs the Debian packages (tcl,
tcllib, patch) and NumPy where they are missing; `make test` and `make system`
run it first. `signoff` is the project's sign-off: only its last line SIGNOFF
PASS means signed off (SIGNOFF OPEN: everything that failed is on
signoff/pending).

- Main job, the whole amplifier at typical (system bench):
  `make system`
- Tests (the solver, the measurement code, the logic's bench and reset test, the
  committed network against a fresh solve):
  `make test`
- Sign-off, every configuration in signoff/ (pa.toml, the whole amplifier;
  pa_core.toml, the drawn core): `make signoff`
  (CI: `bash .ci/run` installs what it uses, builds, tests and signs off.)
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
- layout/: pa_core.tcl (the drawn core, Magic), plot_layout.py (its picture).
- signoff/: pa.toml (the amplifier's configuration), pa_core.toml (the drawn
  core: DRC, LVS, the replica ratio, the layout fault), pa.limits.toml (the
  locked limits, an exact copy), pending (every figure not met and part not built, with reasons).
- docs/: design-notes.md (failures met, cause and fix), review.md (each design
  review finding and the test or run that covers it).

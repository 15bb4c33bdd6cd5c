# cielo-span: datasheet

cielo-span is a transmit power amplifier IP for a sub-GHz wireless
microcontroller on SKY130. It delivers +10 dBm into 50 ohm across the 433 MHz
(430-440 MHz) and 868/915 MHz (860-930 MHz) ISM bands from one output, with no
band switch. A dual-band LCL network gives the stage its load-line resistance
at 434 and 895 MHz at once. The class AB stage's quiescent current is
calibrated at power-up by a 6-bit successive approximation against an
off-chip 20 uA reference.

Every figure below names the run that made it and says where it comes from:
**extracted** (pa_core drawn and extracted, capacitance only, the rest of the
amplifier as schematic transistors), **schematic** (transistors, no layout),
**model** (the stage's Verilog-A model, fitted at each corner on the extracted
core, behind the transistor driver and the network), or **RTL**. The runs:

{{runs}}

## Pins

| Pin | Direction | Domain | Level | Function |
|---|---|---|---|---|
| rfin | in | RF | 50 ohm, AC coupled inside; the drive for +10 dBm out at each corner is in Results by corner | RF input: shunt 50 ohm match, then the class-AB source-follower driver |
| rfout | out | RF | 50 ohm; DC at ground through the network's shunt coil L_M | RF output, both bands |
| vdd | supply | - | 3.0-3.6 V | driver, bias, OTA, trim DAC, comparator |
| vddpa | supply | - | 3.0-3.6 V, tied to vdd on the board | the stage's drain, through the network's L_B |
| vcore | supply | - | 1.62-1.98 V | calibration logic and the 1.8 V halves of the DAC's shifters and the comparator |
| gnd | ground | - | 0 V | common ground |
| iref | in (current) | vdd | 20 uA flowing into the pin from a source tied to vdd | calibration reference (off-chip, its accuracy sets Iq's) |
| clk | in | vcore | 4 MHz, vcore levels | calibration clock (one decision a period, 250 ns) |
| rst_n | in | vcore | active low, asynchronous assert, released on clk | reset: code 23 (k = 1), stage held |
| cal_en | in | vcore | level | high: calibrate after bias_ok; a rising edge after done recalibrates |
| tm_precal | in | vcore | level, low in use | test mode: releases the stage at the reset code without calibrating |
| done | out | vcore | vcore levels | calibration finished, stage released |
| sat | out | vcore | vcore levels | the final code is 0 or 63: the trim ran out of range |
| code[5:0] | out | vcore | vcore levels | the trim code held (observable) |

## Operating conditions

| Quantity | Range | Signed off at |
|---|---|---|
| vdd, vddpa | 3.0-3.6 V | 3.3 V (tt), 3.0 V (ss corners), 3.6 V (ff corners) |
| vcore | 1.62-1.98 V | 1.8 V; the comparator and the DAC's shifters at 1.62 and 1.98 V |
| Temperature | -40 to 85 C | 27 C (tt), -40 and 85 C (ss, ff) |
| Process | SKY130 tt, ss, ff | five corners: tt, ss_cold, ss_hot, ff_cold, ff_hot |
| Load | 50 ohm | 50 ohm; into a 3:1 VSWR at eight phases at ff_cold and ss_hot (below, Load mismatch) |
| Frequency | 430-440 MHz, 860-930 MHz | 434, 868, 895 MHz for the locked rows; the model over both bands |
| Clock | 4 MHz | 4 MHz; at 2 MHz the calibration finds the same code (cal bench, every corner and sample) |

The nfet_01v8 devices' peak gate and drain voltages stay under the kit's
1.98 V at every corner during every benched power-up (over every unit; at
ff_hot also in 10 mismatch samples of the slow ramp), at the system bench's
drive (868 MHz, +2 dBm available), and with +2 and +6 dBm available at 868
and 434 MHz while held, released and held again (own rows, Results by
corner).

## Power-up and recalibration

1. vdd, vddpa and vcore rise in any order; rst_n is released once vcore is
   up. The stage is held (main gate clamped to gnd, rel low) from the start.
2. The bias reference starts and raises bias_ok once it has its headroom
   (vdd domain, synchronised in the logic): {{trip}}. It reads the
   saturation of the reference's cascode, so it follows the reference's
   need over process, resistor corner and temperature (below, "At the
   crossings of the ranges").
3. With cal_en high, the logic waits 8 clocks (2 us) for the bias to settle,
   then decides the 6-bit trim code MSB first, one bit a clock (1.5 us), and
   releases the stage one clock later (rel and done high): 15 clocks, 3.75 us
   from bias_ok.
4. The code is then held. Iq moves with temperature and supply only by the
   untrimmed reference's drift (below).
5. Recalibration: a rising edge on cal_en after done. rel and done drop, the
   stage is held, the search runs again without the 8-clock wait unless
   bias_ok fell since the last calibration: 10 clocks, about 2.5 us.

{{startup}}

### RF at the input while held

The input may carry a tone while the stage is held (at power-up, and during a
recalibration while transmitting): while rel is low the main gate is clamped
to gnd and the driver is muted. Rated: up to +6 dBm available at the input,
held or transmitting (about the P1dB drive at tt). After the release the
output comes back to its full level within 150-250 ns, as the driver's bias
recovers.

{{hold}}

## Results by corner

{{results}}

## At the crossings of the ranges

The five corners pair the slow process with high resistors and the fast one
with low. The supply's lowest end, 3.0 V, is also run at every other
crossing: tt, ss and ff with either resistor and capacitor corner, at -40 and
85 C, with vcore at 1.62 V. bias_ok's threshold at all twelve, and the whole
amplifier from power-up where the reference's headroom is least (tt and ss
with low resistors). A row missed here would be an open fault
(signoff/pending).

{{crossings}}

## Load mismatch

An antenna is not 50 ohm. With the drive that gives +10 dBm into 50 ohm held,
the output stage was run into a 3:1 VSWR at eight phases at both bands' centres:
no device crosses its rating, and no line outside the fundamental and its
harmonics appears at the output (no oscillation).

{{vswr}}

## Quiescent current: statistics of the mismatch samples

{{iq_statistics}}

## Curves

{{figures}}

{{p1db_check}}

## Limitations for the system

{{harmonic}}

- PAE at typical is about 12% (model chain, +10 dBm, 868 MHz), short of the
  specification's 20% stretch goal; the design review's estimate (drain
  efficiency about 18% at typical) puts 20% out of reach of this topology.
- Quiescent current over temperature: every sampled draw holds 5% at the
  held code, but at ff_cold the drift's abs(mean) + 3 sigma over the samples
  is over 5% (table above): a part that moves far in temperature from its
  calibration should be recalibrated (a rising cal_en).
- Load mismatch is characterised at 3:1 VSWR, at the +10 dBm drive and at
  ff_cold and ss_hot (above); worse mismatch, the overdriven stage into a
  mismatch, and the other corners have not been run.
- Supplies have been ramped in 1-10 us (vdd) and 0.5-10 us (vcore), either
  rail up to 5 us late, and vdd in 100 us and along the slope of a 1 ms ramp
  (2.4 to 3.0 V): the calibration waits for bias_ok, which rises once the
  reference has its headroom (step 2 of the power-up), and finds the code of
  a steady 3.0 V at every corner. The start-up time holds for vdd ramps of up
  to 10 us: on a slower one the stage is released about 3.75 us after vdd
  passes bias_ok's threshold. Ramps slower than 1 ms have not been simulated.
- The coils of the network are lumped models (Q 8 and 10) outside the drawn
  core; only pa_core is drawn and extracted, capacitance only. The drawn
  core's vcas and gate wiring resistance is simulated as estimates from the
  drawing (2.38 and 2.43 ohm), and the routes between the blocks, not drawn, as
  assumed wires (25 ohm on vcas, 1.6 ohm on the gate).

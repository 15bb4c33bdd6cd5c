* trip: bias_ok's threshold against the supply, and the reference's current
* where it rises.
* The whole amplifier (pa_top) with the stage held (rel low) at the logic's
* reset code (23, k = 1), the 20 uA reference from vdd and vcore at the
* corner's level from the start. vdd and vddpa rise from 0 to 2.0 V in 2 us
* (the reference starts), then at 20 mV/us to 3.6 V, stay there 4 us and fall
* back to 2.0 V at the same rate: slow enough that every node of the bias
* follows the supply (the trip on a 100 us power-up ramp lies within 5 mV).
* bias_ok is read at half of vcore, the logic's input threshold.
* Figures:
*   trip_rise_v   vdd where bias_ok rises (the search may start above it)
*   trip_fall_v   vdd where bias_ok falls again (the hysteresis below it)
*   hyst_mv       the difference, mV
*   i0_sag_pct    the untrimmed reference's current where bias_ok rises,
*                 distance from its value at 3.6 V, percent: I_0 is the
*                 voltage on R0 (rr) over R0, so the ratio of v(rr) at the two
*                 supplies (R0's voltage coefficient over a few mV is nil)
.include ../spice/pa_top.spice
vsdd   vdd   0 pwl(0 0 2u 2.0 82u 3.6 86u 3.6 166u 2.0)
vsddpa vddpa 0 pwl(0 0 2u 2.0 82u 3.6 86u 3.6 166u 2.0)
vscore vcore 0 {vcore}
* reference: an off-chip 20 uA source; 100 Mohm and 2 pF of pin and board
iiref  vdd iref dc 20u
riref  vdd iref 100meg
ciref  iref 0 2p
* the reset code 010111 (23), at vcore levels through 1 kohm; rel low
rc5 code5 0 1k
rc4 code4 vcore 1k
rc3 code3 0 1k
rc2 code2 vcore 1k
rc1 code1 vcore 1k
rc0 code0 vcore 1k
rrel rel 0 1k
rin rfin 0 50
rout rfout 0 50
xtop rfin rfout vdd vddpa vcore 0 iref code5 code4 code3 code2 code1 code0 cmp rel bias_ok pa_top
.options method=gear
.save v(vdd) v(bias_ok) v(xtop.xbias.rr)
.tran 20n 166u 0 100n
.meas tran trip_rise_v find v(vdd) when v(bias_ok)='vcore/2' rise=1
.meas tran trip_fall_v find v(vdd) when v(bias_ok)='vcore/2' fall=1 from=86u
.meas tran vrr_rise find v(xtop.xbias.rr) when v(bias_ok)='vcore/2' rise=1
.meas tran vrr_top avg v(xtop.xbias.rr) from=83u to=86u
.meas tran hyst_mv param='1000*(trip_rise_v - trip_fall_v)'
.meas tran i0_sag_pct param='100*abs(vrr_rise/vrr_top - 1)'
.end

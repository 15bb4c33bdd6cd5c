* Power-up fixture of cielo-span's whole-amplifier benches (system, cal,
* startup): both supplies ramping from zero, the off-chip reference, the
* microcontroller's clock, reset, cal_en and test-mode signals at vcore
* levels, the calibration logic, and the amplifier. Ramp times and modes are
* parameters; each power-up is its own ngspice run (the logic's simulation
* cannot be restarted within one), set by .param lines after this file.
* Gear integration: the supply currents read through the sources are clean of
* the trapezoidal rule's ringing at the logic's steps.
.options method=gear
.include ../spice/pa_top.spice
.include pa_cal_cosim.inc
* vdd (and vddpa) start at tvdd and rise in rvdd; vcore starts at tcore and
* rises in rcore; reset is released trst after vcore reaches 90%.
.param tvdd=0 rvdd=1u tcore=0.2u rcore=0.5u trst=0.3u tmode=0 calen=1
* vtop: the level vdd (and vddpa) ramps to, the corner's supply unless a run
* sets another (the steady 3.0 V power-up of the startup bench)
.param vtop={vdd}
vsdd   vdd   0 pwl(0 0 {tvdd+1p} 0 {tvdd+rvdd} {vtop})
vsddpa vddpa 0 pwl(0 0 {tvdd+1p} 0 {tvdd+rvdd} {vtop})
vscore vcore 0 pwl(0 0 {tcore+1p} 0 {tcore+rcore} {vcore})
* reference: off-chip 20 uA, 100 Mohm and 2 pF
iiref  vdd iref dc 20u
riref  vdd iref 100meg
ciref  iref 0 2p
* the microcontroller: clock, reset, cal_en and the test mode, each
* following vcore (its rail) through 1 kohm.
* The clock feeds nothing but the logic's input bridge (pa_cal_cosim), which
* reads it at vcore/2. Two forms of it:
*   pulse   4 MHz, an analog pulse with 1 ns edges times vcore, through 1 kohm
*           (vck, bclk, rclk): the form the deck places, and that of every run
*           at a 5 ns maximum step. Its corners are breakpoints, after each of
*           which the step restarts small. (Its times are written out: a pulse
*           width of {tclk/2-1n} moved the steps of a run.)
*   events  period tclk (250 ns unless a run sets another; the logic's 4 MHz),
*           the same edges as digital events (pa_clock_events: d_osc at 1/tclk,
*           gated by vcore above half its level, the bridge's threshold),
*           straight into the logic (pa_cal_cosim_dclk); benches/powerup.py
*           swaps the pulse's lines for it in the runs that name it. A digital
*           event lets the analog step run on. The logic sees the same clock:
*           its rising edges 1.5 ns after each period starts (the pulse's
*           0.5 ns to mid-swing plus the bridge's 1 ns), the falling ones half
*           a period later, none while vcore is under half its level. The
*           analog side never read the clock, so it loses nothing. What
*           differs: cmp is read by the bridge at analog time points only, so
*           at a clock edge the logic holds cmp as of the last point before it
*           (with the pulse a point falls on every edge). vbrk puts an analog
*           breakpoint 2 ns before each edge, rising and falling: cmp is read
*           there or later, so the analog path gets tclk - 2 ns or more
*           whatever the maximum step, and the step onto each edge is 2 ns or
*           shorter. The latter keeps the logic's time from running ahead:
*           Icarus cannot go back, and a step onto an edge that ngspice
*           rejected after the logic had taken the edge voided the run (d_cosim
*           "time reversal"; design notes, "Time reversal at the event
*           clock's edges").
* (ngspice's .if cannot choose between them here: its condition has every
* .param evaluated before the kit's are known.)
.param tclk=250n
.subckt pa_clock_events dclk vcore
vosc oscc 0 0
aosc oscc dosc pa_clock_osc
acku [vcore] [dvcore] pa_clock_gate
aand [dosc dvcore] dclk pa_clock_and
* breakpoints 2 ns before each edge (edges at 1.5 ns and tclk/2 + 1.5 ns of
* each period): the corners of a triangle repeated from tclk - 0.5 ns (the
* first period's two edges have none: vcore holds them off in every run that
* uses this clock, reaching half its level at 0.45 us)
vbrk brk 0 pwl(0 0 {tclk/2} 1 {tclk} 0) td={tclk-0.5n} r=0
rbrk brk 0 1meg
.ends pa_clock_events
* init_phase 180 puts a rising edge at 0 (d_osc's own delays do not move it);
* 1.5 ns of phase less puts it where the pulse's reaches the logic
.model pa_clock_osc d_osc(cntl_array=[0 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase={180-360*1.5n/tclk} rise_delay=1p fall_delay=1p)
.model pa_clock_gate adc_bridge in_low={0.5*vcore} in_high={0.5*vcore} rise_delay=1p fall_delay=1p
.model pa_clock_and d_and rise_delay=1p fall_delay=1p
vck  ck1 0 pulse(0 1 0 1n 1n 124n 250n)
vrs  rs1 0 pwl(0 0 {tcore+0.9*rcore+trst} 0 {tcore+0.9*rcore+trst+1n} 1)
bclk clks 0 v = v(vcore)*v(ck1)
brst rsts 0 v = v(vcore)*v(rs1)
bcen cens 0 v = v(vcore)*{calen}
btm  tms  0 v = v(vcore)*{tmode}
rclk clks clk 1k
rrst rsts rst_n 1k
rcen cens cal_en 1k
rtm  tms tm_precal 1k
xlogic clk rst_n cal_en tm_precal bias_ok cmp code5 code4 code3 code2 code1 code0 rel done sat pa_cal_cosim
xtop rfin rfout vdd vddpa vcore 0 iref code5 code4 code3 code2 code1 code0 cmp rel bias_ok pa_top

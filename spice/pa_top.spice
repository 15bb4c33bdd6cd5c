* pa_top: cielo-span, the whole amplifier. Wires the leaf blocks; the
* calibration logic (rtl/pa_cal.sv) sits outside and meets it at code[5:0],
* cmp, rel and bias_ok, all at vcore levels.
*
*  rfin -> pa_driver -> g -> pa_core (main) -> drain -> pa_lcl -> rfout
*  pa_bias: I_0 -> pa_dac -> I_b -> { pa_comp against iref, M x I_b into the
*  replica (rep_d), the driver's bias, the OTA's bias }; pa_ota holds the
*  replica's drain at vref through vg; vg -> Rb and the hold switch -> g.
*
* Ports: rfin rfout; vdd 3.0-3.6 V (driver, bias, OTA, DAC, comparator);
*        vddpa the stage's supply pin (= vdd); vcore 1.8 V logic rail; gnd;
*        iref the 20 uA bench reference (flows in); code5..code0 the trim
*        code; cmp the comparator's decision; rel the logic's release;
*        bias_ok the bias-ready flag to the logic.
*
* Estimated wire resistances (design review X5): pa_core's extraction keeps
* capacitance only, so the metal between the blocks and the core's units is
* written here as plain resistors, each marked as an estimate. The core's own
* buses: the equivalent series resistance R_eff that the drawing's script
* prints ("vcas wiring" and "g wiring": every unit drawing the same current,
* the kit's sheet and cut resistances from its technology LEF). The routes
* between the blocks are not drawn; assumed:
* - vcas from pa_bias's 10.9 pF decoupling to the core's strap: about 200 um
*   (pa_bias's wire-load estimate) of met2 1.0 um wide, 0.125 ohm/sq: 25 ohm.
* - g from pa_driver's Rg to the core's g pin: the driver beside the core's
*   left edge, 50 um of met2 4 um wide: 1.6 ohm. pa_bias's Rb (1.34 kohm)
*   and hold clamp join g at the driver's end.
* The core's vcas decoupling (2.7 pF, drawn beside its strap) is in its
* extracted netlist on the lumped node vcas, behind rwvc here; in the drawing
* it sits at the strap, ahead of the row buses, so the simulation spares the
* cascode gates rwvc's 2.4 ohm to their decoupling. The nodes g and vcas are
* the core's own pins, so the benches' probes see the core's side.
.subckt pa_top rfin rfout vdd vddpa vcore gnd iref code5 code4 code3 code2 code1 code0 cmp rel bias_ok
xdrv  rfin g_drv vdd gnd ibdrv pa_driver
* estimated wire resistance: the g route from pa_driver to pa_core, 50 um of met2 4 um wide (assumed)
rwgr  g_drv g_pin 1.6
* estimated wire resistance: pa_core's g bus, R_eff 2.43 ohm ("g wiring", layout script)
rwgc  g_pin g 2.43
* replica gate on vg: the loop sets it, and the main gate follows through Rb
xcore g drain vcas vg rep_d gnd pa_core
* estimated wire resistance: the vcas route from pa_bias to pa_core, 200 um of met2 1.0 um wide (assumed)
rwvr  vcas_b vcas_pin 25
* estimated wire resistance: pa_core's vcas strap and buses, R_eff 2.38 ohm ("vcas wiring", layout script)
rwvc  vcas_pin vcas 2.38
xlcl  vddpa drain rfout gnd pa_lcl
* the OTA raises vg when rep_d rises above vref (replica current short of M x I_b)
xota  rep_d vref vg vdd gnd ibota pa_ota
xbias vdd vcore gnd iunit itrim ibcmp rep_d vref vg g_drv vcas_b ibdrv ibota rel bias_ok pa_bias
xdac  code5 code4 code3 code2 code1 code0 vcore vdd gnd iunit itrim pa_dac
xcmp  ibcmp iref vdd vcore gnd cmp pa_comp
.ends pa_top

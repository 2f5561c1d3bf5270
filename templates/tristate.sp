* obleff three-state deck: {{label}}
* Two transients per point, each from its own DC operating point, the data inputs holding
* the value the output drives once enabled:
*  - enable (Z to driven): the output is held at the opposite rail by a switch that opens
*    as the enable pin crosses its threshold (at trel): a floating output would drift by
*    leakage, and below 0.4 V that drift, not the cell, would set the edge. No pull: the
*    load is the capacitor alone, as for a combinational arc. Enable-pin threshold to the
*    output threshold; transition between the slew thresholds.
*  - disable (driven to Z): starts enabled, with a pull resistor to the opposite rail
*    ({{rpull}} ohm, 20x the measured on-resistance) connected from the DC point on, so the
*    pulled level is settled whatever the slew and load; enable-pin threshold to the output
*    leaving that level by 10 % of VDD. A pull is needed: at low supplies a floating output
*    drifts only by leakage, which is no Z level to time.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 cload=1e-15 t1=1e-10 thold=1e-9 trel=1e-10 rpull={{rpull}}
+ vstart={{in_v0}} vend={{in_v1}} precharge_on=1 pull_on=0
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
* The input ramps are linear, cut into equal segments: each corner of the PWL is a
* breakpoint ngspice must step on, so a slow ramp is resolved without a small step cap
* over the whole hold.
{{in_shape_params}}
Vin in 0 pwl({{in_ramp}})
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {cload}
* Switches as behavioural conductances (1 mS on, exactly 0 off; an ideal switch's
* off-resistance would be a leakage path of its own, and its abrupt edges stopped ngspice
* with "timestep too small"): the precharge until trel, the pull throughout when on.
* The release lies inside one segment of the input ramp (its corners are every tramp/100,
* and trel is one of them): two breakpoints a rounding error apart stopped ngspice with
* "timestep too small" (timestep 3e-23 s, hd einvp_1 at 1.8 V).
Vprecharge_ctl precharge_ctl 0 pwl(0 'precharge_on' 'trel+0.0025*tramp' 'precharge_on' 'trel+0.0075*tramp' 0)
Bprecharge out {{pull_node}} I = 'v(out,{{pull_node}}) * 1e-3 * v(precharge_ctl)'
Vpull_ctl pull_ctl 0 {pull_on}
Rpull out pull_mid {rpull}
Bpull pull_mid {{pull_node}} I = 'v(pull_mid,{{pull_node}}) * 1e-3 * v(pull_ctl)'
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam cload = {{cload}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
alterparam trel = {{trel}}
alterparam vstart = {{in_v0}}
alterparam vend = {{in_v1}}
alterparam precharge_on = 1
alterparam pull_on = 0
{{in_shape1}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay1 trig v(in) val={{in_th1}} {{in_edge1}}=1 targ v(out) val={{out_th1}} {{out_edge1}}=1
meas tran trans1 trig v(out) val={{out_slew_from1}} {{out_edge1}}=1 targ v(out) val={{out_slew_to1}} {{out_edge1}}=1
meas tran vout_before1 find v(out) at={{t1}}
meas tran vout_mid1 find v(out) at={{t_mid}}
meas tran vout_end1 find v(out) at={{t_end}}
meas tran qin1 integ i(vin) from={{t1}} to={{t_end}}
echo "OBLEFF {{point}} delay1 $&delay1"
echo "OBLEFF {{point}} trans1 $&trans1"
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_mid1 $&vout_mid1"
echo "OBLEFF {{point}} vout_end1 $&vout_end1"
echo "OBLEFF {{point}} qin1 $&qin1"
destroy all
alterparam vstart = {{in_v1}}
alterparam vend = {{in_v0}}
alterparam precharge_on = 0
alterparam pull_on = 1
{{in_shape2}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before2 find v(out) at={{t1}}
meas tran vout_end2 find v(out) at={{t_end}}
let vleave = vout_before2 {{leave_sign}} 0.1 * {{vdd}}
meas tran delay2 trig v(in) val={{in_th2}} {{in_edge2}}=1 targ v(out) val=$&vleave {{out_edge2}}=1
meas tran qin2 integ i(vin) from={{t1}} to={{t_end}}
echo "OBLEFF {{point}} delay2 $&delay2"
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_end2 $&vout_end2"
echo "OBLEFF {{point}} qin2 $&qin2"
destroy all
*@points-end
quit
.endc
.end

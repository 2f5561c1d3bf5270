* obleff three-state deck: {{label}}
* The enable pin ramps to enable, then back to disable; the data inputs hold the value
* the output drives once enabled.
*  - enable delay: the output is held at the opposite rail by a switch that opens as
*    the enable pin crosses its threshold (at trel): until then the floating output
*    would drift by leakage, and below 0.4 V that drift, not the cell, set the edge.
*    No pull while it rises: the load is the capacitor alone, as for a combinational
*    arc. Enable-pin threshold to the output threshold; transition between the slew
*    thresholds.
*  - disable delay: a pull resistor to the opposite rail ({{rpull}} ohm, 20x the measured
*    on-resistance) is switched in halfway through the hold, so the enabled level has
*    settled against it; enable-pin threshold to the output leaving that level by 10 %
*    of VDD. A pull is needed: at low supplies the floating output would drift only by
*    leakage, which is no Z level to time.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 cload=1e-15 t1=1e-10 thold=1e-9 trel=1e-10 rpull={{rpull}} vstart={{in_v0}} vend={{in_v1}}
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
* The input ramps are linear, cut into equal segments: each corner of the PWL is a
* breakpoint ngspice must step on, so a slow ramp is resolved without a small step cap
* over the whole hold.
Vin in 0 pwl({{in_ramp}})
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {cload}
* Time-driven switches as behavioural conductances (1 mS on, exactly 0 off; an ideal
* switch's off-resistance would be a leakage path of its own, and its abrupt edges
* stopped ngspice with "timestep too small"): precharge until trel, pull from mid-hold.
Vprecharge_ctl precharge_ctl 0 pwl(0 1 'trel-0.01*tramp' 1 'trel' 0)
Bprecharge out {{pull_node}} I = 'v(out,{{pull_node}}) * 1e-3 * v(precharge_ctl)'
Vpull_ctl pull_ctl 0 pwl(0 0 't1+tramp+0.5*thold' 0 't1+tramp+0.5*thold+tramp' 1)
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
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay1 trig v(in) val={{in_th1}} {{in_edge1}}=1 targ v(out) val={{out_th1}} {{out_edge1}}=1
meas tran trans1 trig v(out) val={{out_slew_from1}} {{out_edge1}}=1 targ v(out) val={{out_slew_to1}} {{out_edge1}}=1
meas tran vout_before1 find v(out) at={{t_before1}}
meas tran vout_before2 find v(out) at={{t_before2}}
meas tran vout_after2 find v(out) at={{t_after2}}
let vleave = vout_before2 {{leave_sign}} 0.1 * {{vdd}}
meas tran delay2 trig v(in) val={{in_th2}} {{in_edge2}}=1 targ v(out) val=$&vleave {{out_edge2}}=1
meas tran qin1 integ i(vin) from={{t1}} to={{t_before2}}
meas tran qin2 integ i(vin) from={{t_before2}} to={{t_after2}}
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} qin2 $&qin2"
echo "OBLEFF {{point}} delay1 $&delay1"
echo "OBLEFF {{point}} trans1 $&trans1"
echo "OBLEFF {{point}} delay2 $&delay2"
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
destroy all
*@points-end
quit
.endc
.end

* obleff three-state deck: {{label}}
* The enable pin ramps to enable, then back to disable; the data inputs hold the value
* the output drives once enabled. A pull resistor to the opposite rail ({{rpull}} ohm,
* 20x the measured on-resistance) holds the floating output:
*  - enable delay: enable-pin threshold to the output threshold, transition between the
*    slew thresholds;
*  - disable delay: enable-pin threshold to the output leaving its driven level by 10 % of VDD.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 cload=1e-15 t1=1e-10 thold=1e-9 rpull={{rpull}}
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin in 0 pwl(0 {{in_v0}} 't1' {{in_v0}} 't1+tramp' {{in_v1}} 't1+tramp+thold' {{in_v1}} 't1+2*tramp+thold' {{in_v0}})
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {cload}
Rpull out {{pull_node}} {rpull}
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam cload = {{cload}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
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

* obleff reference arc deck (the layer-2 check's own bench): {{label}}
* One edge of the related pin of one combinational arc a point, in its own transient from
* its own DC operating point: the pin goes from vfrom to vto over tramp, starting at tstart,
* along the corner's driver edge (breakpoints w0..wN, set per edge) or linearly without one;
* the side inputs tied to the rails in the arc's sensitising state, the output into a
* capacitor alone. The crossings of the output are timed in either direction (the bench reads
* the direction from the levels it measures, not from the arc's sense); the drive's charge
* over the edge gives the pin's capacitance. Written by src/verify/reference_arc.cpp, which
* shares no netlist or deck code with char.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vsupply={{vdd}} tstart=1e-10 tramp=1e-10 vfrom=0 vto=1 cout=1e-15
{{subckt}}
Vsupply vpwr 0 {vsupply}
Vground vgnd 0 0
{{drive_params}}
Vdrive in 0 pwl({{drive_pwl}})
Xcell {{cell_nodes}} {{cell_name}}
Cout out 0 {cout}
.control
set noaskquit
save v(out) i(vdrive)
*@points-begin
alterparam tstart = {{tstart}}
alterparam tramp = {{tramp}}
alterparam vfrom = {{vfrom}}
alterparam vto = {{vto}}
alterparam cout = {{cout}}
{{drive_shape}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran v_start find v(out) at={{tstart}}
meas tran v_mid find v(out) at={{t_mid}}
meas tran v_end find v(out) at={{t_end}}
meas tran q_drive integ i(vdrive) from={{tstart}} to={{t_end}}
meas tran t_delay_rise when v(out)={{v_delay_rise}} td={{tstart}} cross=1
meas tran t_delay_fall when v(out)={{v_delay_fall}} td={{tstart}} cross=1
meas tran t_lower_rise when v(out)={{v_lower_rise}} td={{tstart}} cross=1
meas tran t_upper_rise when v(out)={{v_upper_rise}} td={{tstart}} cross=1
meas tran t_lower_fall when v(out)={{v_lower_fall}} td={{tstart}} cross=1
meas tran t_upper_fall when v(out)={{v_upper_fall}} td={{tstart}} cross=1
echo "OBLEFF {{point}} v_start $&v_start"
echo "OBLEFF {{point}} v_mid $&v_mid"
echo "OBLEFF {{point}} v_end $&v_end"
echo "OBLEFF {{point}} q_drive $&q_drive"
echo "OBLEFF {{point}} t_delay_rise $&t_delay_rise"
echo "OBLEFF {{point}} t_delay_fall $&t_delay_fall"
echo "OBLEFF {{point}} t_lower_rise $&t_lower_rise"
echo "OBLEFF {{point}} t_upper_rise $&t_upper_rise"
echo "OBLEFF {{point}} t_lower_fall $&t_lower_fall"
echo "OBLEFF {{point}} t_upper_fall $&t_upper_fall"
destroy all
*@points-end
quit
.endc
.end

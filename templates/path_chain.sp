* obleff timed-path deck: {{label}}
* A chain of characterised cells with the wires of the path's SPEF (the same R and C, one
* lumped C per wire node), timed from the input port to the output port: the input ramps
* up in one transient and down in another, each from its own DC point. The supply's
* charge over each transient (0 to t_end) makes the energy of one input cycle of period
* 2 t_end, for the power check.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 t1=1e-10 thold=1e-9 vstart=0 vend=1
{{subckts}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
{{in_shape_params}}
Vin in 0 pwl({{in_ramp}})
{{instances}}
{{wires}}
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
alterparam vstart = 0
alterparam vend = {{vdd}}
{{in_shape1}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay_in_rise trig v(in) val={{in_th}} rise=1 targ v({{out_node}}) val={{out_th}} {{out_edge_for_rise}}=1
meas tran vout_end1 find v({{out_node}}) at={{t_end}}
meas tran qvdd1 integ i(vvpwr) from=0 to={{t_end}}
echo "OBLEFF {{point}} delay_in_rise $&delay_in_rise"
echo "OBLEFF {{point}} vout_end1 $&vout_end1"
echo "OBLEFF {{point}} qvdd1 $&qvdd1"
destroy all
alterparam vstart = {{vdd}}
alterparam vend = 0
{{in_shape2}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay_in_fall trig v(in) val={{in_th}} fall=1 targ v({{out_node}}) val={{out_th}} {{out_edge_for_fall}}=1
meas tran vout_end2 find v({{out_node}}) at={{t_end}}
meas tran qvdd2 integ i(vvpwr) from=0 to={{t_end}}
echo "OBLEFF {{point}} delay_in_fall $&delay_in_fall"
echo "OBLEFF {{point}} vout_end2 $&vout_end2"
echo "OBLEFF {{point}} qvdd2 $&qvdd2"
destroy all
*@points-end
quit
.endc
.end

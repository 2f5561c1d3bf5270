* obleff driver waveform deck: {{label}}
* The library's inv_1 in a chain of four, each loaded by the next and three more copies (fan-out
* of 4), driven by a ramp that rises at t1 and falls after the hold. The third stage's output
* (n3), driven by its own neighbour, falls and then rises; each edge is sampled at every swing
* fraction (src/char/waveform.cpp), the edge every arc's input then gets.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 t1=1e-10 thold=1e-9
{{inv_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin n0 0 pwl(0 0 't1' 0 't1+tramp' {vdd} 't1+tramp+thold' {vdd} 't1+2*tramp+thold' 0)
{{stages}}
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
meas tran v_high0 find v(n3) at={{t_before}}
meas tran v_low1 find v(n3) at={{t_held}}
meas tran v_high2 find v(n3) at={{t_end}}
echo "OBLEFF {{point}} v_high0 $&v_high0"
echo "OBLEFF {{point}} v_low1 $&v_low1"
echo "OBLEFF {{point}} v_high2 $&v_high2"
destroy all
*@points-end
quit
.endc
.end

* obleff arc deck: {{label}}
* One timing arc of one cell: the related pin ramps {{in_edge1}} then {{in_edge2}};
* side inputs are held at the sensitising state. Each point of the sweep alters
* the ramp, the load and the hold time, and resets: the models load once per deck.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 cload=1e-15 t1=1e-10 thold=1e-9
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin in 0 pwl(0 {{in_v0}} 't1' {{in_v0}} 't1+tramp' {{in_v1}} 't1+tramp+thold' {{in_v1}} 't1+2*tramp+thold' {{in_v0}})
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {cload}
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
meas tran delay2 trig v(in) val={{in_th2}} {{in_edge2}}=1 targ v(out) val={{out_th2}} {{out_edge2}}=1
meas tran trans1 trig v(out) val={{out_slew_from1}} {{out_edge1}}=1 targ v(out) val={{out_slew_to1}} {{out_edge1}}=1
meas tran trans2 trig v(out) val={{out_slew_from2}} {{out_edge2}}=1 targ v(out) val={{out_slew_to2}} {{out_edge2}}=1
meas tran vout_before1 find v(out) at={{t_before1}}
meas tran vout_mid1 find v(out) at={{t_mid1}}
meas tran vout_before2 find v(out) at={{t_before2}}
meas tran vout_after2 find v(out) at={{t_after2}}
meas tran qin1 integ i(vin) from={{t1}} to={{t_before2}}
meas tran qin2 integ i(vin) from={{t_before2}} to={{t_after2}}
echo "OBLEFF {{point}} delay1 $&delay1"
echo "OBLEFF {{point}} delay2 $&delay2"
echo "OBLEFF {{point}} trans1 $&trans1"
echo "OBLEFF {{point}} trans2 $&trans2"
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_mid1 $&vout_mid1"
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} qin2 $&qin2"
destroy all
*@points-end
quit
.endc
.end

* obleff minimum-energy cycle deck: {{label}}
* A same-library inverter drives the cell under test; the DUT has its own supply
* (Vdut) so that only its current is integrated; the load ({{load_kind}}) and the
* driver have theirs. The driver input moves at t1 and back at t1+tramp+thold: the
* DUT output makes one full low-high-low cycle. An AC probe at the DUT output in each
* static state gives the switched capacitance for the cross-check.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd=1.8 tramp=1e-10 t1=1e-10 thold=1e-9 vprobe=0
{{driver_subckt}}
{{dut_subckt}}
Vdrv vdrv 0 {vdd}
Vdut vdut 0 {vdd}
Vload vload 0 {vdd}
Vvgnd vgnd 0 0
Vin in0 0 pwl(0 {{in0_v0}} 't1' {{in0_v0}} 't1+tramp' {{in0_v1}} 't1+tramp+thold' {{in0_v1}} 't1+2*tramp+thold' {{in0_v0}})
Xdrv {{driver_pins}} {{driver_cell}}
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
{{load_instances}}
.control
set noaskquit
*@points-begin
alterparam vdd = {{vdd}}
alterparam tramp = {{tramp}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
reset
* The bench's own resting levels (the DUT's input is the driver's output, not a rail);
* lower case: names typed to a running session are not folded. With the leakage decks' options:
* at the transient's reltol Newton can fail near 0.2 V, and ngspice's fallback is no DC solution.
option {{dc_options}}
dc vin 0 {{vdd}} {{vdd}}
let v_dc_0 = v(out)[0]
let v_dc_1 = v(out)[1]
echo "OBLEFF {{point}} v_dc_0 $&v_dc_0"
echo "OBLEFF {{point}} v_dc_1 $&v_dc_1"
option {{sim_options}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran q_first integ i(Vdut) from={{t_start}} to={{t_mid}}
meas tran q_second integ i(Vdut) from={{t_mid}} to={{t_end}}
meas tran t_out_rise when v(out)={{v_half}} rise=1
meas tran t_out_fall when v(out)={{v_half}} fall=1
meas tran delay_rise trig v(dut_in) val={{v_half}} {{dut_in_edge_for_out_rise}}=1 targ v(out) val={{v_half}} rise=1
meas tran delay_fall trig v(dut_in) val={{v_half}} {{dut_in_edge_for_out_fall}}=1 targ v(out) val={{v_half}} fall=1
meas tran v_start find v(out) at={{t_start}}
meas tran v_mid find v(out) at={{t_mid}}
meas tran v_end find v(out) at={{t_end}}
echo "OBLEFF {{point}} q_first $&q_first"
echo "OBLEFF {{point}} q_second $&q_second"
echo "OBLEFF {{point}} t_out_rise $&t_out_rise"
echo "OBLEFF {{point}} t_out_fall $&t_out_fall"
echo "OBLEFF {{point}} delay_rise $&delay_rise"
echo "OBLEFF {{point}} delay_fall $&delay_fall"
echo "OBLEFF {{point}} v_start $&v_start"
echo "OBLEFF {{point}} v_mid $&v_mid"
echo "OBLEFF {{point}} v_end $&v_end"
destroy all
*@points-end
quit
.endc
.end

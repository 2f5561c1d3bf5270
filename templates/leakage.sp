* obleff leakage deck: {{label}}
* The cell alone, every input held by a DC source; each point is one supply and one
* static input state; its leakage is the current into the cell's supply nets (VPWR, VPB),
* summed over the devices' own terminal currents (ileak), the ground's likewise (ignd); the
* supply source's branch current (isource) is reported beside it as a cross-check.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd=1.8 {{state_params}}
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
{{input_sources}}
Xdut {{dut_pins}} {{dut_cell}}
.control
set noaskquit
{{op_prelude}}
*@points-begin
alterparam vdd = {{vdd}}
{{state_alters}}
reset
op
{{supply_current}}
{{ground_current}}
let ignd = -ignd_in
let isource = -i(Vvpwr)
let vout = v(out)
echo "OBLEFF {{point}} ileak $&ileak"
echo "OBLEFF {{point}} ignd $&ignd"
echo "OBLEFF {{point}} isource $&isource"
echo "OBLEFF {{point}} vout $&vout"
destroy all
*@points-end
quit
.endc
.end

* obleff leakage deck: {{label}}
* The cell alone, every input held by a DC source; each point is one supply and one
* static input state; the DUT supply current of an operating point is its leakage.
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
*@points-begin
alterparam vdd = {{vdd}}
{{state_alters}}
reset
op
let ileak = -i(Vvpwr)
let ignd = i(Vvgnd)
let vout = v(out)
echo "OBLEFF {{point}} ileak $&ileak"
echo "OBLEFF {{point}} ignd $&ignd"
echo "OBLEFF {{point}} vout $&vout"
destroy all
*@points-end
quit
.endc
.end

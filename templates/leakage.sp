* obleff leakage deck: {{label}}
* The cell alone, every input held by a DC source; each point is one supply and one
* static input state; the DUT supply current of an operating point is its leakage.
* The supply rail is the deck's 0 V and the ground rail sits at -VDD: every device's bulk
* current reaches a rail through BSIM4's 50 ohm body resistors, and a resistor's current is
* the difference of two node voltages, which a double resolves to 2^-52 of the rail's own
* voltage: near 0 V that is nothing, at 0.2 V it is ~6e-19 A a resistor (a cold cell's whole
* leakage). So the supply current carries no such rounding and the ground current, for the DC check,
* carries it (Shunts::dcFloor). Inputs and the output are read against the ground rail.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd=1.8 {{state_params}}
{{dut_subckt}}
Vvpwr vpwr 0 0
Vvgnd vgnd 0 {-vdd}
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
let ileak = -i(Vvpwr)
let ignd = i(Vvgnd)
let vout = v(out) - v(vgnd)
echo "OBLEFF {{point}} ileak $&ileak"
echo "OBLEFF {{point}} ignd $&ignd"
echo "OBLEFF {{point}} vout $&vout"
destroy all
*@points-end
quit
.endc
.end

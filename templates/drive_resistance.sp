* obleff drive-resistance deck: {{label}}
* The three-state output held at VDD/2 by a probe source, once enabled (the current
* gives its on-resistance) and once disabled (its off-resistance, from leakage): the
* pull resistor of the three-state deck is sized from both.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} ven=0
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin in 0 {ven}
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
Vprobe out 0 '{{vdd}}/2'
.control
set noaskquit
*@points-begin
alterparam vdd = {{vdd}}
alterparam ven = {{ven}}
{{side_alters}}
reset
op
let iprobe = abs(i(Vprobe))
echo "OBLEFF {{point}} iprobe $&iprobe"
destroy all
*@points-end
quit
.endc
.end

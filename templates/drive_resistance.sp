* obleff drive-resistance deck: {{label}}
* The three-state output enabled and driving, held at VDD/2 by a probe source: the
* current gives the output's on-resistance, from which the pull resistor of the
* three-state deck is sized.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}}
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin in 0 {{in_enabled}}
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
Vprobe out 0 '{{vdd}}/2'
.control
set noaskquit
*@points-begin
alterparam vdd = {{vdd}}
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

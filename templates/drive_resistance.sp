* obleff drive-resistance deck: {{label}}
* The three-state output held at VDD/2 by a probe source with the enable pin at {ven}:
* enabled, the current gives the on-resistance that sizes the three-state deck's pull.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} ven=0
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vin in 0 {ven}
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

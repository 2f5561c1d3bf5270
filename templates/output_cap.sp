* obleff switched-capacitance deck: {{label}}
* The DUT output is held by a probe source at the level the cell itself drives in that
* input state, with a 1 V AC part: C = Im(I) / (2 pi f) is the capacitance charged on an
* output edge (the DUT's own drain and overlap capacitance plus the load's input).
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd=1.8 vin=0 vout=0
{{dut_subckt}}
Vdut vdut 0 {vdd}
Vload vload 0 {vdd}
Vvgnd vgnd 0 0
Vdin dut_in 0 {vin}
{{side_sources}}
Xdut {{dut_pins}} {{dut_cell}}
{{load_instances}}
Vprobe out 0 dc {vout} ac 1
.control
set noaskquit
*@points-begin
alterparam vdd = {{vdd}}
alterparam vin = {{vin}}
alterparam vout = {{vout}}
reset
ac lin 1 {{freq}} {{freq}}
let cout = abs(imag(i(Vprobe))) / (2 * 3.141592653589793 * {{freq}})
echo "OBLEFF {{point}} cout $&cout"
destroy all
*@points-end
quit
.endc
.end

* obleff input-pin power deck: {{label}}
* An input toggles in a side-input state in which the output does not move (nand3_1's A
* while B is 0): what the supply delivers then charges internal nodes of the cell, the
* input pin's own internal_power. The input rises in one transient and falls in a second,
* each from its own DC point (as the arc deck: internal nodes settle by leakage below
* 0.4 V). The output keeps a small load so that a floating output (a disabled einvp) has
* a node capacitance. The supply's charge is integrated from the edge to t_w1 and to
* t_w2 (the ramp's end plus D and 2D, D from the supply and the retry, never the hold:
* below 0.4 V the hold's leakage dwarfs the edge's energy); the two must agree. Each point
* alters the ramp and the hold, and resets: the models load once per deck.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 t1=1e-10 vstart=0 vend=1
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
{{in_shape_params}}
Vin in 0 pwl({{in_ramp}})
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {{cload}}
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam t1 = {{t1}}
alterparam vstart = 0
alterparam vend = {{vdd}}
{{in_shape1}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before1 find v(out) at={{t1}}
meas tran vout_after1 find v(out) at={{t_w2}}
meas tran qin1 integ i(vin) from={{t1}} to={{t_w1}}
meas tran qvdd_w11 integ i(vvpwr) from={{t1}} to={{t_w1}}
meas tran qvdd_w21 integ i(vvpwr) from={{t1}} to={{t_w2}}
meas tran ivdd_before1 find i(vvpwr) at={{t1}}
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_after1 $&vout_after1"
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} qvdd_w11 $&qvdd_w11"
echo "OBLEFF {{point}} qvdd_w21 $&qvdd_w21"
echo "OBLEFF {{point}} ivdd_before1 $&ivdd_before1"
destroy all
alterparam vstart = {{vdd}}
alterparam vend = 0
{{in_shape2}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before2 find v(out) at={{t1}}
meas tran vout_after2 find v(out) at={{t_w2}}
meas tran qin2 integ i(vin) from={{t1}} to={{t_w1}}
meas tran qvdd_w12 integ i(vvpwr) from={{t1}} to={{t_w1}}
meas tran qvdd_w22 integ i(vvpwr) from={{t1}} to={{t_w2}}
meas tran ivdd_before2 find i(vvpwr) at={{t1}}
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
echo "OBLEFF {{point}} qin2 $&qin2"
echo "OBLEFF {{point}} qvdd_w12 $&qvdd_w12"
echo "OBLEFF {{point}} qvdd_w22 $&qvdd_w22"
echo "OBLEFF {{point}} ivdd_before2 $&ivdd_before2"
destroy all
*@points-end
quit
.endc
.end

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
* As in arc_delay.sp, the supply's charge is integrated by the simulator itself (a copy of
* its current charges Cqvdd, 1 V is 1 fC), not by `meas integ`; the resting current before
* the edge is read halfway through the input's first level, away from t1, and the one after
* it is this transient's own: its charge from t_w2 to t_w3 (one more D) over D. A current read
* at one instant is known to ngspice's abstol only, and the window multiplies it: hd nand3_1
* A while B=C=0 at 0.19 V, 340.3645 ns, D = 0.319 s: read at single instants the resting
* current moved by up to 3e-3 (7.6e-18 A) from slew to slew, the fall energy by 2 %
* (1.479e-17 and 1.510e-17 J at 340.3645 and 340.37 ns); its charge over D moved by 2e-5.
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
Fqvdd 0 qvdd Vvpwr 1
Cqvdd qvdd 0 1e-15
.ic v(qvdd)=0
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
meas tran qvdd_from1 find v(qvdd) at={{t1}}
meas tran qvdd_to_w11 find v(qvdd) at={{t_w1}}
meas tran qvdd_to_w21 find v(qvdd) at={{t_w2}}
let qvdd_w11 = (qvdd_to_w11 - qvdd_from1) * 1e-15
let qvdd_w21 = (qvdd_to_w21 - qvdd_from1) * 1e-15
meas tran qvdd_to_w31 find v(qvdd) at={{t_w3}}
let qrest1 = (qvdd_to_w31 - qvdd_to_w21) * 1e-15
meas tran ivdd_before1 find i(vvpwr) at={{t_rest}}
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_after1 $&vout_after1"
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} qvdd_w11 $&qvdd_w11"
echo "OBLEFF {{point}} qvdd_w21 $&qvdd_w21"
echo "OBLEFF {{point}} ivdd_before1 $&ivdd_before1"
echo "OBLEFF {{point}} qrest1 $&qrest1"
destroy all
alterparam vstart = {{vdd}}
alterparam vend = 0
{{in_shape2}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before2 find v(out) at={{t1}}
meas tran vout_after2 find v(out) at={{t_w2}}
meas tran qin2 integ i(vin) from={{t1}} to={{t_w1}}
meas tran qvdd_from2 find v(qvdd) at={{t1}}
meas tran qvdd_to_w12 find v(qvdd) at={{t_w1}}
meas tran qvdd_to_w22 find v(qvdd) at={{t_w2}}
let qvdd_w12 = (qvdd_to_w12 - qvdd_from2) * 1e-15
let qvdd_w22 = (qvdd_to_w22 - qvdd_from2) * 1e-15
meas tran qvdd_to_w32 find v(qvdd) at={{t_w3}}
let qrest2 = (qvdd_to_w32 - qvdd_to_w22) * 1e-15
meas tran ivdd_before2 find i(vvpwr) at={{t_rest}}
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
echo "OBLEFF {{point}} qin2 $&qin2"
echo "OBLEFF {{point}} qvdd_w12 $&qvdd_w12"
echo "OBLEFF {{point}} qvdd_w22 $&qvdd_w22"
echo "OBLEFF {{point}} ivdd_before2 $&ivdd_before2"
echo "OBLEFF {{point}} qrest2 $&qrest2"
destroy all
*@points-end
quit
.endc
.end

* obleff input-pin power deck: {{label}}
* An input toggles in a side-input state in which the output does not move (nand3_1's A
* while B is 0): what the supply delivers then charges internal nodes of the cell, the
* input pin's own internal_power. The input rises in one transient and falls in a second,
* each from its own DC point (as the arc deck: internal nodes settle by leakage below
* 0.4 V). The output keeps a small load so that a floating output (a disabled einvp) has
* a node capacitance. Each point alters the ramp and the hold, and resets: the models
* load once per deck.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 t1=1e-10 vstart=0 vend=1
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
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
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before1 find v(out) at={{t1}}
meas tran vout_after1 find v(out) at={{t_end}}
meas tran qin1 integ i(vin) from={{t1}} to={{t_end}}
meas tran qvdd_mid1 integ i(vvpwr) from={{t1}} to={{t_mid}}
meas tran qvdd1 integ i(vvpwr) from={{t1}} to={{t_end}}
meas tran ivdd_before1 find i(vvpwr) at={{t1}}
meas tran ivdd_mid1 find i(vvpwr) at={{t_mid}}
meas tran ivdd_after1 find i(vvpwr) at={{t_end}}
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_after1 $&vout_after1"
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} qvdd_mid1 $&qvdd_mid1"
echo "OBLEFF {{point}} qvdd1 $&qvdd1"
echo "OBLEFF {{point}} ivdd_before1 $&ivdd_before1"
echo "OBLEFF {{point}} ivdd_mid1 $&ivdd_mid1"
echo "OBLEFF {{point}} ivdd_after1 $&ivdd_after1"
destroy all
alterparam vstart = {{vdd}}
alterparam vend = 0
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran vout_before2 find v(out) at={{t1}}
meas tran vout_after2 find v(out) at={{t_end}}
meas tran qin2 integ i(vin) from={{t1}} to={{t_end}}
meas tran qvdd_mid2 integ i(vvpwr) from={{t1}} to={{t_mid}}
meas tran qvdd2 integ i(vvpwr) from={{t1}} to={{t_end}}
meas tran ivdd_before2 find i(vvpwr) at={{t1}}
meas tran ivdd_mid2 find i(vvpwr) at={{t_mid}}
meas tran ivdd_after2 find i(vvpwr) at={{t_end}}
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
echo "OBLEFF {{point}} qin2 $&qin2"
echo "OBLEFF {{point}} qvdd_mid2 $&qvdd_mid2"
echo "OBLEFF {{point}} qvdd2 $&qvdd2"
echo "OBLEFF {{point}} ivdd_before2 $&ivdd_before2"
echo "OBLEFF {{point}} ivdd_mid2 $&ivdd_mid2"
echo "OBLEFF {{point}} ivdd_after2 $&ivdd_after2"
destroy all
*@points-end
quit
.endc
.end

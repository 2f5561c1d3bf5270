* obleff arc deck: {{label}}
* One timing arc of one cell: the related pin ramps {{in_edge1}}, then, in a second
* transient, {{in_edge2}}. Each transient starts from its own DC point: below 0.4 V the
* internal nodes settle by leakage long after the output has, so an edge that followed
* the other within one transient depended on the hold before it (hd xnor2_1 at 0.307 V:
* fall_transition 3.00e-5 s after a 1 ms hold, 2.77e-5 s after 30 ms). Side inputs are
* tied to the rails in the sensitising state. The supply's charge over each edge, with its resting
* currents before and after, gives the edge's internal energy: integrated from the input edge
* to candidate window ends (the input ramp's end, or the output's threshold crossing plus 6,
* 24, 96, 384 or 1536 of its transitions, whichever is later; never past the hold), of which
* char takes the first after which the supply current has settled (src/char/arc_sim.cpp).
* Each window follows from the point's own delay and transition, not from its hold. The
* resting current after the edge is this transient's own, the supply's charge over the second
* half of the hold over its length. Each
* point alters the ramp, the load and the hold time, and resets: the models load once per deck.
* The supply's charge is integrated by the simulator itself: a copy of its current charges
* Cqvdd (1 V is 1 fC), which the transient integrates with the same formula as every charge of
* the cell, so the charge the supply delivers equals the charge the cell's nodes take. `meas
* integ` instead sums the solved currents by trapezoids, which at each corner of the input ramp
* (where ngspice restarts its integration order) miss half a step's current: hd inv_1 at
* 0.19 V, 1.38..1.41 ns, 0.1 fF, jumped between two values 1.1e-19 C apart as the steps moved
* (fall_power 1.125e-18 / 1.146e-18 J), against 1.5e-21 C with Cqvdd.
* The resting currents are read halfway through the input's first level, away from t1, where
* the ramp's first step can already carry the gate's charging current (-8e-12 A instead of
* 5.5e-15 A, same point).
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd={{vdd}} tramp=1e-10 cload=1e-15 t1=1e-10 thold=1e-9 vstart=0 vend=1
{{dut_subckt}}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
* The input edge is the corner's driver waveform (src/char/waveform.cpp; a linear ramp cut into
* equal segments for a corner without one): each corner of the PWL is a
* breakpoint ngspice must step on, so a slow ramp is resolved without a small step cap
* over the whole hold.
{{in_shape_params}}
Vin in 0 pwl({{in_ramp}})
Xdut {{dut_pins}} {{dut_cell}}
Cload out 0 {cload}
Fqvdd 0 qvdd Vvpwr 1
Cqvdd qvdd 0 1e-15
.ic v(qvdd)=0
.control
set noaskquit
*@points-begin
alterparam tramp = {{tramp}}
alterparam cload = {{cload}}
alterparam t1 = {{t1}}
alterparam thold = {{thold}}
alterparam vstart = {{in_v1start}}
alterparam vend = {{in_v1end}}
{{in_shape1}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay1 trig v(in) val={{in_th1}} {{in_edge1}}=1 targ v(out) val={{out_th1}} {{out_edge1}}=1
meas tran trans1 trig v(out) val={{out_slew_from1}} {{out_edge1}}=1 targ v(out) val={{out_slew_to1}} {{out_edge1}}=1
meas tran vout_before1 find v(out) at={{t1}}
meas tran vout_mid1 find v(out) at={{t_mid}}
meas tran vout_before2 find v(out) at={{t_end}}
meas tran qin1 integ i(vin) from={{t1}} to={{t_end}}
meas tran qvdd_from1 find v(qvdd) at={{t1}}
foreach k 6 24 96 384 1536
  let tw = {{t_in_end}} + 0
  let tx = {{t_in_th1}} + delay1 + $k * trans1
  if tx > tw
    let tw = tx
  end
  if tw > {{t_end}}
    let tw = {{t_end}}
  end
  meas tran qvdd_to find v(qvdd) at=$&tw
  let qw = (qvdd_to - qvdd_from1) * 1e-15
  echo "OBLEFF {{point}} qvdd1_$k $&qw"
  echo "OBLEFF {{point}} tw1_$k $&tw"
end
meas tran qvdd_mid1 find v(qvdd) at={{t_mid}}
meas tran qvdd_end1 find v(qvdd) at={{t_end}}
let qrest1 = (qvdd_end1 - qvdd_mid1) * 1e-15
echo "OBLEFF {{point}} qrest1 $&qrest1"
meas tran ivdd_before1 find i(vvpwr) at={{t_rest}}
meas tran ivdd_after1 find i(vvpwr) at={{t_end}}
echo "OBLEFF {{point}} delay1 $&delay1"
echo "OBLEFF {{point}} trans1 $&trans1"
echo "OBLEFF {{point}} vout_before1 $&vout_before1"
echo "OBLEFF {{point}} vout_mid1 $&vout_mid1"
echo "OBLEFF {{point}} vout_before2 $&vout_before2"
echo "OBLEFF {{point}} qin1 $&qin1"
echo "OBLEFF {{point}} ivdd_before1 $&ivdd_before1"
echo "OBLEFF {{point}} ivdd_after1 $&ivdd_after1"
destroy all
alterparam vstart = {{in_v1end}}
alterparam vend = {{in_v1start}}
{{in_shape2}}reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran delay2 trig v(in) val={{in_th2}} {{in_edge2}}=1 targ v(out) val={{out_th2}} {{out_edge2}}=1
meas tran trans2 trig v(out) val={{out_slew_from2}} {{out_edge2}}=1 targ v(out) val={{out_slew_to2}} {{out_edge2}}=1
meas tran vout_mid2 find v(out) at={{t_mid}}
meas tran vout_after2 find v(out) at={{t_end}}
meas tran qin2 integ i(vin) from={{t1}} to={{t_end}}
meas tran qvdd_from2 find v(qvdd) at={{t1}}
foreach k 6 24 96 384 1536
  let tw = {{t_in_end}} + 0
  let tx = {{t_in_th2}} + delay2 + $k * trans2
  if tx > tw
    let tw = tx
  end
  if tw > {{t_end}}
    let tw = {{t_end}}
  end
  meas tran qvdd_to find v(qvdd) at=$&tw
  let qw = (qvdd_to - qvdd_from2) * 1e-15
  echo "OBLEFF {{point}} qvdd2_$k $&qw"
  echo "OBLEFF {{point}} tw2_$k $&tw"
end
meas tran qvdd_mid2 find v(qvdd) at={{t_mid}}
meas tran qvdd_end2 find v(qvdd) at={{t_end}}
let qrest2 = (qvdd_end2 - qvdd_mid2) * 1e-15
echo "OBLEFF {{point}} qrest2 $&qrest2"
meas tran ivdd_before2 find i(vvpwr) at={{t_rest}}
meas tran ivdd_after2 find i(vvpwr) at={{t_end}}
echo "OBLEFF {{point}} delay2 $&delay2"
echo "OBLEFF {{point}} trans2 $&trans2"
echo "OBLEFF {{point}} vout_mid2 $&vout_mid2"
echo "OBLEFF {{point}} vout_after2 $&vout_after2"
echo "OBLEFF {{point}} qin2 $&qin2"
echo "OBLEFF {{point}} ivdd_before2 $&ivdd_before2"
echo "OBLEFF {{point}} ivdd_after2 $&ivdd_after2"
destroy all
*@points-end
quit
.endc
.end

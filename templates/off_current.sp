* obleff off-current deck: {{label}}
* The smallest devices the cells use, each off with its drain at VDD: nfet_01v8 and
* pfet_01v8_hvt, w 0.42 l 0.15, the CDLs' sa/sb/sd, junctions by the kit's 0.29 um
* convention (ad = as = w x 0.29, pd = ps = 2 (w + 0.29)). Each reports the model's own
* currents into its drain (channel, drain junction, GIDL): a terminal current through the
* body resistors rounds in steps of ~1e-19 A per 0.1 V, above a cold device's whole current.
.lib "{{model_lib}}" {{process}}
.temp {{temp}}
.option {{sim_options}}
.param vdd=1.8
Vdn dn 0 {vdd}
Xn dn 0 0 0 sky130_fd_pr__nfet_01v8 {{geometry}}
Vsp sp 0 {vdd}
Xp 0 sp sp sp sky130_fd_pr__pfet_01v8_hvt {{geometry}}
.control
set noaskquit
*@points-begin
alterparam vdd = {{vdd}}
reset
op
let n_id = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
let n_ibd = abs(@m.xn.msky130_fd_pr__nfet_01v8[ibd])
let n_igidl = abs(@m.xn.msky130_fd_pr__nfet_01v8[igidl])
let p_id = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[id])
let p_ibd = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd])
let p_igidl = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl])
echo "OBLEFF {{point}} n_id $&n_id"
echo "OBLEFF {{point}} n_ibd $&n_ibd"
echo "OBLEFF {{point}} n_igidl $&n_igidl"
echo "OBLEFF {{point}} p_id $&p_id"
echo "OBLEFF {{point}} p_ibd $&p_ibd"
echo "OBLEFF {{point}} p_igidl $&p_igidl"
destroy all
*@points-end
quit
.endc
.end

* gate_bias bench on the real core
.include ../cells/honquad_core.sp
.include coil.sp

* supply, split so that the bias block's own current is seen
vdd vdd 0 {vdd}
vblock vdd vddbias 0

* reference and enable
iref iref 0 20u
rref iref 0 1meg
* en rises at 10 ns, and a 50 ns low pulse at 1 us restarts the bias
ven enable 0 pwl(0 0 10n 0 10.2n {vdd} 1000n {vdd} 1000.2n 0 1050n 0 1050.2n {vdd})
ren enable en 1k

* static code 8 and mid tuning through 1 kohm
vb3 b3s 0 {vdd}
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3s b3 1k
vtu vtunes 0 0.9
rtu vtunes vtune 1k

xbias vddbias 0 iref en vtail vgsw vbias vvar gate_bias
xcore ti_p ti_n ct_i tq_p tq_n ct_q outp outn vtail vgsw vbias vvar vtune b0 b1 b2 b3 vdd 0 honquad_core

* coils, with a sense source in each core's centre tap
* vstack carries both stacks as in the whole circuit, and vstack_i and vstack_q split them.
vstack_i ct_i ctc_i 0
vstack_q ct_q ctc_q 0
xcoil_i ti_p ti_n ctc_i coil ldiff=11n fq=1.22e9 q=10
xcoil_q tq_p tq_n ctc_q coil ldiff=11n fq=1.22e9 q=10
vstack vdd ct_o 0
xcoil_o outp outn ct_o coil ldiff=12n fq=2.44e9 q=10
cload_p outp 0 200f
cload_n outn 0 200f

* estimated wire loads on the core's port nets, as at the top level
cw_tip ti_p 0 20f
cw_tin ti_n 0 20f
cw_tqp tq_p 0 20f
cw_tqn tq_n 0 20f
cw_cti ct_i 0 10f
cw_ctq ct_q 0 10f
cw_outp outp 0 25f
cw_outn outn 0 25f

* hold the cores still
* 30 ohm across each tank is far below the pairs' negative resistance, so neither core can start. Both tank nodes
* sit at the same DC level, so the resistor carries no DC current and leaves the operating point alone.
rdamp_i ti_p ti_n 30
rdamp_q tq_p tq_n 30

* en is low at the operating point, so vvar starts at vss; a guess of 1.2 V overflowed the varactor model's cosh at slow
.nodeset v(vvar)=0

* shunt every node to ground through 1e15 ohm
* With en low the tanks and centre taps float on leakage, and at sf, -40 C the varactor model's cosh overflowed during
* gmin stepping, which voids the run although true gmin stepping then converged. The shunts let gmin stepping
* converge at once and carry about a femtoampere a node.
.options rshunt=1e15
* run long enough for vvar, which charges the four varactor-gate networks
* the stop lies off the grid of the largest step, as in lo
.tran 0.1n 2.000003u
.save v(vdd) v(en) v(vtail) v(vgsw) v(vbias) v(vvar) v(xcore.xcore_i.tail) v(xcore.xcore_q.tail) v(iref) v(xbias.vsw)
+ v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(ct_i) i(vblock) i(vstack) i(vstack_i) i(vstack_q)

.control
run

* idle with en low
meas tran off_supply avg i(vblock) from=5n to=9n
let off_ua = off_supply*1e6

* final values
meas tran tail_final avg v(vtail) from=1.9u to=2u
meas tran bias_final avg v(vbias) from=1.9u to=2u
meas tran gsw_final avg v(vgsw) from=1.9u to=2u
meas tran var_final avg v(vvar) from=1.9u to=2u
meas tran ct_final avg v(ct_i) from=1.9u to=2u
meas tran stack_i avg i(vstack_i) from=1.9u to=2u
meas tran stack_q avg i(vstack_q) from=1.9u to=2u
meas tran stack_both avg i(vstack) from=1.9u to=2u
meas tran tail_i_drain avg v(xcore.xcore_i.tail) from=1.9u to=2u
meas tran tail_q_drain avg v(xcore.xcore_q.tail) from=1.9u to=2u
meas tran supply avg i(vblock) from=1.9u to=2u
meas tran supply_voltage avg v(vdd) from=1.9u to=2u
meas tran mirror_supply avg v(xbias.vsw) from=1.9u to=2u
meas tran iref_final avg v(iref) from=1.9u to=2u
let stack_i_ma = stack_i*1e3
let stack_q_ma = stack_q*1e3
let tail_vds = (tail_i_drain + tail_q_drain - abs(tail_i_drain - tail_q_drain))/2
let bias_uw = supply*supply_voltage*1e6

* least drain-source voltage of the PMOS mirror devices, the iref diode among them
let drop_tail = mirror_supply - tail_final
let drop_gsw = mirror_supply - gsw_final
let drop_var = mirror_supply - var_final
let drop_bias = mirror_supply - bias_final
let drop_iref = mirror_supply - iref_final
compose mirror_drops values $&drop_tail $&drop_gsw $&drop_var $&drop_bias $&drop_iref
let mirror_vds_min = vecmin(mirror_drops)

* check that the cores stayed still
let tank_i = v(ti_p) - v(ti_n)
let tank_q = v(tq_p) - v(tq_n)
meas tran swing_i pp tank_i from=20n to=2u
meas tran swing_q pp tank_q from=20n to=2u
echo "tank differential peak-to-peak after enable: I $&swing_i V, Q $&swing_q V"

* settle to 2% of final after the en edge
meas tran en_rise when v(en)=0.9 rise=1
let tail_error = abs(v(vtail)/tail_final - 1)
let bias_error = abs(v(vgsw)/gsw_final - 1)
meas tran tail_settled when tail_error=0.02 cross=last to=990n
meas tran bias_settled when bias_error=0.02 cross=last to=990n
let settle_ns = ((tail_settled + bias_settled + abs(tail_settled - bias_settled))/2 - en_rise)*1e9
let var_error = abs(v(vvar)/var_final - 1)
meas tran var_settled when var_error=0.02 cross=last to=990n
let vvar_settle_ns = (var_settled - en_rise)*1e9
let vbias_error = abs(v(vbias)/bias_final - 1)
meas tran vbias_settled when vbias_error=0.02 cross=last to=990n
let vbias_settle_ns = (vbias_settled - en_rise)*1e9

* settle again after the 50 ns low pulse of en
meas tran en_restart when v(en)=0.9 rise=2
meas tran var_resettled when var_error=0.02 cross=last from=1050n
let vvar_restart_ns = (var_resettled - en_restart)*1e9

echo "vtail = $&tail_final"
echo "vbias = $&bias_final"
echo "vgsw = $&gsw_final"
echo "vvar = $&var_final"
echo "ct = $&ct_final"
echo "stack_i_ma = $&stack_i_ma"
echo "stack_q_ma = $&stack_q_ma"
echo "tail_vds = $&tail_vds"
echo "settle_ns = $&settle_ns"
echo "vvar_settle_ns = $&vvar_settle_ns"
echo "vbias_settle_ns = $&vbias_settle_ns"
echo "bias_uw = $&bias_uw"
echo "mirror_vds_min = $&mirror_vds_min"
echo "vvar_restart_ns = $&vvar_restart_ns"
echo "off_ua = $&off_ua"
.endc
.end

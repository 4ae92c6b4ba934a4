* gate_bias bench
vdd vdd 0 {vdd}
vblock vdd vddbias 0

* reference and enable
iref iref 0 20u
rref iref 0 1meg
ven enable 0 pulse(0 {vdd} 10n 200p 200p 1 2)
ren enable en 1k

xbias vddbias 0 iref en vtail vgsw vbias vvar gate_bias

* stack I, as in the core, DC replica
vstacki vdd drain_i 0
xdoubler_i1 drain_i gate_i1 ct_i ct_i sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdoubler_i2 drain_i gate_i2 ct_i ct_i sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xgate_i1 vbias gate_i1 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgate_i2 vbias gate_i2 0 sky130_fd_pr__res_high_po w=0.35 l=21
xswitch_i1 ct_i gsw_i1 tail_i 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xswitch_i2 ct_i gsw_i2 tail_i 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xcoupling_i1 ct_i gsw_i3 tail_i 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcoupling_i2 ct_i gsw_i4 tail_i 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xgsw_i1 vgsw gsw_i1 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_i2 vgsw gsw_i2 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_i3 vgsw gsw_i3 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_i4 vgsw gsw_i4 0 sky130_fd_pr__res_high_po w=0.35 l=21
xcsw_i1 gsw_i1 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_i2 gsw_i2 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_i3 gsw_i3 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_i4 gsw_i4 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xtail_i tail_i vtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30

* stack Q, the same
vstackq vdd drain_q 0
xdoubler_q1 drain_q gate_q1 ct_q ct_q sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdoubler_q2 drain_q gate_q2 ct_q ct_q sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xgate_q1 vbias gate_q1 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgate_q2 vbias gate_q2 0 sky130_fd_pr__res_high_po w=0.35 l=21
xswitch_q1 ct_q gsw_q1 tail_q 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xswitch_q2 ct_q gsw_q2 tail_q 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xcoupling_q1 ct_q gsw_q3 tail_q 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcoupling_q2 ct_q gsw_q4 tail_q 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xgsw_q1 vgsw gsw_q1 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_q2 vgsw gsw_q2 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_q3 vgsw gsw_q3 0 sky130_fd_pr__res_high_po w=0.35 l=21
xgsw_q4 vgsw gsw_q4 0 sky130_fd_pr__res_high_po w=0.35 l=21
xcsw_q1 gsw_q1 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_q2 gsw_q2 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_q3 gsw_q3 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsw_q4 gsw_q4 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xtail_q tail_q vtail 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30

* varactor gates
xvar1 vvar var1 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xvar2 vvar var2 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xvar3 vvar var3 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xvar4 vvar var4 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xvarcap1 var1 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xvarcap2 var2 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xvarcap3 var3 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xvarcap4 var4 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.tran 0.1n 200n
.save v(vdd) v(en) v(vtail) v(vgsw) v(vbias) v(vvar) v(tail_i) v(tail_q) i(vblock) i(vstacki) i(vstackq)

.control
run

* idle with en low
meas tran off_supply avg i(vblock) from=5n to=9n
let off_ua = off_supply*1e6

* final values
meas tran tail_final avg v(vtail) from=180n to=200n
meas tran bias_final avg v(vbias) from=180n to=200n
meas tran gsw_final avg v(vgsw) from=180n to=200n
meas tran var_final avg v(vvar) from=180n to=200n
meas tran stack_i avg i(vstacki) from=180n to=200n
meas tran stack_q avg i(vstackq) from=180n to=200n
meas tran tail_i_drain avg v(tail_i) from=180n to=200n
meas tran tail_q_drain avg v(tail_q) from=180n to=200n
meas tran supply avg i(vblock) from=180n to=200n
meas tran supply_voltage avg v(vdd) from=180n to=200n
let stack_i_ma = stack_i*1e3
let stack_q_ma = stack_q*1e3
let tail_vds = (tail_i_drain + tail_q_drain - abs(tail_i_drain - tail_q_drain))/2
let bias_uw = supply*supply_voltage*1e6

* settle to 2% of final after the en edge
meas tran en_rise when v(en)=0.9 rise=1
let tail_error = abs(v(vtail)/tail_final - 1)
let bias_error = abs(v(vgsw)/gsw_final - 1)
meas tran tail_settled when tail_error=0.02 cross=last
meas tran bias_settled when bias_error=0.02 cross=last
let settle_ns = ((tail_settled + bias_settled + abs(tail_settled - bias_settled))/2 - en_rise)*1e9

echo "vtail = $&tail_final"
echo "vbias = $&bias_final"
echo "vgsw = $&gsw_final"
echo "vvar = $&var_final"
echo "stack_i_ma = $&stack_i_ma"
echo "stack_q_ma = $&stack_q_ma"
echo "tail_vds = $&tail_vds"
echo "settle_ns = $&settle_ns"
echo "bias_uw = $&bias_uw"
echo "off_ua = $&off_ua"
.endc
.end

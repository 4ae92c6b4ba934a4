* Honquad test mode with its count logic
.include whole.sp

* conditions
* No start kick at time 0, since the core starts later from its own pulses
.param code=8 vtune=0.9 kick=0

* enables through 1 kohm
* en is high only from 150 ns before the gate opens until 40 ns after it closes, so the core rests while the logic
* leaves reset and while it shifts out. The count is checked against core cycles of the same record, so vvar may
* still be settling during the gate, and div8 must run for a few edges after the close so that the gate's return
* falls and the frame reads alive.
ven ens 0 pwl(0 0 890n 0 890.2n {vdd} 1.29u {vdd} 1.2902u 0)
ren ens en 1k
vtest tests 0 pwl(0 0 2n 0 2.1n {vdd})
rtest tests test_en 1k

* start the core 100 ns after en, once the bias is near its final value
* A kick 20 ns after en died away at slow, where the core then grew from numerical noise only after 300 ns.
ilate_i ti_p ti_n pulse(0 1m 990n 20p 20p 60p 1)
ilate_q tq_p tq_n pulse(0 1m 990.205n 20p 20p 60p 1)

* reference, reset and start with 1 ns edges
* The logic leaves reset only after two clk_ref edges with rst_n low, so rst_n rises at 160 ns, and the gate of two
* cycles opens near 1.05 us.
vclk clk_ref 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 160n 0 161n {vdd})
vstart start 0 pwl(0 0 170n 0 171n {vdd})

* count logic on div8
* The probe wrapper brings out the gate of honquad_count, the product RTL, built with a gate of two cycles.
aadc [clk_ref rst_n start div8] [dclk drst dstart ddiv8] count_in
.model count_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
acount [dclk drst dstart ddiv8] [dsdo dvalid ddone dgate] count_logic
.model count_logic d_cosim simulation="ivlng" sim_args=["count.vvp"]
adac [dsdo dvalid ddone dgate] [sdo sdo_valid done gate] count_out
.model count_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
* build the logic
shell iverilog -g2012 -Phonquad_count_probe.GATE_CYCLES=2 -o count.vvp $ROOT/rtl/honquad_count.sv $ROOT/benches/honquad_count_probe.sv

* run the one analysis
* d_cosim stops responding once the circuit is reset for a second analysis, so the deck runs one tran. Step control
* alone sets the time step, because the count is checked against core cycles of the same waveform; the core runs
* about 1% slow at this step, and lo measures frequency at 10 ps. The stop lies off the 1 ns grid, as in lo.
save v(ti_p) v(ti_n) v(div8) v(clk_ref) v(sdo) v(sdo_valid) v(done) v(gate) vdd
tran 10p 4.300003u 0 1n
write testmode_count.raw v(ti_p) v(ti_n) v(div8) v(clk_ref) v(sdo) v(sdo_valid) v(done) v(gate) vdd
.endc
.end

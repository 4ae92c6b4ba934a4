* Honquad LO source
.subckt honquad vdd vss iref en test_en b0 b1 b2 b3 vtune ti_p ti_n ct_i tq_p tq_n ct_q outp outn div8

* bias and core
xbias vdd vss iref en vtail vgsw vbias vvar gate_bias
xcore ti_p ti_n ct_i tq_p tq_n ct_q outp outn vtail vgsw vbias vvar vtune b0 b1 b2 b3 vdd vss honquad_core

* test-mode path
* The path runs only while en is high too, so test_en alone draws no current while the cores are off. The Q buffer
* is a load twin of the I buffer and takes the same enable, and a MIM on its output copies the divider's clock pin.
xtest vdd vss en test_en test_on test_enable
xbuf_i vdd vss ti_p ti_n test_on clk_i clock_buffer
xbuf_q vdd vss tq_p tq_n test_on clk_q clock_buffer
xdiv vdd vss clk_i test_on div8 tspc_div8
xclk_q clk_q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* estimated wire loads on the core's port nets
* tank and centre-tap nets run about 150 um to the coil pads on metal 4 and 5, about 0.15 fF/um with fringe
cw_tip ti_p vss 20f
cw_tin ti_n vss 20f
cw_tqp tq_p vss 20f
cw_tqn tq_n vss 20f
cw_cti ct_i vss 10f
cw_ctq ct_q vss 10f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_clki clk_i vss 5f
cw_clkq clk_q vss 5f
cw_teston test_on vss 36f $ about 300 um on metal 2 across the core to both buffers and the divider
.ends honquad

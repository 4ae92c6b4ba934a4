* TSPC divide-by-8 prescaler
.subckt tspc_div8 vdd vss clk en div8

* invert enable
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control line
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control line

* first toggle stage, clocked at the core frequency
* With en low every q is parked low and every clock is low, so each a and b
* is precharged high, so no gate rests at a floating level.
xm11 m1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up of a1 must finish within the low half clock
xm12 a1 clk m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xm13 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single device, half the pull-up
xm14 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharge of b1
xm15 b1 a1 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack discharges b1 early in the high half
xm16 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate stack
xm17 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the next stage clock and its own loop
xm18 q1 clk n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack
xm19 n2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output stack
xm1d q1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks q1 low when off, so every node is driven

* second toggle stage
xm21 m2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half rate, smaller than the first stage
xm22 a2 q1 m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half rate
xm23 a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half rate
xm24 b2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate
xm25 b2 a2 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate
xm26 n3 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate
xm27 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half rate
xm28 q2 q1 n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate
xm29 n4 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half rate
xm2d q2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks q2 low when off

* third toggle stage
xm31 m3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ quarter rate
xm32 a3 q2 m3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ quarter rate
xm33 a3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xm34 b3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quarter rate
xm35 b3 a3 n5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quarter rate
xm36 n5 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quarter rate
xm37 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ quarter rate
xm38 q3 q2 n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quarter rate
xm39 n6 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ quarter rate
xm3d q3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks q3 low, so div8 is low when off

* drive the counter clock
xmo1n o1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the dynamic node q3
xmo1p o1 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on q3
xmo2n div8 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 fF of flip-flop clock pin and wire
xmo2p div8 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF in under 100 ps

* estimated wire loads
* About 0.12 fF per um of local interconnect or metal 1 with fringe and neighbours, over an estimated length per
* net: 3 um inside a stage, 4 um between a stage's halves, 10 um from a stage to the next, 20 um along the cell.
cw_enb en_b vss 2.4f $ 20 um, to the three park devices
cw_m1 m1 vss 0.36f $ 3 um
cw_a1 a1 vss 0.5f $ 4 um
cw_b1 b1 vss 0.5f $ 4 um
cw_n1 n1 vss 0.36f $ 3 um
cw_n2 n2 vss 0.36f $ 3 um
cw_q1 q1 vss 1.2f $ 10 um, own loop and the second stage clock
cw_m2 m2 vss 0.36f $ 3 um
cw_a2 a2 vss 0.5f $ 4 um
cw_b2 b2 vss 0.5f $ 4 um
cw_n3 n3 vss 0.36f $ 3 um
cw_n4 n4 vss 0.36f $ 3 um
cw_q2 q2 vss 1.2f $ 10 um, own loop and the third stage clock
cw_m3 m3 vss 0.36f $ 3 um
cw_a3 a3 vss 0.5f $ 4 um
cw_b3 b3 vss 0.5f $ 4 um
cw_n5 n5 vss 0.36f $ 3 um
cw_n6 n6 vss 0.36f $ 3 um
cw_q3 q3 vss 0.6f $ 5 um, own loop and the output inverter
cw_o1 o1 vss 0.36f $ 3 um

.ends tspc_div8

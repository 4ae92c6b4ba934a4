* small core with MIMs and coupling, extracted by Magic
.subckt core tp tn bank vss
X0 tp bank sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 bank tp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 tn vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 tp tn vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=3 l=0.15
Cw0 bank tp 2e-14
Cw1 vss tn 1.5e-15
Cw2 tn vss 1.5f
Cw3 tp tn 3.2e-16
.ends core

* bias, a schematic
.subckt bias vdd vss out
xdec out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias

* Band bank
.subckt band_bank tp tn b0 b1 b2 b3 vdd vss

* bit 0, 85 fF per side
* the switch sits between the two MIM bottom plates, so it sees only the differential current
xc0_p tp a0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc0_n tn n0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw0 a0 b0 n0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpd0_a a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd0_n n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* an off bit pulls its plates to vdd, which keeps the switch junctions reverse-biased over the swing
xpu0_a a0 bn0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpu0_n n0 bn0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xinvp0 bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn0 bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, two units per side
* every unit is its own instance, so each draws its own mismatch as the drawn units do
xc1_p1 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc1_p2 tp a1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc1_n1 tn n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc1_n2 tn n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw1 a1 b1 n1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xpd1_a a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1_n n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu1_a a1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpu1_n n1 bn1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xinvp1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, four units per side
xc2_p1 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_p2 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_p3 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_p4 tp a2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_n1 tn n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_n2 tn n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_n3 tn n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2_n4 tn n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw2 a2 b2 n2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xpd2_a a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2_n n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu2_a a2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpu2_n n2 bn2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xinvp2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, eight units per side
* 48 um keeps the MSB's series Q above 40 at 1.22 GHz
xc3_p1 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p2 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p3 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p4 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p5 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p6 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p7 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_p8 tp a3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n1 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n2 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n3 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n4 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n5 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n6 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n7 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3_n8 tn n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xsw3 a3 b3 n3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
xpd3_a a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3_n n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu3_a a3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xpu3_n n3 bn3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xinvp3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends band_bank

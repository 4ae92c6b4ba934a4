* Tank clock buffer
.subckt clock_buffer vdd vss inp inn en out

* invert enable
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control line
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control line

* couple the tank
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, near three times the gate load, so most of the swing reaches the gate
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ equal to the p side so the tank sees a balanced load

* first stage, p side
xm1p a1p gp f1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS only, a CMOS stage has no overdrive left at 1.62 V and -40 C
xm1pf f1p en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ footer, twice the device so it costs little gain
xr1pl vdd a1p vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kohm load, pole near 1.5 GHz
xr1pf gp a1p vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 55 kohm gate bias, high-pass corner far below 1 GHz

* first stage, n side
xm1n a1n gn f1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as p side
xm1nf f1n en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as p side
xr1nl vdd a1n vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ same as p side
xr1nf gn a1n vss sky130_fd_pr__res_high_po w=0.35 l=55 $ same as p side

* second stage
* Each second stage copies its first stage, so a DC-coupled input at the first
* stage's own bias puts it at the same point over every corner.
xm2p a2p a1p f2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the first stage
xm2pf f2p en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the first stage footer
xr2pl vdd a2p vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ copy of the first stage load
xm2n a2n a1n f2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as p side, so a1n is loaded as a1p is
xm2nf f2n en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as p side
xr2nl vdd a2n vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ same as p side

* square up
xm3pn b3p a2p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the second stage
xm3pp b3p a2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the second stage
xm4pn c3p b3p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output gate
xm4pp c3p b3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output gate
xm3nn b3n a2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ loads a2n as a2p is loaded
xm3np b3n a2n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as p side

* gate the output
* With en low the footers cut both stages and the loads pull a1 and a2 to vdd,
* so no branch conducts and out is held low.
xm5p1 o5 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise near the fall into the divider clock
xm5p2 out c3p o5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xm5n1 out c3p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ divider clock load
xm5n2 out en_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds out low when off

* estimated wire loads
* About 0.12 fF per um of local interconnect or metal 1 with fringe and neighbours, over an estimated length per
* net: 3 um inside a stage, 8 um from a stage to the next gate, 10 um across the cell.
cw_enb en_b vss 1.2f $ 10 um, to the output gate
cw_gp gp vss 1f $ 8 um, MIM to the first gate
cw_gn gn vss 1f $ 8 um
cw_a1p a1p vss 1f $ 8 um, load and bias resistors to the second gate
cw_a1n a1n vss 1f $ 8 um
cw_f1p f1p vss 0.36f $ 3 um
cw_f1n f1n vss 0.36f $ 3 um
cw_a2p a2p vss 1f $ 8 um
cw_a2n a2n vss 1f $ 8 um
cw_f2p f2p vss 0.36f $ 3 um
cw_f2n f2n vss 0.36f $ 3 um
cw_b3p b3p vss 0.6f $ 5 um
cw_b3n b3n vss 0.36f $ 3 um, no fanout
cw_c3p c3p vss 0.6f $ 5 um
cw_o5 o5 vss 0.36f $ 3 um

.ends clock_buffer

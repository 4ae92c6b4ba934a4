* Test path enable
.subckt test_enable vdd vss en test_en test_on

* nand of en and test_en
xnandp1 test_onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control line
xnandp2 test_onb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control line
xnandn1 test_onb en stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control line
xnandn2 stack test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control line

* drive the test path
xinvp test_on test_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, charges the buffer footers and the wire in a few ns
xinvn test_on test_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* estimated wire loads
* About 0.12 fF per um of local interconnect or metal 1 with fringe and neighbours, 3 um per net inside the gate.
cw_onb test_onb vss 0.36f $ 3 um
cw_stack stack vss 0.36f $ 3 um

.ends test_enable

* Push-push doubler
.subckt doubler tp tn out ct vbias vdd vss

* doubler pair
* low-threshold devices in an isolated p-well with the body on ct, because body effect at 0.8 V of source would need a gate above vdd at the slow corner
* At half the current density of a 20 um pair the lower Vgs lifts ct under the same vbias, which keeps the core's
* swing at hot, low supply. The 0.18 um length halves what a supply step pushes into ct through the drains.
xdb_p out gd_p ct ct sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xdb_n out gd_n ct ct sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* The deep n-well under the p-well and its n-well ring are tied to vdd, which has no device in this netlist.

* gate coupling
* five times the gate capacitance, so the gates see about 85% of the tank swing
* A 20 um MIM gave more output but held the gates to the tank for longer through 5.5 kohm, so a supply step lifted ct
* faster and moved the output by 2 MHz at slow.
xcg_p gd_p tp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg_n gd_n tn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* The gates are biased through 5.5 kohm. Through 22 kohm a rise of the tank's DC level reached the gates through the
* MIMs for about 10 ns and the sources followed it, which lifted ct by 8.9 mV for a while after a 50 mV supply step at
* slow where it settles 7.5 mV up. By estimate the 5.5 kohm adds about 5% to the tank's loss.
xrg_p gd_p vbias vss sky130_fd_pr__res_high_po w=0.35 l=5.25
xrg_n gd_n vbias vss sky130_fd_pr__res_high_po w=0.35 l=5.25

* second-harmonic return
* about 20 ohm at 2.44 GHz, so the centre tap is an AC ground for the pair
xct1 ct vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xct2 ct vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends doubler

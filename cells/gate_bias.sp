* Gate-bias generator
.subckt gate_bias vdd vss iref en vtail vgsw vbias vvar

* invert en
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum drive is enough
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* switch the mirror supply
* One switch opens every branch, so nothing draws current while iref is clamped and the mirror gates sit at vss.
xsupply vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 10 mV drop at 110 uA, 40 mV in the start-up boost

* clamp iref and the outputs when off
xclamp iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the bench's 20 uA from vss, not vdd
xofftail vtail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little drain capacitance on the outputs
xoffgsw vgsw enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xoffbias vbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xoffvar vvar enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* mirror iref, 5 uA per W=8 L=1 unit
* Units this wide keep the saturation voltage near 0.15 V.
xpiref iref iref vsw vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 units, 20 uA
xptail vtail iref vsw vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 units, 50 uA for one tail unit
xpgsw vgsw iref vsw vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 units, 50 uA, 1/30 of a stack
xpvar vvar iref vsw vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6 units, 30 uA, because 10 uA left vvar settling for 800 ns after enable

* make vtail
* The diode is 10% narrower than a tail unit because it runs at Vds = Vgs while the tails sit near 0.2 V.
xdiode vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=15.0 ps=15.0 $ one tail unit less the Vds correction, 1:30 to each tail

* make vgsw from a replica at 1/30 of a stack
* The switch gates are AC-coupled and biased one switch Vgs above a tail Vds of about 0.2 V.
xrepswitch vgsw vgsw reptail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch and coupling pairs, 72 um / 30
* The tail replica is a triode device driven from vgsw, so its Vds is defined and tracks the switch's Vgs.
xreptail reptail vgsw vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 0.2 V at 50 uA

* make vbias
* A divider of the switched supply puts the doubler gates about 0.15 V under the rail at every supply, so the centre taps take all the room that the doublers leave.
xbiasupper vsw vbias vss sky130_fd_pr__res_high_po w=0.35 l=9.15 $ 8.5 kohm, low enough to settle the doubler gates in about 20 ns
xbiaslower vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=98.5 $ 91.5 kohm, ratio 0.915, 18 uA

* make vvar
* A Vgs multiplier near the zero-temperature-coefficient density makes vvar, and the resistor ratio cancels the sheet corners.
xvarref vvar vargate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ smallest spread of Vgs
xvarupper vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarlower vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA

* boost vtail, vgsw and vvar for about 15 ns after en rises
* Short devices slaved to the mirror gate add current only while boostb is low, so the nodes slew at several times their branch current.
xdelayres en delayed vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xdelaycap delayed vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 20 ns
xdelayinvp delayedb delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, to limit crowbar current on the slow ramp
xdelayinvn delayedb delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as above
xboostinvp boostb delayedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xboostinvn boostb delayedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xboosttail boosttail iref vsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ brings vtail near final by the end of the boost
xboostgsw boostgsw iref vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strongest, vgsw charges eight coupling-cap gates through 20 kohm
xboostvar boostvar iref vsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vvar is not timed, a modest boost
* One switch for each output, on the output side, so no path joins two outputs once the boost ends.
xswitchtail vtail boostb boosttail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its source device
xswitchgsw vgsw boostb boostgsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches its source device
xswitchvar vvar boostb boostvar vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its source device

* decouple the outputs
xdecgsw vgsw vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds vgsw against the switch gates' RF
xdecbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds vbias against the doubler gates' RF
xdecvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, against the varactor gates' RF
.ends gate_bias

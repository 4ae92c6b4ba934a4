* Gate-bias generator
.subckt gate_bias vdd vss iref en vtail vgsw vbias vvar

* invert en
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum drive is enough
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* switch the mirror supply
* One switch opens every branch, so nothing draws current while iref is clamped and the mirror gates sit at vss.
xsupply vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ about 4 mV drop at 290 uA, so the mirror keeps its headroom at 1.62 V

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
xpvar vvar iref vsw vdd sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 30 units, 150 uA, five times the first multiplier so its output resistance is a fifth
xpbias vbias iref vsw vdd sky130_fd_pr__pfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 12 units, 60 uA, so the replica holds vbias through about 8 kohm

* make vtail
* The diode is 10% narrower than a tail unit because it runs at Vds = Vgs while the tails sit near 0.2 V.
xdiode vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=15.0 ps=15.0 $ one tail unit less the Vds correction, 1:30 to each tail

* make vgsw from a replica at 1/30 of a stack
* The switch gates are AC-coupled and biased one switch Vgs above a tail Vds of about 0.2 V.
xrepswitch vgsw vgsw reptail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch and coupling pairs, 72 um / 30
* The tail replica is a triode device driven from vgsw, so its Vds is defined and tracks the switch's Vgs.
xreptail reptail vgsw vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 0.2 V at 50 uA

* make vbias from a doubler replica on a ct replica
* The replica's source sits on a long triode device gated from vbias, so the tank's DC level is set against vss, not
* the supply. The triode alone let ct rise by 0.14 V from -40 to 85 C, as its mobility fell, and vbias left the 60 uA
* mirror device only 0.10 V at ss, 1.62 V, 85 C. A wide diode beside it takes over as it warms, so the replica's ct
* stays near 0.56 V and vbias under 1.38 V at every process and temperature at 1.62 V. The doublers run at a lower
* Vgs than the replica, so the tanks sit above the replica's ct.
xrepdoubler vbias vbias repct repct sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ 20 uA/um in 1 um fingers, against the doubler's 18.75 uA/um in 10 um fingers of 0.18 um
xrepct repct vbias vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=4 nf=3 ad=0.64 as=0.64 pd=3.36 ps=3.36 $ long, sets ct at the cold end
xrepclamp repct repct vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=37.16 ps=37.16 $ clamps the replica's ct from about 0 C up, its falling threshold against the triode's falling mobility
* The replica's body is its source, as in the doubler, so it needs its own isolated p-well when drawn.

* make vvar
* A Vgs multiplier near the zero-temperature-coefficient density makes vvar, and the resistor ratio cancels the sheet corners.
* Five copies of the W=1.5 L=0.6 multiplier in parallel keep its density, value and temperature coefficient. The
* low output resistance holds vvar while the varactor gates give back what the boost left on them.
xvarref vvar vargate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.6 nf=5 ad=1.305 as=1.305 pd=6.24 ps=6.24 $ five 1.5 um fingers at the smallest spread of Vgs
xvarupper1 vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarupper2 vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarupper3 vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarupper4 vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarupper5 vvar vargate vss sky130_fd_pr__res_high_po w=0.35 l=23.8 $ 24 kohm
xvarlower1 vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA
xvarlower2 vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA
xvarlower3 vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA
xvarlower4 vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA
xvarlower5 vargate vss vss sky130_fd_pr__res_high_po w=0.35 l=56 $ 56 kohm, about 15 uA

* boost vtail, vgsw and vbias for about 15 ns after en rises
* Short devices slaved to the mirror gate add current only while boostb is low, so the nodes slew at several times their branch current.
xdelayres en delayed vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xdelaycap delayed vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 20 ns
* The delay is emptied while en is low, so a short low pulse of en still gives a full boost afterwards.
xdelayreset delayed enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 0.2 pF within a few ns
xdelayinvp delayedb delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, to limit crowbar current on the slow ramp
xdelayinvn delayedb delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as above
xboostinvp boostb delayedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xboostinvn boostb delayedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xboosttail boosttail iref vsw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ brings vtail near final by the end of the boost
xboostgsw boostgsw iref vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ strongest, vgsw charges eight coupling-cap gates through 20 kohm
xboostbias boostbias iref vsw vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 1 mA at slow, charges the decoupling and four doubler-gate MIMs in 15 ns
* One switch for each output, on the output side, so no path joins two outputs once the boost ends.
xswitchtail vtail boostb boosttail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its source device
xswitchgsw vgsw boostb boostgsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches its source device
xswitchbias vbias boostb boostbias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches its source device

* boost vvar for longer after en rises
* The four varactor-gate networks charge through 5.5 kohm and 2.4 pF each, which takes several of their time
* constants, so vvar needs a longer boost of its own. The multiplier sinks what the gates do not take, so vvar overshoots during the boost and the
* gates come up faster. The delay is res_high_po and MIM as the networks are, so the two track over the corners.
xvardelayres en vardelayed vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xvardelaycap vardelayed vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, 135 ns
xvardelayreset vardelayed enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 1.35 pF within a few ns
xvardelayinvp vardelayedb vardelayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, to limit crowbar current on the slow ramp
xvardelayinvn vardelayedb vardelayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, as above
xvarboostinvp boostvarb vardelayedb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xvarboostinvn boostvarb vardelayedb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xboostvar boostvar iref vsw vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 300 uA at slow, near the four networks' pull at vvar's final value
xswitchvar vvar boostvarb boostvar vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches its source device

* decouple the outputs
xdecgsw vgsw vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds vgsw against the switch gates' RF
xdecbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, holds vbias against the doubler gates' RF and slows what a supply step leaves on it
xdecvar vvar vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF, against the varactor gates' RF, and halves the step that the mirror's drain junction and overlap pass from a supply step
.ends gate_bias

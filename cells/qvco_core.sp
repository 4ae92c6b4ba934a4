* QVCO core
.subckt qvco_core tp tn cp cn vtail vgsw vtune vvar vss

* switch pair
* 24 um at 0.5 mA each, enough gain to start within 90 ns at the slow corner
xsw_p tp gsw_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw_n tn gsw_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* switch gate coupling
* AC coupling frees the tank's DC level from the switch gates, which buys the stack its headroom at the slow corner
xcx_p gsw_p tn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcx_n gsw_n tp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrx_p gsw_p vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrx_n gsw_n vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21

* coupling pair
* half the switch width sets the coupling ratio m = 0.5 at equal current density
xcp_p tp gcp_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcp_n tn gcp_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* coupling phase shift
* The coupling gate lags the other tank by about 44 degrees, so only the rotation with Q lagging I survives. The lag
* is a 2 kohm res_high_po into the gate and a MIM beside the gate capacitance. A 6.5 kohm resistor alone gave the
* same lag but 61% of the noise across the tank; 2 kohm alone let both rotations live.
xcc_p xc_p cp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc_n xc_n cn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb_p xc_p vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrb_n xc_n vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrc_p xc_p gcp_p vss sky130_fd_pr__res_high_po w=1.41 l=8.5
xrc_n xc_n gcp_n vss sky130_fd_pr__res_high_po w=1.41 l=8.5
xcg_p gcp_p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcg_n gcp_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* tail
* 30 units of the bias mirror's W=8 L=0.5 diode, so 50 uA in the diode gives 1.5 mA; the wide unit stays saturated with 0.17 V at the slow corner
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30

* varactors
* the MIM in series moves the varactor's C-V step to mid tuning, with the gates held at vvar
* Each MIM has its top plate on the varactor gate and its bottom plate on the tank.
* The gates are held through 5.5 kohm, a time constant near 14 ns, so that what the growing swing and a supply step
* push into them leaves soon. Through 11 kohm the wider doubler pair's stronger push left the lo record at slow
* drifting by 0.031 to 0.035%, and through 22 kohm a supply step stayed on the gates for about 55 ns.
xcv_p1 gv_p tp sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcv_p2 gv_p tp sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcv_n1 gv_n tn sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xcv_n2 gv_n tn sky130_fd_pr__cap_mim_m3_1 w=25 l=20
xrv_p gv_p vvar vss sky130_fd_pr__res_high_po w=0.35 l=5.25
xrv_n gv_n vvar vss sky130_fd_pr__res_high_po w=0.35 l=5.25
* 100 um^2 per side in twenty 0.5 um fingers, which keep the well resistance low
* The fingers are written one by one as they are drawn, alternating between the sides, because the kit's LVS
* setup adds parallel fingers by w and knows no vm.
xvar_p1 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n1 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p2 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n2 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p3 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n3 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p4 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n4 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p5 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n5 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p6 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n6 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p7 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n7 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p8 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n8 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p9 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n9 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p10 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n10 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p11 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n11 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p12 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n12 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p13 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n13 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p14 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n14 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p15 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n15 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p16 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n16 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p17 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n17 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p18 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n18 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p19 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n19 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_p20 gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
xvar_n20 gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5
.ends qvco_core

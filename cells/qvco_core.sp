* QVCO core
.subckt qvco_core tp tn cp cn vtail vgsw vtune vvar vss

* switch pair
* 24 um at 0.5 mA each, enough gain to start within 90 ns at the slow corner
xsw_p tp gsw_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xsw_n tn gsw_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* switch gate coupling
* AC coupling lets the tank sit one threshold below the switch gates, which buys the stack its headroom at the slow corner
xcx_p tn gsw_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcx_n tp gsw_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrx_p gsw_p vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrx_n gsw_n vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21

* coupling pair
* half the switch width sets the coupling ratio m = 0.5 at equal current density
xcp_p tp gcp_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xcp_n tn gcp_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* coupling phase shift
* 6.5 kohm in series with the coupling gate lags the other tank enough that only the rotation with Q lagging I survives; 2 kohm let both live
xcc_p cp xc_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc_n cn xc_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb_p xc_p vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrb_n xc_n vgsw vss sky130_fd_pr__res_high_po w=0.35 l=21
xrc_p xc_p gcp_p vss sky130_fd_pr__res_high_po w=1 l=20
xrc_n xc_n gcp_n vss sky130_fd_pr__res_high_po w=1 l=20

* tail
* 30 units of the bias mirror's W=8 L=0.5 diode, so 50 uA in the diode gives 1.5 mA; the wide unit stays saturated with 0.17 V at the slow corner
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=30

* varactors
* the MIM in series moves the varactor's C-V step to mid tuning, with the gates held at vvar
xcv_p tp gv_p sky130_fd_pr__cap_mim_m3_1 w=25 l=20 m=2
xcv_n tn gv_n sky130_fd_pr__cap_mim_m3_1 w=25 l=20 m=2
xrv_p gv_p vvar vss sky130_fd_pr__res_high_po w=0.35 l=21
xrv_n gv_n vvar vss sky130_fd_pr__res_high_po w=0.35 l=21
* 100 um^2 per side, in 0.5 um fingers to keep the well resistance low
xvar_p gv_p vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5 vm=20
xvar_n gv_n vtune vss sky130_fd_pr__cap_var_lvt w=10 l=0.5 vm=20
.ends qvco_core

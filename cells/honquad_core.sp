* Honquad drawn core
.subckt honquad_core ti_p ti_n ct_i tq_p tq_n ct_q outp outn vtail vgsw vbias vvar vtune b0 b1 b2 b3 vdd vss

* I core
* its coupling pair follows the Q tank directly
xcore_i ti_p ti_n tq_p tq_n vtail vgsw vtune vvar vss qvco_core
xbank_i ti_p ti_n b0 b1 b2 b3 vdd vss band_bank
xdbl_i ti_p ti_n outp ct_i vbias vdd vss doubler
* centring capacitor
* Two halves with their plates crossed, so each tank node carries one bottom plate. 14.2 um halves put the trimmed
* code near mid bank at tt and keep every corner and crossing on codes 2 to 13, with Magic's MIM overlap counted or not.
xfix_i1 ti_p ti_n sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xfix_i2 ti_n ti_p sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2

* Q core
* its coupling pair follows the I tank inverted, which sets the 90 degree relation
xcore_q tq_p tq_n ti_n ti_p vtail vgsw vtune vvar vss qvco_core
xbank_q tq_p tq_n b0 b1 b2 b3 vdd vss band_bank
xdbl_q tq_p tq_n outn ct_q vbias vdd vss doubler
xfix_q1 tq_p tq_n sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xfix_q2 tq_n tq_p sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2

* tuning-line decoupling
* holds vtune against the varactor wells' second-harmonic common-mode current
xdec vtune vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output tank capacitor
* resonates the 12 nH output coil at 2.44 GHz with 200 fF of load and the doubler drains
* two halves with their plates crossed
xout1 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xout2 outn outp sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
.ends honquad_core

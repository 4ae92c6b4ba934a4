* Honquad phase-noise estimate
.include whole.sp

* conditions
* code 9 puts the output nearest 2.44 GHz at the typical corner
.param code=9 vtune=0.9 kick=1 enhigh=1

* control pins through 1 kohm
ven ens 0 {vdd*enhigh}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

* test current across the I tank
* The noise input and the AC drive of the tank, with no transient value.
itest ti_p ti_n dc 0 ac 1

* ngspice runs no noise analysis with KLU, so this deck is read with the sparse solver; the transient sets KLU again
* after a reset, which reads the deck's options anew, and the AC analysis after the next reset runs sparse
.options sparse

.control
* refer the device noise across the I tank at the biased operating point
* This is small-signal noise at the quiescent point, not a periodic noise analysis, which ngspice lacks.
noise v(ti_p,ti_n) itest lin 251 1.10g 1.35g 1
setplot noise1
* keep every device's part too, for the list of contributions at the carrier
write noise.raw all
destroy all

* carrier amplitude, frequency and supply power
reset
option klu
save v(ti_p) v(ti_n) v(outp) v(outn) v(vdd) i(vdd)
tran 5p 80.003n 40n 10p
linearize v(ti_p) v(ti_n) v(outp) v(outn) v(vdd) i(vdd)
write carrier.raw v(ti_p) v(ti_n) v(outp) v(outn) v(vdd) i(vdd)
destroy all

* tank impedance with the core off
* en low removes the core's negative conductance, so the I tank stands alone with its coil, bank, varactor,
* doubler and buffer loads.
alterparam enhigh = 0
reset
save v(ti_p) v(ti_n)
ac lin 701 0.9g 1.6g
let z = v(ti_p) - v(ti_n)
write tank.raw z
.endc
.end

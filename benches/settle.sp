* Honquad frequency settling
.include whole.sp

* conditions
* make settle steps the code to code_after at step_at and back at step_back, a few ps off the step grid
.param code=8 vtune=0.9 kick=1

* enables through 1 kohm
* en is high from the start, as in lo, trim and model, whose records this bench checks
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn) v(ct_i) v(xlo.vbias) v(xlo.vvar) v(xlo.vgsw) v(xlo.vtail)
+ v(xlo.xcore.xcore_i.gv_p) v(xlo.xcore.xcore_i.gv_n) v(xlo.xcore.xdbl_i.gd_p)
.tran 10p 1000.003n 0 10p

.control
run
write settle.raw
.endc
.end

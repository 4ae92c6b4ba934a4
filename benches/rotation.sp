* Honquad rotation from either start
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=1

* enables through 1 kohm
* en is high from the start so that the operating point holds the biased core; startup covers the enable edge
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.control
save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)

* Both runs are recorded from 100 ns, because the start that first grows the other rotation leaves its varactor
* gates and bias charged differently for a while, which read 1.03 MHz of spread at tt from 60 ns.

* start with Q lagging
alterparam kick = 1
reset
tran 5p 160.003n 100n 10p
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write rotation_lag.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
destroy all

* start with Q leading
alterparam kick = -1
reset
tran 5p 160.003n 100n 10p
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write rotation_lead.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.endc
.end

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

* Both runs are recorded from 100 to 130 ns, because the start that first grows the other rotation leaves its
* varactor gates and bias charged differently for a while. Over 20 ns windows at tt the spread read 1.30 MHz at 60 to
* 80 ns, 0.81 MHz at 80 to 100 ns, 0.54 MHz at 100 to 120 ns and 0.38 MHz at 120 to 140 ns, and the 30 ns from 100 ns
* read 0.50 MHz (this deck recorded from 20 to 160 ns, signoff sim of bench rotation at tt on commit 2a9757c).
* A 20 ps step is enough, because the figures compare two runs at the same step. It reads both outputs about 3.4 MHz
* low, but the spread from 100 to 160 ns read 0.400 MHz at 20 ps and 0.407 MHz at 10 ps (the 10 ps bench at tt on
* commit 423c5ce, whose circuit is the same).

* start with Q lagging
alterparam kick = 1
reset
tran 10p 130.003n 100n 20p
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write rotation_lag.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
destroy all

* start with Q leading
alterparam kick = -1
reset
tran 10p 130.003n 100n 20p
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write rotation_lead.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.endc
.end

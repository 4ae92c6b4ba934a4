* Honquad test mode against normal mode
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=1 tmode=0

* enables through 1 kohm
* test_en rises at 2 ns in test mode, after the core has started from its kick
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 pwl(0 0 2n 0 2.1n {vdd*tmode})
rtest tests test_en 1k

.control
save v(ti_p) v(ti_n) v(div8) vdd
let fnormal = 0

* Both runs step at most 20 ps, because pull_pct compares two runs at the same step and div_ratio two signals of
* one run. At tt they read pull_pct within 0.0002% and div_ratio within 0.0003 of the 10 ps runs at codes 0, 8 and
* 15 (signoff sim of bench testmode at tt on commit 423c5ce at 10 ps and on commit 2a9757c at 20 ps).
* The windows start at 20 ns, because the div8 delay still moves while the core's swing grows. From 10, 16 and 20 ns
* the ratio read 7.988, 7.995 and 7.999 at tt, code 15 (the 20 ps runs, with their records written).

* normal mode
alterparam tmode = 0
reset
* 32 core cycles from 20 ns ended at 50.1 ns at the slowest core here (code 15 at slow, clean-clone CI on commit
* 0a3432b), and the normal run needs no div8 edges, so it stops 8 ns before the test-mode run
tran 20p 54.003n 0 20p
meas tran tn_first when v(ti_p)=v(ti_n) rise=1 from=20n
meas tran tn_last when v(ti_p)=v(ti_n) rise=33 from=20n
let fnormal = 32/(tn_last - tn_first)
echo "normal mode: core $&fnormal Hz"
destroy all

* test mode
alterparam tmode = 1
reset
tran 20p 62.003n 0 20p
meas tran tt_first when v(ti_p)=v(ti_n) rise=1 from=20n
meas tran tt_last when v(ti_p)=v(ti_n) rise=33 from=20n
let ftest = 32/(tt_last - tt_first)
echo "test mode: core $&ftest Hz"

* time four div8 periods, and the 32 core cycles that start at the same div8 edge
* Timing both from one div8 edge makes the ratio insensitive to the core's slow frequency drift.
let half = vdd[0]/2
meas tran td_first when v(div8)=$&half rise=1 from=20n
meas tran td_last when v(div8)=$&half rise=5 from=20n
meas tran tc_first when v(ti_p)=v(ti_n) rise=1 from=$&td_first
meas tran tc_last when v(ti_p)=v(ti_n) rise=33 from=$&td_first
let fdiv = 4/(td_last - td_first)
let fcore = 32/(tc_last - tc_first)
echo "test mode: div8 $&fdiv Hz"

let div_ratio = fcore/fdiv
let pull_pct = 100*abs(ftest - const.fnormal)/const.fnormal
print div_ratio
print pull_pct
.endc
.end

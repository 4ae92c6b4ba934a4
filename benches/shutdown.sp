* Honquad supply current with en low
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=0 tmode=0

* enables through 1 kohm
ven ens 0 0
ren ens en 1k
vtest tests 0 {vdd*tmode}
rtest tests test_en 1k

.control
save i(vdd)
let test_low_ua = 0

* test_en low
alterparam tmode = 0
reset
tran 10p 20.003n 0 10p
meas tran supply_low avg i(vdd) from=10n to=20n
let test_low_ua = -supply_low*1e6
destroy all

* test_en high
alterparam tmode = 1
reset
tran 10p 20.003n 0 10p
meas tran supply_high avg i(vdd) from=10n to=20n
let test_high_ua = -supply_high*1e6

* report the worse of the two
let test_low_ua = const.test_low_ua
let supply_ua = (test_low_ua + test_high_ua + abs(test_low_ua - test_high_ua))/2
print test_low_ua
print test_high_ua
print supply_ua
.endc
.end

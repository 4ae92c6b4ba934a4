* Honquad tuning point
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=1

* enables through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.save v(ti_p) v(ti_n)
.tran 10p 50n 0 10p
.meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=30n
.meas tran tlast when v(ti_p)=v(ti_n) rise=21 from=30n
.meas tran fout_mhz param='2*20/(tlast-tfirst)*1e-6'
.meas tran core_pp pp par('v(ti_p)-v(ti_n)') from=30n to=50n
.meas tran core_amp_mv param='core_pp/2*1e3'
.end

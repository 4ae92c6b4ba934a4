* Honquad tuning point
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=1

* enables through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

* The record ends 3 ps off the step grid and is measured from 100 ns, once the bias has settled, as the model's mid
* tuning points are (make settle); 15 core cycles fit in the last 16 ns at the slowest core.
.save v(ti_p) v(ti_n)
.tran 10p 116.003n 0 10p
.meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=100n
.meas tran tlast when v(ti_p)=v(ti_n) rise=16 from=100n
.meas tran fout_mhz param='2*15/(tlast-tfirst)*1e-6'
.meas tran core_pp pp par('v(ti_p)-v(ti_n)') from=100n to=116n
.meas tran core_amp_mv param='core_pp/2*1e3'
.end

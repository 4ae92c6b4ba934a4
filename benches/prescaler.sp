Prescaler path from a tank-like differential sine
.param fin=1.35e9
* Under the smallest core amplitude of any code that the trim reads or selects at any corner, 219 mV differential
* peak on the extracted core at code 4, 0.2 V, where the slow corner's trim holds its code at 1.62 V, 85 C
* (signoff sim signoff/honquad.toml trim --corner tt,slow,fast on commit f8b83c5).
.param ain=0.215

* supply
vdd vdd 0 {vdd}

* drive from 150 ohm a side, 0.8 V common mode
vsp sp 0 sin(0.8 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0.8 {ain/2} {fin} 0 0 180)
rsp sp inp 150
rsn sn inn 150

* raise test enable through 1 kohm
ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
ren ens test_en 1k

* path under test
xbuf vdd 0 inp inn test_en clk clock_buffer
xdiv vdd 0 clk test_en div8 tspc_div8

* estimated wire loads and the counter clock pin
cwp inp 0 2f
cwn inn 0 2f
cwc clk 0 3f
cload div8 0 15f

.save v(div8) i(vdd)
.tran 2p 110.003n 0 5p

* average eight div8 periods after settling
.meas tran tdiv trig v(div8) val={vdd/2} td=25n rise=1 targ v(div8) val={vdd/2} td=25n rise=9
.meas tran ratio param='tdiv*fin/8'

* supply current enabled, and disabled before test_en rises
.meas tran ion avg i(vdd) from=30n to=90n
.meas tran ioff avg i(vdd) from=0.2n to=0.9n
.meas tran idd_on_ua param='-ion*1e6'
.meas tran idd_off_na param='-ioff*1e9'
.end

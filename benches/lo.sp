* Honquad LO in normal mode
.include ../cells/honquad.sp
.include ../cells/honquad_core.sp
.include coil.sp

* conditions
.param code=8 vtune=0.9 kick=1

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 20u
rref iref 0 1meg

* control pins through 1 kohm
* en is high from the start so that the operating point holds the biased core; startup covers the enable edge
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k
vb0 b0s 0 {vdd*(code-2*floor(code/2))}
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3s 0 {vdd*floor(code/8)}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vtu vtunes 0 {vtune}
rtu vtunes vtune 1k

* coils and load
xcoil_i ti_p ti_n ct_i coil ldiff=11n fq=1.22e9 q=10
xcoil_q tq_p tq_n ct_q coil ldiff=11n fq=1.22e9 q=10
vstack vdd ct_o 0
xcoil_o outp outn ct_o coil ldiff=12n fq=2.44e9 q=10
cload_p outp 0 200f
cload_n outn 0 200f

xlo vdd 0 iref en test_en b0 b1 b2 b3 vtune ti_p ti_n ct_i tq_p tq_n ct_q outp outn div8 honquad

* start kick
* a 20 mV differential offset on the I tank starts the oscillation at once; kick=-1 starts from the other rotation
.ic v(ti_p)={v_ti+0.01*kick} v(ti_n)={v_ti-0.01*kick}
.param v_ti=0.9

.control
save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn) i(vdd) i(vstack) vdd

* quiescent stack current, balanced start
alterparam kick = 0
reset
tran 10p 3n 0 10p
meas tran iquiet avg i(vstack) from=1n to=3n
let stack_quiet_ma = iquiet*1e3/2
print stack_quiet_ma
destroy all
alterparam kick = 1

* search the code nearest mid band at the tuning midpoint
* a set bit adds capacitance, so a bit is kept while the core stays above the target
let target = 1.220875e9
let trial = 0
let step = 8
while step >= 1
  let try = trial + step
  alterparam code = $&try
  reset
  tran 10p 50n 0 10p
  meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=30n
  meas tran tlast when v(ti_p)=v(ti_n) rise=21 from=30n
  let fcore = 20/(tlast - tfirst)
  echo "search: code $&try core $&fcore Hz"
  if fcore > target
    let trial = try
  end
  let step = floor(step/2)
  destroy all
end

* compare the last code with its neighbour
let low = trial + 1
let flow = 0
let fhigh = 0
if low <= 15
  alterparam code = $&low
  reset
  tran 10p 50n 0 10p
  meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=30n
  meas tran tlast when v(ti_p)=v(ti_n) rise=21 from=30n
  let flow = 20/(tlast - tfirst)
  destroy all
  alterparam code = $&trial
  reset
  tran 10p 50n 0 10p
  meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=30n
  meas tran tlast when v(ti_p)=v(ti_n) rise=21 from=30n
  let fhigh = 20/(tlast - tfirst)
  if abs(flow - target) < abs(fhigh - target)
    let trial = low
  end
  destroy all
end
echo "search: chosen code $&trial"

* measure at the chosen code
alterparam code = $&trial
reset
tran 5p 100n 0 10p
meas tran isupply avg i(vdd) from=60n to=100n
meas tran vsupply avg vdd from=60n to=100n
meas tran istack avg i(vstack) from=60n to=100n
let power_mw = -isupply*vsupply*1e3
let stack_ma = istack*1e3/2
let code = trial
print power_mw stack_ma code
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write lo.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.endc
.end

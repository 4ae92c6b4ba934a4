* Honquad LO in normal mode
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
save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn) i(vdd) i(vstack) vdd

* quiescent stack current, balanced start
let stack_quiet_ma = 0
alterparam kick = 0
reset
tran 10p 3.003n 0 10p
meas tran iquiet avg i(vstack) from=1n to=3n
let stack_quiet_ma = iquiet*1e3/2
print stack_quiet_ma
destroy all
alterparam kick = 1

* search the code nearest mid band at the tuning midpoint
* From the start kick the core reads about 0.3% low at 20 to 31 ns while the bias settles, and a 20 ps step reads it
* about 0.17% low more, both inside half a code step of about 0.7%. The chosen code is measured at 10 ps.
* Ten core cycles from 20 ns end before 31 ns at the slowest search code (code 12 at slow, about 1.13 GHz).
* Each set bit adds its share of the bank, so 1/f^2 runs straight in the code and two codes place the target
* between them. A failed meas keeps the value that its vector held, so each pair is zeroed in the new plot first
* and a missing crossing ends the run rather than letting the search go on with a stale frequency.
let target = 1.220875e9
let inverse_low = 0
let inverse_high = 0
foreach try 4 12
  alterparam code = $try
  reset
  tran 20p 31.003n 0 20p
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=20n
  meas tran tlast when v(ti_p)=v(ti_n) rise=11 from=20n
  if tfirst <= 0 or tlast <= tfirst
    echo "lo: error: no 10 core cycles after 20 ns at code $try, so the search stops"
    quit 1
  end
  let fcore = 10/(tlast - tfirst)
  echo "search: code $try core $&fcore Hz"
  if $try = 4
    let inverse_low = 1/fcore^2
  else
    let inverse_high = 1/fcore^2
  end
  destroy all
end

* take the nearest code on the line, inside the bank
let trial = floor(4 + 8*(1/target^2 - inverse_low)/(inverse_high - inverse_low) + 0.5)
if trial < 0
  let trial = 0
end
if trial > 15
  let trial = 15
end
echo "search: chosen code $&trial"

* measure at the chosen code
* Every stop lies 3 ps off the step grid. With KLU, a stop on the grid left a last step near 1e-23 s, which failed
* as timestep too small in two of ten samples at slow.
* The record is 100 to 130 ns. The swing lifts the tank's DC level and the bias nodes, and the varactor gates give
* that back over about 50 ns, so a record from 30 ns read the core 0.25% below its settled value (make settle).
alterparam code = $&trial
reset
tran 5p 130.003n 100n 10p
meas tran isupply avg i(vdd) from=100n to=130n
meas tran vsupply avg vdd from=100n to=130n
meas tran istack avg i(vstack) from=100n to=130n
let power_mw = -isupply*vsupply*1e3
let stack_ma = istack*1e3/2
let code = trial
let stack_rise_pct = (stack_ma/stack_quiet_ma - 1)*100
print power_mw stack_ma stack_rise_pct code
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write lo.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.endc
.end

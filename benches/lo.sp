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

* mismatch flag of the header, which the control section reads after the quiescent run
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn) i(vdd) i(vstack) vdd v(mismatch)

* quiescent stack current, balanced start
let stack_quiet_ma = 0
let record_start = 100n
let record_end = 130n
let record_stop = 0
alterparam kick = 0
reset
tran 10p 3.003n 0 10p
meas tran iquiet avg i(vstack) from=1n to=3n
let stack_quiet_ma = iquiet*1e3/2
print stack_quiet_ma

* record window
* Nominal runs record 100 to 130 ns, where the frequency has settled. Mismatch samples feed only the rows
* quadrature_error and fundamental_rejection, which settle sooner, so they record 30 to 50 ns. On two tt samples
* recorded to 130 ns, 30 to 50 ns read the quadrature error 0.04 to 0.06 deg higher and the rejection 0.2 to 0.8 dB
* lower than 100 to 130 ns (signoff sim signoff/honquad.toml lo --corner tt --samples 2 on commit 423c5ce, its sample
* decks rerun with the whole record written). On the nominal 1 us records of make settle (commit 67d49da, codes 0, 8
* and 15) the quadrature error in 30 to 50 ns lies within 0.06 deg of 100 to 130 ns at every corner.
if v(mismatch)[0] > 0.5
  let record_start = 30n
  let record_end = 50n
end
let record_stop = record_end + 3p
echo "record: $&record_start to $&record_end s"
destroy all
alterparam kick = 1

* search the code nearest mid band at the tuning midpoint
* While the bias settles after the start kick the core reads low, by 0.1 to 0.4% at code 8 over 10 to 18 ns (make
* settle), and a 20 ps step reads it about 0.17% lower again. Codes 4 and 12 read low alike, so the position on the
* line moves far less than half a code. The chosen code is measured at 10 ps.
* Eight core cycles from 10 ns end by 18 ns at the slowest search code (code 12 at slow, 1.09 GHz). Counting them
* instead of ten cycles from 20 ns moved the line position by -0.07 to +0.04 of a code at tt, slow and fast and on
* five samples, and every one kept its code (signoff sim signoff/honquad.toml lo at each corner on commit 423c5ce,
* searches rerun from its run folders with the waveforms written).
* Each set bit adds its share of the bank, so 1/f^2 runs straight in the code and two codes place the target
* between them. A failed meas keeps the value that its vector held, so each pair is zeroed in the new plot first
* and a missing crossing ends the run rather than letting the search go on with a stale frequency.
let target = 1.220875e9
let inverse_low = 0
let inverse_high = 0
foreach try 4 12
  alterparam code = $try
  reset
  tran 20p 19.003n 0 20p
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(ti_p)=v(ti_n) rise=1 from=10n
  meas tran tlast when v(ti_p)=v(ti_n) rise=9 from=10n
  if tfirst <= 0 or tlast <= tfirst
    echo "lo: error: no 8 core cycles after 10 ns at code $try, so the search stops"
    quit 1
  end
  let fcore = 8/(tlast - tfirst)
  echo "search: code $try core $&fcore Hz"
  if $try = 4
    let inverse_low = 1/fcore^2
  else
    let inverse_high = 1/fcore^2
  end
  destroy all
end

* take the nearest code on the line, inside the bank
let position = 4 + 8*(1/target^2 - inverse_low)/(inverse_high - inverse_low)
let trial = floor(position + 0.5)
if trial < 0
  let trial = 0
end
if trial > 15
  let trial = 15
end
echo "search: position $&position, chosen code $&trial"

* measure at the chosen code
* Every stop lies 3 ps off the step grid. With KLU, a stop on the grid left a last step near 1e-23 s, which failed
* as timestep too small in two of ten samples at slow.
* The swing lifts the tank's DC level and the bias nodes, and the varactor gates give that back over about 50 ns, so
* a record from 30 ns read the core 0.25% below its settled value (make settle).
alterparam code = $&trial
reset
tran 5p $&record_stop $&record_start 10p
meas tran isupply avg i(vdd) from=$&record_start to=$&record_end
meas tran vsupply avg vdd from=$&record_start to=$&record_end
meas tran istack avg i(vstack) from=$&record_start to=$&record_end
let power_mw = -isupply*vsupply*1e3
let stack_ma = istack*1e3/2
let code = trial
let stack_rise_pct = (stack_ma/stack_quiet_ma - 1)*100
print power_mw stack_ma stack_rise_pct code
linearize v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
write lo.raw v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(outp) v(outn)
.endc
.end

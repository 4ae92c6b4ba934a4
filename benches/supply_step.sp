* Honquad supply step
.include whole.sp

* conditions
.param code=9 vtune=0.9 kick=1

* enables through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

.control
save v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)

* step timing
* With en high from the start, vvar and the varactor gates still creep for microseconds after the start kick and
* move the output by several MHz over the record. A reference run without the step therefore shares every cycle up
* to the step, and the post script takes the deviation as the difference of the two runs, cycle by cycle.
let supply = @vdd[dc]
let rise = 50e-3
let edge = 1e-9
let before = 40e-9
* the stop lies 3 ps off the 10 ps grid, as in lo
let after = 300.003e-9
let high = supply + rise
let top = before + edge
let stop = top + after

* run without the step
* The flat PWL puts the same breakpoints in both runs, so their time steps agree up to the step.
alter @vdd[pwl] = [ 0 $&supply $&before $&supply $&top $&supply ]
tran 10p $&stop 0 10p
linearize v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)
write supply_reference.raw v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)
destroy all

* step the supply by 50 mV on a 1 ns edge
* Without the reset the second run starts from a wrong operating point. A reset also undoes alter, so it comes first.
reset
alter @vdd[pwl] = [ 0 $&supply $&before $&supply $&top $&high ]
echo "supply: $&supply V to $&high V from $&before s"
tran 10p $&stop 0 10p
linearize v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)
write supply_step.raw v(outp) v(outn) v(ti_p) v(ti_n) vdd v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) v(ct_i)
.endc
.end

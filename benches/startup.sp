* Honquad start-up from enable
.include whole.sp

* conditions
* enhigh=1 holds en high from the start for the operating-point runs, enhigh=0 steps it at tedge
.param code=8 vtune=0.9 kick=0 enhigh=1 noise=0 tsample=40p tedge=5n

* enable edge and static pins through 1 kohm
ven ens 0 pulse({vdd*enhigh} {vdd} {tedge} 200p 200p 1 2)
ren ens en 1k
vtest tests 0 0
rtest tests test_en 1k

* device noise across each tank
* Devices are silent in a transient, so each source stands for the noise of every device and resistor, referred
* across its tank by .noise at the biased operating point. A gaussian value held for tsample has a one-sided
* density of 2 noise^2 tsample times sinc^2(f tsample), which at 40 ps is still 99% of it at the core frequency. Each
* new value is a breakpoint, and 10 ps samples made the run three times as long. The Q source repeats the I figure
* because the cores are identical.
inoise_i ti_p ti_n dc 0 ac 1 trrandom(2 {tsample} 0 {noise} 0)
inoise_q tq_p tq_n dc 0 trrandom(2 {tsample} 0 {noise} 0)

* ngspice runs no noise analysis with KLU, so this deck is read with the sparse solver; the transient runs set KLU
* again after their reset, which reads the deck's options anew
.options sparse

.control
let tsample = 40e-12
alterparam tsample = $&tsample

* refer the noise across the I tank with en high
* Take the least density from 1.10 to 1.35 GHz, which spans the core frequency at every corner, because less
* noise means a later start.
noise v(ti_p,ti_n) inoise_i lin 51 1.10g 1.35g
setplot noise1
let density = vecmin(inoise_spectrum)
let noise_density_pa = density*1e12
let sigma = density/sqrt(2*tsample)
echo "noise: $&noise_density_pa pA/rtHz across each tank, trrandom sigma $&sigma A"
print noise_density_pa
set sigma = $&sigma
destroy all

* quiescent stack current with en high and no noise
save i(vstack)
tran 10p 3.003n 0 10p
meas tran iquiet avg i(vstack) from=1n to=3n
let stack_quiet_ma = iquiet*1e3/2
print stack_quiet_ma
destroy all

* step en and grow from noise
alterparam enhigh = 0
alterparam noise = $sigma
reset
option klu
save v(outp) v(outn) v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(en) i(vstack)
* The record keeps 300 ns at 10 ps, because t90_ns is an absolute time and the output still grows. At slow the record
* cut at 250, 220 and 200 ns read a final amplitude of 609, 601 and 593 mV and t90_ns 123.4, 122.6 and 121.8 ns,
* against 618 mV and 125.0 ns for 300 ns (signoff sim of bench startup at slow on commit 2a9757c).
tran 10p 300.003n 0 10p
meas tran istack avg i(vstack) from=270n to=300n
let stack_ma = istack*1e3/2
print stack_ma
write startup.raw v(outp) v(outn) v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(en)
.endc
.end

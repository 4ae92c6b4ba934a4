* Whole-circuit surroundings
.include ../cells/honquad.sp
.include ../cells/honquad_core.sp
.include coil.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 20u
rref iref 0 1meg

* band code and tuning through 1 kohm
* The code steps to code_after at step_at and back at step_back, both past the end of every run but the settling
* bench's, whose deck sets them.
.param code_after=0 step_at=1 step_back=2
.func bit(c, n) {vdd*(floor(c/2**n) - 2*floor(c/2**(n+1)))}
vb0 b0s 0 pwl(0 {bit(code,0)} {step_at} {bit(code,0)} {step_at+200p} {bit(code_after,0)} {step_back} {bit(code_after,0)} {step_back+200p} {bit(code,0)})
vb1 b1s 0 pwl(0 {bit(code,1)} {step_at} {bit(code,1)} {step_at+200p} {bit(code_after,1)} {step_back} {bit(code_after,1)} {step_back+200p} {bit(code,1)})
vb2 b2s 0 pwl(0 {bit(code,2)} {step_at} {bit(code,2)} {step_at+200p} {bit(code_after,2)} {step_back} {bit(code_after,2)} {step_back+200p} {bit(code,2)})
vb3 b3s 0 pwl(0 {bit(code,3)} {step_at} {bit(code,3)} {step_at+200p} {bit(code_after,3)} {step_back} {bit(code_after,3)} {step_back+200p} {bit(code,3)})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vtu vtunes 0 {vtune}
rtu vtunes vtune 1k

* coils and output load
xcoil_i ti_p ti_n ct_i coil ldiff=11n fq=1.22e9 q=10
xcoil_q tq_p tq_n ct_q coil ldiff=11n fq=1.22e9 q=10
vstack vdd ct_o 0
xcoil_o outp outn ct_o coil ldiff=12n fq=2.44e9 q=10
cload_p outp 0 200f
cload_n outn 0 200f

* counter clock pin and its wire
cload_div div8 0 15f

xlo vdd 0 iref en test_en b0 b1 b2 b3 vtune ti_p ti_n ct_i tq_p tq_n ct_q outp outn div8 honquad

* start kick
* Short current pulses across both tanks, a quarter period apart, start the oscillation at once without moving the
* operating point. kick=1 starts with Q lagging I, kick=-1 with Q leading, and kick=0 leaves the core at rest.
ikick_i ti_p ti_n pulse(0 {1m*abs(kick)} 0.2n 20p 20p 60p 1)
ikick_q tq_p tq_n pulse(0 {1m*kick} 0.405n 20p 20p 60p 1)

* start the varactor gates near vvar
* From a zero guess the kit's varactor model can overflow cosh in the first Newton pass (seen at ss, 27 C, 1.8 V),
* and ngspice then reports an error even though gmin stepping converges to the same point.
.nodeset v(xlo.vvar)=1.2

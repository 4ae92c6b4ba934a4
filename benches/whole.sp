* Whole-circuit surroundings
.include ../cells/honquad.sp
.include ../cells/honquad_core.sp
.include coil.sp

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 20u
rref iref 0 1meg

* band code and tuning through 1 kohm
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

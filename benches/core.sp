* Honquad drawn core with its coils
.include ../cells/gate_bias.sp
.include ../cells/honquad_core.sp
.include coil.sp

* conditions
.param code=9 vtune=0.9

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 20u
rref iref 0 1meg
ven ens 0 {vdd}
ren ens en 1k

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

* bias and core
xbias vdd 0 iref en vtail vgsw vbias vvar gate_bias
xcore ti_p ti_n ct_i tq_p tq_n ct_q outp outn vtail vgsw vbias vvar vtune b0 b1 b2 b3 vdd 0 honquad_core

* estimated wire loads from the core's edge to the coils
* about 150 um on metal 4 and 5 at 0.15 fF/um with fringe, as in the top cell
cw_tip ti_p 0 20f
cw_tin ti_n 0 20f
cw_tqp tq_p 0 20f
cw_tqn tq_n 0 20f
cw_cti ct_i 0 10f
cw_ctq ct_q 0 10f
cw_outp outp 0 25f
cw_outn outn 0 25f

* coils and output load
xcoil_i ti_p ti_n ct_i coil ldiff=11n fq=1.22e9 q=10
xcoil_q tq_p tq_n ct_q coil ldiff=11n fq=1.22e9 q=10
xcoil_o outp outn vdd coil ldiff=12n fq=2.44e9 q=10
cload_p outp 0 200f
cload_n outn 0 200f

* start kick, Q lagging I
ikick_i ti_p ti_n pulse(0 1m 0.2n 20p 20p 60p 1)
ikick_q tq_p tq_n pulse(0 1m 0.405n 20p 20p 60p 1)
.nodeset v(vvar)=1.2

.save v(outp) v(outn) v(ti_p) v(ti_n)
.tran 5p 100.003n 60n 10p

* settled differential output over the last 20 ns
.meas tran outmax max par('v(outp)-v(outn)') from=80n to=100n
.meas tran outmin min par('v(outp)-v(outn)') from=80n to=100n
.meas tran earlymax max par('v(outp)-v(outn)') from=60n to=70n
.meas tran amplitude_mv param='(outmax-outmin)/2*1e3'
.meas tran settling_pct param='100*abs(earlymax/outmax-1)'
.meas tran coremax max par('v(ti_p)-v(ti_n)') from=80n to=100n
.meas tran core_amp_mv param='coremax*1e3'
.end

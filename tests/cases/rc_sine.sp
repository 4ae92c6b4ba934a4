RC low pass driven by a 1 GHz sine, written in four raw formats
* 1 kohm and 100 fF put the pole at 1.59 GHz, so at 1 GHz v(b) is about 0.846
* of v(a) and lags it by 32.1 degrees. vsense carries v(b) / 1 Mohm.
va a 0 dc 0 ac 1 sin(0 1 1g)
r1 a b 1k
c1 b 0 100f
vsense b c 0
rload c 0 1meg

.control
tran 10p 12n
write rc_tran_binary.raw v(a) v(b) i(vsense)
set filetype=ascii
write rc_tran_ascii.raw v(a) v(b) i(vsense)
ac lin 3 0.5g 1g
write rc_ac_ascii.raw v(b)
set filetype=binary
write rc_ac_binary.raw v(b)
.endc
.end

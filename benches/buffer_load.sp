Clock buffer load on the tank, enabled and disabled
.param fmeas=1.22e9
.param amp=0.15
.param rsense=150
.param tstart=5n
.param tstop={tstart+20/fmeas}

* supply
vdd vdd 0 {vdd}

* tank swing, 0.8 V common mode, from 150 ohm a side
vsp1 sp1 0 sin(0.8 {amp} {fmeas} 0 0 0)
vsn1 sn1 0 sin(0.8 {amp} {fmeas} 0 0 180)
rsp1 sp1 inp1 {rsense}
rsn1 sn1 inn1 {rsense}
vsp0 sp0 0 sin(0.8 {amp} {fmeas} 0 0 0)
vsn0 sn0 0 sin(0.8 {amp} {fmeas} 0 0 180)
rsp0 sp0 inp0 {rsense}
rsn0 sn0 inn0 {rsense}

* quadrature reference for the lock-in
vref cosine 0 sin(0 1 {fmeas} 0 0 90)
rref cosine 0 1k

* enabled and disabled copies, each with its divider
ren1 vdd en1 1k
ren0 0 en0 1k
xbuf1 vdd 0 inp1 inn1 en1 clk1 clock_buffer
xdiv1 vdd 0 clk1 en1 div1 tspc_div8
cl1 div1 0 15f
xbuf0 vdd 0 inp0 inn0 en0 clk0 clock_buffer
xdiv0 vdd 0 clk0 en0 div0 tspc_div8
cl0 div0 0 15f

.save v(sp1) v(inp1) v(sn1) v(inn1) v(sp0) v(inp0) v(sn0) v(inn0) v(cosine)
.tran 1p {tstop} 0 2p

* correlate each side's current with the quadrature reference over 20 cycles
.meas tran qp1 avg par('(v(sp1)-v(inp1))*v(cosine)') from={tstart} to={tstop}
.meas tran qn1 avg par('(v(sn1)-v(inn1))*v(cosine)') from={tstart} to={tstop}
.meas tran qp0 avg par('(v(sp0)-v(inp0))*v(cosine)') from={tstart} to={tstop}
.meas tran qn0 avg par('(v(sn0)-v(inn0))*v(cosine)') from={tstart} to={tstop}

* correlate with the in-phase drive for the loss
.meas tran ip1 avg par('(v(sp1)-v(inp1))*(v(sp1)-0.8)') from={tstart} to={tstop}
.meas tran ip0 avg par('(v(sp0)-v(inp0))*(v(sp0)-0.8)') from={tstart} to={tstop}

* capacitance per side, the n side swings in antiphase
.meas tran cinp_on_ff param='2*qp1/(rsense*amp*2*3.14159265*fmeas)*1e15'
.meas tran cinn_on_ff param='-2*qn1/(rsense*amp*2*3.14159265*fmeas)*1e15'
.meas tran cinp_off_ff param='2*qp0/(rsense*amp*2*3.14159265*fmeas)*1e15'
.meas tran cinn_off_ff param='-2*qn0/(rsense*amp*2*3.14159265*fmeas)*1e15'
.meas tran cin_on_ff param='(cinp_on_ff+cinn_on_ff)/2'
.meas tran cin_off_ff param='(cinp_off_ff+cinn_off_ff)/2'
.meas tran cin_change_ff param='cin_on_ff-cin_off_ff'

* parallel resistance per side
.meas tran rin_on_kohm param='amp*amp*rsense/(2*ip1)*1e-3'
.meas tran rin_off_kohm param='amp*amp*rsense/(2*ip0)*1e-3'
.end

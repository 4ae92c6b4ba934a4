* Honquad power-on with en tied to vdd
.include whole.sp

* conditions
.param code=8 vtune=0.9 kick=0

* en on the supply and test_en low, each through 1 kohm
ren vdd en 1k
vtest tests 0 0
rtest tests test_en 1k

* reference current from the host
* The host's reference is taken as a bandgap-derived current that holds 20 uA once the supply passes 1.2 V and falls
* in proportion to the supply below that. It reaches iref through a 1:1 nfet mirror of the kit, so iref has a real
* compliance and is never pulled below vss while the gate bias has no headroom. The ideal sink of whole.sp is turned
* off in the control block.
bref 0 refin i = 20u*min(max(v(vdd), 0)/1.2, 1)
xrefin refin refin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the copy holds over the iref node's range
xrefout irefsink refin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode
vrefsense iref irefsink 0

.control
save v(vdd) i(vdd) v(en) v(outp) v(outn) v(xlo.vbias) v(xlo.vvar) v(xlo.vtail) i(vrefsense)

* ramp the supply and the set code pins over 2 us
* The code sources of whole.sp start at their full level, which a host on the same supply cannot give, so each
* follows the supply ramp to its own level.
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 2.0000031u $&supply ]
let level = @vb0[pwl]
let high = level[1]
alter @vb0[pwl] = [ 0 0 2.0000031u $&high ]
let level = @vb1[pwl]
let high = level[1]
alter @vb1[pwl] = [ 0 0 2.0000031u $&high ]
let level = @vb2[pwl]
let high = level[1]
alter @vb2[pwl] = [ 0 0 2.0000031u $&high ]
let level = @vb3[pwl]
let high = level[1]
alter @vb3[pwl] = [ 0 0 2.0000031u $&high ]
alter iref 0

* run 600 ns past the end of the ramp
* A 20 ps step reads the core about 0.15% slow, and this record reads no frequency. Do not go coarser: at 50 ps the
* trapezoidal rule detunes the output coil's resonance by about 5%, and the output reads 19% low at slow while the
* core's own amplitude holds.
tran 20p 2.6000031u 0 20p
meas tran reference avg i(vrefsense) from=2.5u to=2.6u
let reference_ua = reference*1e6
print reference_ua
write power_on.raw v(vdd) i(vdd) v(en) v(outp) v(outn) v(xlo.vbias) v(xlo.vvar) v(xlo.vtail)
.endc
.end

* Lumped centre-tapped coil
* Two coupled halves (k = 0.5) with the series resistance that gives quality factor q at fq.
.subckt coil p n ct ldiff=11n fq=1.22e9 q=10
.param lhalf={ldiff/3}
.param rhalf={2*3.14159265*fq*ldiff/q/2}
l1 p a {lhalf}
r1 a ct {rhalf}
r2 ct b {rhalf}
l2 b n {lhalf}
k1 l1 l2 0.5
.ends coil

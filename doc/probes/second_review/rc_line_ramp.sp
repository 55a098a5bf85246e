Distributed RC line end delay under ramp inputs, 200 pi sections, R = 1 k, C = 100 f, RC = 100 ps

* one pi section, C/2-R-C/2
.subckt pisec a b
r1 a b 5
c1 a 0 0.25f
c2 b 0 0.25f
.ends

.subckt pi10 a b
x1 a n1 pisec
x2 n1 n2 pisec
x3 n2 n3 pisec
x4 n3 n4 pisec
x5 n4 n5 pisec
x6 n5 n6 pisec
x7 n6 n7 pisec
x8 n7 n8 pisec
x9 n8 n9 pisec
x10 n9 b pisec
.ends

.subckt line a b
x1 a n1 pi10
x2 n1 n2 pi10
x3 n2 n3 pi10
x4 n3 n4 pi10
x5 n4 n5 pi10
x6 n5 n6 pi10
x7 n6 n7 pi10
x8 n7 n8 pi10
x9 n8 n9 pi10
x10 n9 n10 pi10
x11 n10 n11 pi10
x12 n11 n12 pi10
x13 n12 n13 pi10
x14 n13 n14 pi10
x15 n14 n15 pi10
x16 n15 n16 pi10
x17 n16 n17 pi10
x18 n17 n18 pi10
x19 n18 n19 pi10
x20 n19 b pi10
.ends

* ramps start at 10 ps, so the ramp 50% point is 10 ps + Tr/2
v0   s0   0 pwl(0 0 10p 0 10.001p 1)
v20  s20  0 pwl(0 0 10p 0 30p 1)
v80  s80  0 pwl(0 0 10p 0 90p 1)
v320 s320 0 pwl(0 0 10p 0 330p 1)

* ideal source
xi0   s0   e0   line
xi20  s20  e20  line
xi80  s80  e80  line
xi320 s320 e320 line

* 2 k driver
rd0   s0   d0   2k
rd20  s20  d20  2k
rd80  s80  d80  2k
rd320 s320 d320 2k
xd0   d0   f0   line
xd20  d20  f20  line
xd80  d80  f80  line
xd320 d320 f320 line

.tran 0.01p 2000p 0 0.1p

.meas tran ideal0   trig v(s0)   val=0.5 rise=1 targ v(e0)   val=0.5 rise=1
.meas tran ideal20  trig v(s20)  val=0.5 rise=1 targ v(e20)  val=0.5 rise=1
.meas tran ideal80  trig v(s80)  val=0.5 rise=1 targ v(e80)  val=0.5 rise=1
.meas tran ideal320 trig v(s320) val=0.5 rise=1 targ v(e320) val=0.5 rise=1

.meas tran near0    trig v(s0)   val=0.5 rise=1 targ v(d0)   val=0.5 rise=1
.meas tran near20   trig v(s20)  val=0.5 rise=1 targ v(d20)  val=0.5 rise=1
.meas tran near80   trig v(s80)  val=0.5 rise=1 targ v(d80)  val=0.5 rise=1
.meas tran near320  trig v(s320) val=0.5 rise=1 targ v(d320) val=0.5 rise=1

.meas tran far0     trig v(s0)   val=0.5 rise=1 targ v(f0)   val=0.5 rise=1
.meas tran far20    trig v(s20)  val=0.5 rise=1 targ v(f20)  val=0.5 rise=1
.meas tran far80    trig v(s80)  val=0.5 rise=1 targ v(f80)  val=0.5 rise=1
.meas tran far320   trig v(s320) val=0.5 rise=1 targ v(f320) val=0.5 rise=1

.meas tran wire0    trig v(d0)   val=0.5 rise=1 targ v(f0)   val=0.5 rise=1
.meas tran wire20   trig v(d20)  val=0.5 rise=1 targ v(f20)  val=0.5 rise=1
.meas tran wire80   trig v(d80)  val=0.5 rise=1 targ v(f80)  val=0.5 rise=1
.meas tran wire320  trig v(d320) val=0.5 rise=1 targ v(f320) val=0.5 rise=1

.end

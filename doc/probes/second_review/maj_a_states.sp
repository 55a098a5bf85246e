MAJx2_ASAP7_75t_SL A to Y over the sensitizing side states, TT 0.7 V 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../../build/probes/MAJx2_ASAP7_75t_SL.sp
.temp 25

* supplies and stimulus
* a straight ramp of 25 ps end to end gives exactly 20 ps between 10% and 90%
vdd vdd 0 0.7
va a 0 pwl(0 0 100p 0 125p 0.7 600p 0.7 625p 0)

* pins: VSS VDD A B C Y
* names read y<B><C>_<load>
x10_2  0 vdd a vdd 0   y10_2  MAJx2_ASAP7_75t_SL
x01_2  0 vdd a 0   vdd y01_2  MAJx2_ASAP7_75t_SL
x10_10 0 vdd a vdd 0   y10_10 MAJx2_ASAP7_75t_SL
x01_10 0 vdd a 0   vdd y01_10 MAJx2_ASAP7_75t_SL

* loads
c10_2  y10_2  0 2f
c01_2  y01_2  0 2f
c10_10 y10_10 0 10f
c01_10 y01_10 0 10f

.tran 0.05p 1100p 0 0.2p

* a rises, y rises
.meas tran rise10_2  trig v(a) val=0.35 rise=1 targ v(y10_2)  val=0.35 rise=1
.meas tran rise01_2  trig v(a) val=0.35 rise=1 targ v(y01_2)  val=0.35 rise=1
.meas tran rise10_10 trig v(a) val=0.35 rise=1 targ v(y10_10) val=0.35 rise=1
.meas tran rise01_10 trig v(a) val=0.35 rise=1 targ v(y01_10) val=0.35 rise=1

* a falls, y falls
.meas tran fall10_2  trig v(a) val=0.35 fall=1 targ v(y10_2)  val=0.35 fall=1
.meas tran fall01_2  trig v(a) val=0.35 fall=1 targ v(y01_2)  val=0.35 fall=1
.meas tran fall10_10 trig v(a) val=0.35 fall=1 targ v(y10_10) val=0.35 fall=1
.meas tran fall01_10 trig v(a) val=0.35 fall=1 targ v(y01_10) val=0.35 fall=1

.end

AOI22xp5_ASAP7_75t_L A1 to Y over the sensitizing side states, TT 0.7 V 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../../../build/probes/AOI22xp5_ASAP7_75t_L.sp
.temp 25

* supplies and stimulus
* a straight ramp of 25 ps end to end gives exactly 20 ps between 10% and 90%
vdd vdd 0 0.7
va1 a1 0 pwl(0 0.7 100p 0.7 125p 0 600p 0 625p 0.7)

* pins: VSS VDD A1 A2 B2 B1 Y
* names read y<B1><B2>_<load>
x00_2  0 vdd a1 vdd 0   0   y00_2  AOI22xp5_ASAP7_75t_L
x01_2  0 vdd a1 vdd vdd 0   y01_2  AOI22xp5_ASAP7_75t_L
x10_2  0 vdd a1 vdd 0   vdd y10_2  AOI22xp5_ASAP7_75t_L
x00_10 0 vdd a1 vdd 0   0   y00_10 AOI22xp5_ASAP7_75t_L
x01_10 0 vdd a1 vdd vdd 0   y01_10 AOI22xp5_ASAP7_75t_L
x10_10 0 vdd a1 vdd 0   vdd y10_10 AOI22xp5_ASAP7_75t_L

* loads
c00_2  y00_2  0 2f
c01_2  y01_2  0 2f
c10_2  y10_2  0 2f
c00_10 y00_10 0 10f
c01_10 y01_10 0 10f
c10_10 y10_10 0 10f

.tran 0.05p 1100p 0 0.2p

* a1 falls, y rises
.meas tran rise00_2  trig v(a1) val=0.35 fall=1 targ v(y00_2)  val=0.35 rise=1
.meas tran rise01_2  trig v(a1) val=0.35 fall=1 targ v(y01_2)  val=0.35 rise=1
.meas tran rise10_2  trig v(a1) val=0.35 fall=1 targ v(y10_2)  val=0.35 rise=1
.meas tran rise00_10 trig v(a1) val=0.35 fall=1 targ v(y00_10) val=0.35 rise=1
.meas tran rise01_10 trig v(a1) val=0.35 fall=1 targ v(y01_10) val=0.35 rise=1
.meas tran rise10_10 trig v(a1) val=0.35 fall=1 targ v(y10_10) val=0.35 rise=1

* a1 rises, y falls
.meas tran fall00_2  trig v(a1) val=0.35 rise=1 targ v(y00_2)  val=0.35 fall=1
.meas tran fall01_2  trig v(a1) val=0.35 rise=1 targ v(y01_2)  val=0.35 fall=1
.meas tran fall10_2  trig v(a1) val=0.35 rise=1 targ v(y10_2)  val=0.35 fall=1
.meas tran fall00_10 trig v(a1) val=0.35 rise=1 targ v(y00_10) val=0.35 fall=1
.meas tran fall01_10 trig v(a1) val=0.35 rise=1 targ v(y01_10) val=0.35 fall=1
.meas tran fall10_10 trig v(a1) val=0.35 rise=1 targ v(y10_10) val=0.35 fall=1

.end

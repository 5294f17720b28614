* ccii_ideal: ideal second-generation conveyor on the pins of ccii, for reference benches only

.subckt ccii_ideal Y X XS Z IBP IBX VDD VSS

* X FOLLOWS Y
ex xdrive VSS Y VSS 1
vx xdrive X 0

* Z COPIES THE X CURRENT, TIMES 9/4
fz VSS Z vx 2.25

.ends

* lulfilt controller held in reset

* Stands in for the controller where an analysis cannot run the RTL, such as
* the lock bench's AC run of the filter: every output sits at its reset value.
.subckt lulfilt_tune clk rst_n auto code0 code1 code2 cmp_hi cmp_lo
+ rst_int hold chop half compare strobe up dn share size0 size1 size2 size3 size4 size5 size6 clear lock

* Hold the reset values, with clear released so the hold node keeps its level
vrst_int rst_int 0 {vdd}
vhold hold 0 {vdd}
vchop chop 0 0
vhalf half 0 0
vcompare compare 0 0
vstrobe strobe 0 0
vup up 0 0
vdn dn 0 0
vshare share 0 0
vsize0 size0 0 0
vsize1 size1 0 0
vsize2 size2 0 0
vsize3 size3 0 0
vsize4 size4 0 0
vsize5 size5 0 0
vsize6 size6 0 {vdd}
vclear clear 0 0
vlock lock 0 0

.ends lulfilt_tune

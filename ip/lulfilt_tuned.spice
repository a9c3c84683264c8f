* lulfilt with its background f0 tuning loop

.subckt lulfilt_tuned inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 clk rst_n auto lock vdd vss

* filter, its vtune from the auto mux
xfilter inp inn lpp lpn bpp bpn vtune_filter iref code0 code1 code2 vdd vss nb vg pbuf lulfilt

* loop's own input average
xavg inp inn icm vss lulfilt_average

* steps, thresholds and packet references
xladder icm stepp1 stepn1 stepp2 stepn2 thp1 thn1 thp2 thn2 pbuf vdd vss lulfilt_ladder

* reference integrator
xref stepp1 stepn1 stepp2 stepn2 icm outp outn nb vg rst_int rst_intb hold holdb chop chopb half halfb vdd vss lulfilt_refint

* window comparators
xcmphi outp outn thp1 thn1 cmp_hi compare compareb strobe strobeb pbuf vdd vss lulfilt_comparator
xcmplo outp outn thp2 thn2 cmp_lo compare compareb strobe strobeb pbuf vdd vss lulfilt_comparator

* packets, hold capacitor and auto mux
xpump vtune_int icm thp1 thn1 vtune vtune_filter auto_on auto_onb up upb dn dnb share shareb size0 size0b size1 size1b size2 size2b size3 size3b size4 size4b size5 size5b size6 size6b clear clearb vdd vss lulfilt_pump

* auto pin to the mux
xdauto auto auto_on auto_onb vdd vss lulfilt_drive

* controller and its drivers
xtune clk rst_n auto code0 code1 code2 cmp_hi cmp_lo rst_int_level hold_level chop_level half_level compare_level strobe_level up_level dn_level share_level size0_level size1_level size2_level size3_level size4_level size5_level size6_level clear_level lock_level lulfilt_tune
xdrst_int rst_int_level rst_int rst_intb vdd vss lulfilt_drive
xdhold hold_level hold holdb vdd vss lulfilt_drive
xdchop chop_level chop chopb vdd vss lulfilt_drive
xdhalf half_level half halfb vdd vss lulfilt_drive
xdcompare compare_level compare compareb vdd vss lulfilt_drive
xdstrobe strobe_level strobe strobeb vdd vss lulfilt_drive
xdup up_level up upb vdd vss lulfilt_drive
xddn dn_level dn dnb vdd vss lulfilt_drive
xdshare share_level share shareb vdd vss lulfilt_drive
xdsize0 size0_level size0 size0b vdd vss lulfilt_drive
xdsize1 size1_level size1 size1b vdd vss lulfilt_drive
xdsize2 size2_level size2 size2b vdd vss lulfilt_drive
xdsize3 size3_level size3 size3b vdd vss lulfilt_drive
xdsize4 size4_level size4 size4b vdd vss lulfilt_drive
xdsize5 size5_level size5 size5b vdd vss lulfilt_drive
xdsize6 size6_level size6 size6b vdd vss lulfilt_drive
xdclear clear_level clear clearb vdd vss lulfilt_drive
xdlock lock_level lock lockb vdd vss lulfilt_drive

.ends lulfilt_tuned

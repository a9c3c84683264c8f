* lulfilt controller simulation view

* The controller is synthesisable logic. In ngspice its own RTL runs through
* d_cosim under Icarus, compiled as lulfilt_tune_cosim into the run's folder by
* the deck, and every output leaves through a bridge into a lulfilt_drive pair.
.subckt lulfilt_tune clk rst_n auto code0 code1 code2 cmp_hi cmp_lo
+ rst_int hold chop half compare strobe up dn share size0 size1 size2 size3 size4 size5 size6 clear lock

* Sense the pins at half the supply. One threshold, because an input between
* in_low and in_high reaches Verilog as x, and 0 to x to 1 counts two posedges.
ain [clk rst_n auto code0 code1 code2 cmp_hi cmp_lo] [clk_d rst_n_d auto_d code0_d code1_d code2_d cmp_hi_d cmp_lo_d] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* Run the RTL, each vector's highest bit first
acontroller [cmp_lo_d cmp_hi_d code2_d code1_d code0_d auto_d rst_n_d clk_d]
+ [lock_d clear_d size6_d size5_d size4_d size3_d size2_d size1_d size0_d share_d dn_d up_d strobe_d compare_d half_d chop_d hold_d rst_int_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["lulfilt_tune_cosim"]

* Hand each output to its driver as a level
aout [rst_int_d hold_d chop_d half_d compare_d strobe_d up_d dn_d share_d size0_d size1_d size2_d size3_d size4_d size5_d size6_d clear_d lock_d]
+ [rst_int hold chop half compare strobe up dn share size0 size1 size2 size3 size4 size5 size6 clear lock] level
.model level dac_bridge out_low=0 out_high={vdd}

.ends lulfilt_tune

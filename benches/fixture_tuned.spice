* lulfilt tuned bench fixture

.include ../ip/lulfilt_ota.spice
.include ../ip/lulfilt_integrator.spice
.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_buffer.spice
.include ../ip/lulfilt_average.spice
.include ../ip/lulfilt.spice
.include ../ip/lulfilt_ladder.spice
.include ../ip/lulfilt_refint.spice
.include ../ip/lulfilt_comparator.spice
.include ../ip/lulfilt_pump.spice
.include ../ip/lulfilt_drive.spice
.include ../ip/lulfilt_tuned.spice
.include ../model/lulfilt_tune.spice
.include adc_load.spice
.include tuned_pins.spice
.include tuned_adc.spice


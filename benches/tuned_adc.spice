* lulfilt tuned bench ADC

* ADC on every output
xclock track trackb reset 0 adc_clock
xadclpp lpp track trackb reset vdd 0 adc_load
xadclpn lpn track trackb reset vdd 0 adc_load
xadcbpp bpp track trackb reset vdd 0 adc_load
xadcbpn bpn track trackb reset vdd 0 adc_load

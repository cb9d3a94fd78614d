* eight differential dc inputs for adc_dc, volts, within 90% of the nominal 1.6 V p-p full scale
.param dc_in0=-0.710 dc_in1=-0.470 dc_in2=-0.260 dc_in3=-0.050
.param dc_in4=0.080 dc_in5=0.290 dc_in6=0.520 dc_in7=0.715

* decoder_bad.sp  the decoder instance without its subcircuit, which ngspice refuses
vdvdd dvdd 0 1.6
xdec d9 dvdd 0 dac_decoder
.control
op
.endc
.end

* DEMOD and CLK each drive a kit inverter and 20 fF
xdemodload DEMOD 0 0 VDD VDD demodbar sky130_fd_sc_hd__inv_1
cdemod DEMOD 0 20f
xclkload CLK 0 0 VDD VDD clkbar sky130_fd_sc_hd__inv_1
cclk CLK 0 20f

* ---------------------------------------------------------------------------
* venbpsd.spice: bandpass delta-sigma modulator top level
* ---------------------------------------------------------------------------

.subckt venbpsd VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RANGE RST_N DOUT

* ================================================================ bias and clocks
xbias   IBIAS vbn vbnc vbp vbpc vcmi VDD VSS bias
xclk    CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq VDD VSS clkgen

* ================================================================ loop
xres    INP INN x1p x1n y yb valid range_select res_rst_n VREFP VREFN VCM vcmi
+       vbn vbnc vbp vbpc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db VDD VSS resonator
xadd    INP INN x1p x1n vop von valid VCM vcmi vbn vbnc vbp vbpc
+       ph1 ph1d ph1db ph2 ph2d ph2db VDD VSS adder
xquant  vop von ckq y yb valid VDD VSS quantizer

* ================================================================ control logic
* range and reset synchronisers, integrator reset, DOUT register
xctrl   CLK RST_N RANGE y range_select res_rst_n DOUT VDD VSS venbpsd_ctrl

.ends venbpsd

* ---------------------------------------------------------------------------
* venbpsd.spice: bandpass delta-sigma modulator top level
* ---------------------------------------------------------------------------

.subckt venbpsd VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RANGE RST_N DOUT
xcore   VDD VDD VDD VDD VDD VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RANGE RST_N DOUT
+       venbpsd_core
.ends venbpsd

* Each block has a supply pin of its own, so that a bench can take the
* power of each block. In venbpsd every one of them is VDD.
.subckt venbpsd_core VDDB VDDC VDDR VDDA VDDQ VDDL VSS INP INN VREFP VREFN VCM IBIAS
+       CLK RANGE RST_N DOUT

* ================================================================ bias and clocks
xbias   IBIAS vbn vbnc vbp vbpc vcmi VDDB VSS bias
xclk    CLK ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ckq VDDC VSS clkgen

* ================================================================ loop
xres    INP INN x1p x1n y yb valid range_select res_rst_n VREFP VREFN VCM vcmi
+       vbn vbnc vbp vbpc ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db VDDR VSS resonator
xadd    INP INN x1p x1n vop von valid VCM vcmi vbn vbnc vbp vbpc
+       ph1 ph1d ph1db ph2 ph2d ph2db VDDA VSS adder
xquant  vop von ckq y yb valid VDDQ VSS quantizer

* ================================================================ control logic
* range and reset synchronisers, integrator reset, DOUT register
xctrl   CLK RST_N RANGE y range_select res_rst_n DOUT VDDL VSS venbpsd_ctrl

.ends venbpsd_core

* ---------------------------------------------------------------------------
* quantizer.spice: one-bit quantizer with decision-valid flag
* ---------------------------------------------------------------------------

.subckt quantizer VIP VIN CKQ Y YB VALID VDD VSS

* comparator and output latch
xsa     VIP   VIN   CKQ   SP    SN    VDD   VSS   strongarm
xsr     SN    SP    Q     QB    VDD   VSS         srlatch

* output buffers
xy      QB    Y     VDD   VSS               inv
xyb     Q     YB    VDD   VSS               inv

* valid flag
* VALID is taken from the buffered outputs rather than from the StrongARM
* alone, so it can rise only after Y or YB has reached its new value.
xdp     SP    DP    VDD   VSS               inv
xdn     SN    DN    VDD   VSS               inv
xvp     DN    Y     VP    VDD   VSS         nand2
xvn     DP    YB    VN    VDD   VSS         nand2
xvalid  VP    VN    VALID VDD   VSS         nand2

* ================================================================ wire-load estimates
cwsp    SP    VSS   3f
cwsn    SN    VSS   3f
cwq     Q     VSS   3f
cwqb    QB    VSS   3f
cwdp    DP    VSS   2f
cwdn    DN    VSS   2f
cwvp    VP    VSS   2f
cwvn    VN    VSS   2f
cwy     Y     VSS   20f
cwyb    YB    VSS   20f
cwvalid VALID VSS   20f

.ends quantizer

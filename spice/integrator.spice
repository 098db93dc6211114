.subckt invslope_integrator VDDA VSSA VIN VREFN VCM IB ENB VOUT SUM
+ IN8 IN8B INR8 INR8B ZER8 ZER8B REF8 REF8B PED8B IN10 IN10B INR10 INR10B ZER10 ZER10B REF10 REF10B
+ PED10B RST RSTB
* input, zero, reference, pedestal and reset switches
XSW VIN VREFN VCM N8 N10 VOUT SUM IN8 IN8B INR8 INR8B ZER8 ZER8B REF8 REF8B PED8B
+ IN10 IN10B INR10 INR10B ZER10 ZER10B REF10 REF10B PED10B RST RSTB VDDA VSSA invslope_sw
* R8 = 10 Mohm (N8 to SUM), R10 = 4 R8 (N10 to SUM), res_xhigh_po
XR SUM N8 N10 VSSA invslope_rint tc={xhigh_tc}
* C_int 55 pF from VOUT (top plate) to SUM
XC VOUT SUM invslope_cint
* the integrator OTA: (+) at VCM, (-) at SUM
XA VDDA VSSA VCM SUM VOUT IB ENB invslope_ota
* wire loads between blocks (20 fF each)
Cw_n8   N8   VSSA 20f
Cw_n10  N10  VSSA 20f
Cw_sum  SUM  VSSA 20f
Cw_vout VOUT VSSA 20f
.ends invslope_integrator

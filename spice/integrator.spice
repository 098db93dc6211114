.subckt invslope_integrator VDDA VSSA VIN VREFN VCM IB ENB VOUT SUM
+ IN8 IN8B REF8 REF8B IN10 IN10B REF10 REF10B RST RSTB
* INPUT AND REFERENCE SWITCHES
* S_in is a T-switch (outer a, inner b, shunt s to VCM, on while S_in is off) so that an off S_in
* with VIN at 1.7 V leaks into VCM, not into SUM. Each series TG has pw = 32 so the pair's Ron
* stays that of one TG of half the width.
XSin8a  VIN   M8  IN8   IN8B   VDDA VSSA invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSin8b  M8    N8  IN8   IN8B   VDDA VSSA invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSin8s  M8    VCM IN8B  IN8    VDDA VSSA invslope_tg nw=0.42 nl=0.25 pw=0.42 pl=4
XSref8  VREFN N8  REF8  REF8B  VDDA VSSA invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
XSin10a VIN   M10 IN10  IN10B  VDDA VSSA invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSin10b M10   N10 IN10  IN10B  VDDA VSSA invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSin10s M10   VCM IN10B IN10   VDDA VSSA invslope_tg nw=0.42 nl=0.25 pw=0.42 pl=4
XSref10 VREFN N10 REF10 REF10B VDDA VSSA invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
* R8 = 10 Mohm (N8 to SUM), R10 = 4 R8 (N10 to SUM), res_xhigh_po
XR SUM N8 N10 VSSA invslope_rint
* C_int 48 pF from VOUT (top plate) to SUM
XC VOUT SUM invslope_cint
* reset switch across C_int
XSrst VOUT SUM RST RSTB VDDA VSSA invslope_tg nw=8 nl=0.25 pw=2 pl=0.5
* the integrator OTA: (+) at VCM, (-) at SUM
XA VDDA VSSA VCM SUM VOUT IB ENB invslope_ota
* wire loads between blocks (20 fF each)
Cw_n8   N8   VSSA 20f
* T-switch middles (~20 um between the two series TGs): 4 fF
Cw_m8   M8   VSSA 4f
Cw_m10  M10  VSSA 4f
Cw_n10  N10  VSSA 20f
Cw_sum  SUM  VSSA 20f
Cw_vout VOUT VSSA 20f
.ends invslope_integrator

* invslope_integrator: OTA, integrating R and C, input, reference and reset switches.
* Parent level (not a listed cell): the decks .include it; signoff supplies the leaf cells.
* Switch controls come in pairs (X on when high, XB its complement) from kit inverters on VDDA.
* Switch sizes per use (R1, R11), from spice/tg.spice: S_in passes VIN 0.9-1.7 V (wide lvt PMOS,
* pl = 4 holds its off leakage at ff, 85 C under the 20 pA budget); S_ref passes 0.1 V (NMOS does
* the work); S_rst spans 0.25-0.9 V (wide NMOS, Ron x C_int far below RESET/10).
.subckt invslope_integrator VDDA VSSA VIN VREFN VCM IB ENB VOUT SUM
+ IN8 IN8B REF8 REF8B IN10 IN10B REF10 REF10B RST RSTB
* input and reference switches of each mode, into the resistor's two taps
XSin8   VIN   N8  IN8   IN8B   VDDA VSSA invslope_tg nw=2 nl=0.25 pw=16 pl=4
XSref8  VREFN N8  REF8  REF8B  VDDA VSSA invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
XSin10  VIN   N10 IN10  IN10B  VDDA VSSA invslope_tg nw=2 nl=0.25 pw=16 pl=4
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
Cw_n10  N10  VSSA 20f
Cw_sum  SUM  VSSA 20f
Cw_vout VOUT VSSA 20f
.ends invslope_integrator

* invslope_tg: transmission gate, sized per use (R1, R11) (first cut)
*
* On when EN high / ENB low. EN and ENB come from sky130_fd_sc_hd inverters on VDDA, so the gates
* swing 0..VDDA. NMOS: regular Vt (its off leakage is tiny at every bias the converter gives it).
* PMOS: lvt, because at ss, -40 C, 1.7 V a regular PMOS does not conduct at 0.9-1.1 V; long L where
* it must hold off VIN = 1.7 V against VDDA = 1.9 V at ff, 85 C (gate only 0.2 V above source).
*
* Sizes for each use (nw/nl NMOS width/length, pw/pl PMOS width/length, um). Ron figures: worst over the node's range at
* ss, -40 C, 1.7 V (benches/tg_ron.sp); leakage at ff, 85 C, 1.9 V (benches/sum_leak.sp).
*
*   S_in8, S_in10  (VIN 0.9-1.7 V into N8/N10)   nw=2 nl=0.25 pw=16 pl=4
*       Ron ~45 kohm over 0.9-1.7 V. Off with VIN = 1.7 V and N10 floating near VCM, the lvt PMOS
*       (Vsg = -0.2 V) leaks ~0.8 pA/um: ~12 pA at ff, 85 C; pl=4 is what holds it under 20 pA.
*   S_ref8, S_ref10 (VREFN 0.1 V into N8/N10)   nw=1 nl=0.25 pw=0.42 pl=0.5
*       NMOS alone conducts at 0.1 V (Vgs ~1.6 V): Ron < 1 kohm; minimum PMOS (off at every bias).
*   S_rst          (SUM ~0.9 V to VOUT 0.25-0.9 V) nw=8 nl=0.25 pw=2 pl=0.5
*       Ron ~45 kohm over 0.25-0.9 V: Ron x 48 pF ~2 us << RESET/10 = 12.8 us. Off, both devices are
*       held hard off (Vgs <= -0.25 V, Vsg <= -1 V): leakage ~fA. Small channel charge onto SUM.
*
* Instance lines for the parent (EN/ENB of each from its kit inverters):
*   XSIN8   VIN   N8   EN_IN8   ENB_IN8   VDDA VSSA invslope_tg nw=2 nl=0.25 pw=16 pl=4
*   XSIN10  VIN   N10  EN_IN10  ENB_IN10  VDDA VSSA invslope_tg nw=2 nl=0.25 pw=16 pl=4
*   XSREF8  VREFN N8   EN_REF8  ENB_REF8  VDDA VSSA invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
*   XSREF10 VREFN N10  EN_REF10 ENB_REF10 VDDA VSSA invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
*   XSRST   SUM   VOUT EN_RST   ENB_RST   VDDA VSSA invslope_tg nw=8 nl=0.25 pw=2 pl=0.5
*
* If the leakage margin is wanted larger, S_in becomes a T-switch from this cell: two TGs of the
* S_in size in series, VIN - XSINa - M - XSINb - N8, and a shunt TG (nw=1 nl=0.25 pw=0.42 pl=0.5)
* from M to VCM driven by the inverse phase (EN = ENB_IN8, ENB = EN_IN8). Off, M sits at VCM, so
* XSINb sees ~0 V across it and its PMOS is 1 V off; the outer TG's leakage goes to VCM. Ron doubles
* (~90 kohm at ss, -40 C: use pw=32 if the 100 kohm line should keep its margin).
*
* Junctions: single finger, ad=as=W*0.29, pd=ps=2*(W+0.29). No internal nets.
.subckt invslope_tg A B EN ENB VDD VSS nw=2 nl=0.25 pw=16 pl=4
XMN  A  EN   B  VSS sky130_fd_pr__nfet_01v8     w={nw} l={nl} ad={nw*0.29} as={nw*0.29} pd={2*(nw+0.29)} ps={2*(nw+0.29)}
XMP  A  ENB  B  VDD sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl} ad={pw*0.29} as={pw*0.29} pd={2*(pw+0.29)} ps={2*(pw+0.29)}
.ends invslope_tg

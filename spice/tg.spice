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
*   S_in8, S_in10  (VIN 0.9-1.7 V into N8/N10): a T-switch built from this cell in
*       spice/integrator.spice: two TGs nw=2 nl=0.25 pw=32 pl=4 in series, and a shunt TG
*       nw=0.42 nl=0.25 pw=0.42 pl=4 from their middle to VCM, on while S_in is off. Ron of the
*       series pair ~47 kohm over 0.9-1.7 V at ss, -40 C. A single TG (first cut: pw=16) leaked
*       4.6 nA into SUM at ff, 85 C, VDDA = 1.7 V with VIN = 1.7 V (its lvt PMOS at Vsg = 0);
*       the T-switch leaks 3.1 pA there (sum_leak). pl=4 keeps each lvt PMOS's off leakage low.
*   S_ref8, S_ref10 (VREFN 0.1 V into N8/N10)   nw=1 nl=0.25 pw=0.42 pl=0.5
*       NMOS alone conducts at 0.1 V (Vgs ~1.6 V): Ron ~1.3-1.6 kohm; minimum PMOS (off at every bias).
*   S_rst          (SUM ~0.9 V to VOUT 0.25-0.9 V) nw=8 nl=0.25 pw=2 pl=0.5
*       Ron ~22 kohm over 0.25-0.9 V at ss, -40 C: Ron x 48 pF ~1 us << RESET/10 = 12.8 us. Off, both are
*       held hard off (Vgs <= -0.25 V, Vsg <= -0.8 V): leakage ~fA. Small channel charge onto SUM.
*
* The instance lines are in spice/integrator.spice (the parent), with these sizes.
*
* Junctions: single finger, ad=as=W*0.29, pd=ps=2*(W+0.29). No internal nets.
.subckt invslope_tg A B EN ENB VDD VSS nw=2 nl=0.25 pw=16 pl=4
XMN  A  EN   B  VSS sky130_fd_pr__nfet_01v8     w={nw} l={nl} ad={nw*0.29} as={nw*0.29} pd={2*(nw+0.29)} ps={2*(nw+0.29)}
XMP  A  ENB  B  VDD sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl} ad={pw*0.29} as={pw*0.29} pd={2*(pw+0.29)} ps={2*(pw+0.29)}
.ends invslope_tg

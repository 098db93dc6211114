.subckt invslope_sw VIN VREFN VCM N8 N10 VOUT SUM IN8 IN8B INR8 INR8B ZER8 ZER8B REF8 REF8B PED8B
+ IN10 IN10B INR10 INR10B ZER10 ZER10B REF10 REF10B PED10B RST RSTB VDDA VSSA

* S_IN8: T-SWITCH VIN - M8 - N8, SHUNT M8 - VCM
* An off S_in with VIN at 1.7 V leaks into VCM through the shunt, not into SUM. Each series TG has
* a 32 um PMOS so that the pair's Ron stays that of one TG of half the width.
* lvt PMOS: a regular PMOS does not conduct at 0.9-1.1 V at ss, -40 C, 1.7 V
* Junctions as drawn: each 32 um PMOS is four 8 um fingers, its first terminal on the two end
* columns and the middle one, its second on the two between, so N8 and N10 take the smaller side.
* VIN-side half on IN8, R-side half on INR8
XMin8an  VIN   IN8    M8   VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin8ap  VIN   IN8B   M8   VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin8bn  M8    INR8   N8   VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin8bp  M8    INR8B  N8   VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
* shunt: on while the R-side half is off; minimum width, it only holds M8 at VCM
XMin8sn  M8    INR8B  VCM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin8sp  M8    INR8   VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_ZER8: VCM - M8
* The VIN-side half again, drawn alike and run on its timing, so the zero half injects the same
* charge and sees the same Ron as the input half.
XMzer8n  VCM   ZER8   M8   VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMzer8p  VCM   ZER8B  M8   VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16

* S_REF8: VREFN - N8
* passes 0.1 V, so the NMOS does the work; the PMOS is a minimum device for symmetry of charge
XMref8n  VREFN REF8   N8   VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref8p  VREFN REF8B  N8   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_PED8: VDDA - N8
* Regular Vt: its source is VDDA, so Vsg = VDDA turns it on at every corner, and off at Vsg = 0 its
* channel leaks 0.015 pA at ff, 85 C, below its N8 junction's 0.43 pA. L = 0.15 would leak 8 nA.
* W = 1 gives 10.8 kohm at ss, -40 C, about 0.1% of R8 (0.42 um: 24.6 kohm).
XMped8   N8    PED8B  VDDA VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_IN10: T-SWITCH VIN - M10 - N10, SHUNT M10 - VCM
XMin10an VIN   IN10   M10  VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin10ap VIN   IN10B  M10  VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin10bn M10   INR10  N10  VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin10bp M10   INR10B N10  VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin10sn M10   INR10B VCM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin10sp M10   INR10  VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_ZER10: VCM - M10
XMzer10n VCM   ZER10  M10  VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMzer10p VCM   ZER10B M10  VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16

* S_REF10: VREFN - N10
XMref10n VREFN REF10  N10  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref10p VREFN REF10B N10  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_PED10: VDDA - N10
XMped10  N10   PED10B VDDA VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_RST: VOUT - SUM
* 8 um NMOS: Ron x C_int under RESET/10 at 0.25-0.9 V, ss, -40 C; the PMOS covers VOUT above VCM
XMrstn   VOUT  RST    SUM  VSSA sky130_fd_pr__nfet_01v8     w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrstp   VOUT  RSTB   SUM  VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends invslope_sw

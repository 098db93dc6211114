.subckt invslope_sw VIN VREFN VCM N8 N10 VOUT SUM IN8 IN8B REF8 REF8B IN10 IN10B REF10 REF10B
+ RST RSTB VDDA VSSA

* S_IN8: T-SWITCH VIN - M8 - N8, SHUNT M8 - VCM
* An off S_in with VIN at 1.7 V leaks into VCM through the shunt, not into SUM. Each series TG has
* a 32 um PMOS so that the pair's Ron stays that of one TG of half the width.
* lvt PMOS: a regular PMOS does not conduct at 0.9-1.1 V at ss, -40 C, 1.7 V
* Junctions as drawn: each 32 um PMOS is four 8 um fingers, its first terminal on the two end
* columns and the middle one, its second on the two between, so N8 and N10 take the smaller side.
XMin8an  VIN   IN8    M8   VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin8ap  VIN   IN8B   M8   VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin8bn  M8    IN8    N8   VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin8bp  M8    IN8B   N8   VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
* shunt: on while S_in is off; minimum width, it only holds M8 at VCM
XMin8sn  M8    IN8B   VCM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin8sp  M8    IN8    VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_REF8: VREFN - N8
* passes 0.1 V, so the NMOS does the work; the PMOS is a minimum device for symmetry of charge
XMref8n  VREFN REF8   N8   VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref8p  VREFN REF8B  N8   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_IN10: T-SWITCH VIN - M10 - N10, SHUNT M10 - VCM
XMin10an VIN   IN10   M10  VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin10ap VIN   IN10B  M10  VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin10bn M10   IN10   N10  VSSA sky130_fd_pr__nfet_01v8     w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin10bp M10   IN10B  N10  VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XMin10sn M10   IN10B  VCM  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin10sp M10   IN10   VCM  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_REF10: VREFN - N10
XMref10n VREFN REF10  N10  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref10p VREFN REF10B N10  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S_RST: VOUT - SUM
* 8 um NMOS: Ron x C_int under RESET/10 at 0.25-0.9 V, ss, -40 C; the PMOS covers VOUT above VCM
XMrstn   VOUT  RST    SUM  VSSA sky130_fd_pr__nfet_01v8     w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrstp   VOUT  RSTB   SUM  VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends invslope_sw

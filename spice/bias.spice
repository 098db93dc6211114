.subckt invslope_bias VDDA VSSA EN ENB IB_OTA IB_CMP

* ---- core NMOS: 5 matched units, W/L = 4/4 (IC ~ 0.5 at 0.25 uA: near weak inversion, so
* ---- ln(K) sets dVgs; L = 4 for matching and low Vds sensitivity). Separate instances, no m=.
* MN1: diode unit of the reference branch
XMN1 NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2a-d: K = 4 units of the resistor branch (K = 4: ln 4 = 1.39, a fair dVgs for a small RB)
XMN2a PB NB RS VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2b PB NB RS VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c PB NB RS VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d PB NB RS VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- core PMOS mirror 1:1, W/L = 4/4 (L = 4 for matching and output resistance; W = 4 keeps Vsg
* ---- near |Vt|: 1.07 V at tt, 1.17 V at ss_cold, leaving MN2 0.49 V of Vds at 1.7 V)
* MP3: diode of the resistor branch
XMP3 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP4: feeds the MN1 diode
XMP4 NB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- RB: res_high_po, w = 0.35 (its temperature coefficient is modelled), ~1 kohm per um at
* ---- 325 ohm/sq; 4 segments of l = 50 um in series (~203 kohm with heads): 0.24 uA at tt
XRB1 RS R1 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRB2 R1 R2 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRB3 R2 R3 VSSA sky130_fd_pr__res_high_po w=0.35 l=50
XRB4 R3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* ---- outputs: one unit each, matched to the core units (separate instances)
* MNO: sinks ~0.25 uA from the OTA's PMOS diode (unit of MN1)
XMNO IB_OTA NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPO: sources ~0.25 uA into the comparator's NMOS diode (unit of MP4)
XMPO IB_CMP PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- start-up
* MNS: pulls PB low while X is high; 0.42/1 sinks tens of uA, far more than MP3 needs to start
XMNS PB X VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MP5: weak copy of the PMOS mirror (0.42/16, ~1/40 of a unit) so Y rises only after NB has charged
XMP5 Y PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CY: ~100 fF MIM holds Y at VSSA through the supply ramp and sets the start pulse with MP5
XCY Y VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* MNRY: resets Y to VSSA while EN is low, so the start-up fires again when EN rises (small switch)
XMNRY Y ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(Y, ENB) -> X: minimum width, L = 1 to limit the crossing current while Y ramps
XMNXA X Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNXB X ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXA XN ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPXB X Y XN VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- power-down switches (small: they only hold gates at the rails)
* MPPU: PB to VDDA while EN is low (MP3, MP4, MPO, MP5 off)
XMPPU PB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNPD: NB to VSSA while ENB is high (MN1, MN2, MNO off)
XMNPD NB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends invslope_bias

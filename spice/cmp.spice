.subckt invslope_cmp VDDA VSSA INP INN OUT IB ENB

* BIAS REFERENCE
* Diode for the 0.25 uA from the bias; L=4 for mirror accuracy (the unit)
XMB   IB   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-1 TAIL
* 2 IB units, 0.5 uA; each W/L = 1/4 keeps Vdsat ~0.1 V for headroom at ss, -40 C, 1.7 V
XMTa  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTb  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Regular Vt (Avt 3.4 mV um, lower than lvt's 5.5); 8 x 6 = 48 um^2 a side for a pair sigma of
* 0.7 mV; weak inversion; tail stays 0.25 V above VSSA at ss, -40 C. Four 2/6 units a side form
* the common centroid.
XM1a  N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1b  N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1c  N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1d  N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a  N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b  N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c  N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d  N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE-1 LOADS
* res_high_po w=0.35, 16 segments of l=138 um a side (about 137 kohm each, 2.2 Mohm a side):
* 0.55 V drop at 0.25 uA leaves the stage-2 tail 0.42 V at ss, -40 C; gain gm1 x R ~ 12;
* 770 um^2 a side, 0.07 % mismatch. res_xhigh_po is avoided because its behavioural body
* overflowed in one 30-sample offset sweep ("out of range for ^") and it loses its temperature
* coefficient in ngspice; res_high_po is linear and keeps it.
XR1_1  VK    R1_1  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_2  R1_1  R1_2  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_3  R1_2  R1_3  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_4  R1_3  R1_4  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_5  R1_4  R1_5  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_6  R1_5  R1_6  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_7  R1_6  R1_7  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_8  R1_7  R1_8  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_9  R1_8  R1_9  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_10 R1_9  R1_10 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_11 R1_10 R1_11 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_12 R1_11 R1_12 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_13 R1_12 R1_13 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_14 R1_13 R1_14 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_15 R1_14 R1_15 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR1_16 R1_15 N1    VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_1  VK    R3_1  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_2  R3_1  R3_2  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_3  R3_2  R3_3  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_4  R3_3  R3_4  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_5  R3_4  R3_5  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_6  R3_5  R3_6  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_7  R3_6  R3_7  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_8  R3_7  R3_8  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_9  R3_8  R3_9  VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_10 R3_9  R3_10 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_11 R3_10 R3_11 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_12 R3_11 R3_12 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_13 R3_12 R3_13 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_14 R3_13 R3_14 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_15 R3_14 R3_15 VSSA sky130_fd_pr__res_high_po w=0.35 l=138
XR3_16 R3_15 N3    VSSA sky130_fd_pr__res_high_po w=0.35 l=138

* STAGE-2 TAIL
* 2 IB units, 0.5 uA (the preamplifier's gm sets how fast stage 3 moves)
XT2a  T2   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2b  T2   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-2 PAIR
* Regular Vt, 4 x 2 = 8 um^2 (sigma 1.7 mV, 0.14 mV at the input after stage 1); small gate
* (~10 fF) on the resistive nodes N1/N3
XM21  P1   N1   T2   VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22  P3   N3   T2   VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE-2 LOADS
* One lvt PMOS unit W/L = 1/2 throughout (lvt: Vsg ~0.45 V keeps P1/P3 high enough for stage 3
* at ss, -40 C; L=2 for matching of the 2/3 ratio). 3 diode units a side
XD1a  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1b  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1c  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3a  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3b  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3c  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 cross-coupled units a side: positive feedback 2/3 of the diodes' conductance, gain x5 over a
* plain diode load and no hysteresis (2 < 3 units at every corner)
XX1a  P1   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1b  P1   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3a  P3   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3b  P3   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-3 TAIL
* 2 IB units, 0.5 uA: N5 and N6 slew on this current, and the drawn block's wiring made one unit
* too slow at ss, -40 C
XT3a  T3   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3b  T3   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-3 PAIR
* lvt W/L = 1/1, small gates on P1/P3 (its offset is divided by ~80)
XM31  N5   P3   T3   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32  N33  P1   T3   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE-3 MIRROR
* lvt W/L = 1/1 (the stage-4 unit), small gate for a fast mirror pole
XM33  N33  N33  VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34  N5   N33  VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 4
* 3 units matched to M33 (3 x 0.25 uA at balance) against two IB units (0.5 uA): ratio 2/3 by
* unit count is the trip margin, ~15 mV at N5, ~2 uV at the input
XM35a N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35b N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35c N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36a N6   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36b N6   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
* Pull-up W/L = 1/0.5 charges OUT (20 fF + buf_1) in a few ns; pull-down W/L = 0.42/2 (the
* falling edge is not timed); N6 is rail to rail, so no standing crowbar
XM7   OUT  N6   NP   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  OUT  N6   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PARK
* Series PMOS opens the inverter's pull-up (W/L = 1/0.5: Ron << the inverter's)
XMEN  NP   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VK feeds the load resistors and every PMOS load (2 uA); W/L = 2/0.5 drops a few mV, common to
* all loads, so it adds no offset
XMEK  VK   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pull IB low (every mirror off even if the bias leaks) and OUT low (not floating); small
* devices, off in operation (Vgs = 0)
XMPB  IB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO  OUT  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends invslope_cmp

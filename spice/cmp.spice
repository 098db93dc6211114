* invslope_cmp: open-loop comparator. Resistor-loaded NMOS pair, a preamplifier with diode and
* cross-coupled loads, a five-transistor stage, a common-source stage with a set trip margin and an
* output inverter.
*
* OUT high when INP > INN. INP is the integrator output VOUT (0.25-0.9 V), INN is SUM (~VCM).
*
* Signal path (INP rising through INN):
*   stage 1  M1/M2 (the offset-setting pair) into poly resistors R1/R3 (2.2 Mohm each): N1 falls,
*            N3 rises, gain ~12 (9.4 at ff_hot, 14.5 at ss_cold). No mirror, so no large-gate
*            pole: the resistors' own distributed capacitance (~75 fF a side) and ~20 fF at N1/N3
*            give ~0.1 us. Resistor mismatch is negligible (0.07 % per load).
*   stage 2  M21/M22 into lvt PMOS loads: per side 3 diode units and 2 cross-coupled units
*            (positive feedback 2/3 of the diode's conductance, ratio by unit count, < 1 at every
*            corner and sample, so no hysteresis): P1 rises, P3 falls, gain ~7; swing bounded by the
*            diodes, so the stage leaves saturation at once near the trip.
*   stage 3  five-transistor stage M31/M32, lvt mirror M33 (diode, P1 side)/M34: N5 rises.
*            At balance N5 = N33 (same Vds on both sides).
*   stage 4  M35a-c (3 units matched to M33, gate N5) against M36 (one IB unit, 0.25 uA): at
*            balance M35a-c carry 3 x 0.125 uA > 0.25 uA, so N6 sits high and OUT low (the trip is
*            never early); N6 falls once N5 is ~15 mV above balance (~2 uV at the input).
*   output   inverter M7/M10; N6 swings rail to rail, so it has no standing crowbar current.
* Bias: IB is a diode-connected NMOS (MB) fed ~0.25 uA by invslope_bias; tails are IB units.
* Park: ENB high pulls IB to VSSA (every tail and M36 off), opens VK (the supply of the load
*       resistors and of every PMOS load), opens the inverter's pull-up and pulls OUT to VSSA.
* Current at tt, inputs balanced: 1.75 uA with a 0.25 uA IB feed (tail 1 0.5, stage 2 0.5,
*   stage 3 0.25, stage 4 0.25); 1.71 uA with the bias's own 0.243 uA (cmp_delay, idd_cmp_ua). Parked (ENB high, IB unfed): 20 pA at tt, 50 pA at ff_hot, OUT low.
* Headroom (R9) at ss, -40 C, 1.7 V: tail node 0.25 V (Vdsat ~0.1 V: 0.15 V margin); pair drains
*   1.12 V; stage-2 tail 0.42 V, stage-3 tail 0.43 V.
* Offset: comparator alone, 30-sample mismatch sigma 0.63 mV (first cut 1.18 mV on the same
*   samples); up and down DC sweeps trip at the same point (no hysteresis) on all 30.
* Delay from the ideal crossing (benches/cmp_delay.sp, IB fed by invslope_bias, 1.1 mV/us):
*   0.51 us at tt, 0.60 us at ss_cold (the bias gives 0.18 uA there), 0.45 us at ff_hot; at
*   0.41 mV/us 0.57 / 0.64 / 0.51 us. With a fixed 0.25 uA feed it was 0.51 us at every corner.
* Junctions: single finger, ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt invslope_cmp VDDA VSSA INP INN OUT IB ENB

* --- bias reference: diode for the 0.25 uA from the bias; L=4 for mirror accuracy (the unit)
XMB   IB   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage-1 tail: 2 IB units, 0.5 uA; each W/L = 1/4 keeps Vdsat ~0.1 V (R9 headroom)
XMTa  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTb  TAIL IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- input pair: regular Vt (Avt 3.4 mV um, lower than lvt's 5.5); 8 x 6 = 48 um^2 each for
*     a pair sigma of 0.7 mV; weak inversion; tail stays 0.25 V above VSSA at ss, -40 C
XM1   N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- stage-1 loads: res_high_po w=0.35, 4 segments of l=552 um per side (550 kohm each,
*     2.2 Mohm a side): 0.55 V drop at 0.25 uA leaves the stage-2 tail 0.42 V at ss, -40 C;
*     gain gm1 x R ~ 12; 770 um^2 a side, 0.07 % mismatch. Not res_xhigh_po: its behavioural
*     body overflowed in one 30-sample offset sweep ("out of range for ^") and loses its
*     temperature coefficient in ngspice; res_high_po is linear and keeps it
XR1a  VK   R1A  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR1b  R1A  R1B  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR1c  R1B  R1C  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR1d  R1C  N1   VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR3a  VK   R3A  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR3b  R3A  R3B  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR3c  R3B  R3C  VSSA sky130_fd_pr__res_high_po w=0.35 l=552
XR3d  R3C  N3   VSSA sky130_fd_pr__res_high_po w=0.35 l=552
* --- stage-2 tail: 2 IB units, 0.5 uA (the preamplifier's gm sets how fast stage 3 moves)
XT2a  T2   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2b  T2   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage-2 pair: regular Vt, 4 x 2 = 8 um^2 (sigma 1.7 mV, 0.14 mV at the input after
*     stage 1); small gate (~10 fF) on the resistive nodes N1/N3
XM21  P1   N1   T2   VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22  P3   N3   T2   VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- stage-2 loads, all one lvt PMOS unit W/L = 1/2 (lvt: Vsg ~0.45 V keeps P1/P3 high enough
*     for stage 3 at ss, -40 C; L=2 for matching of the 2/3 ratio): 3 diode units a side ...
XD1a  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1b  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1c  P1   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3a  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3b  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3c  P3   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- ... and 2 cross-coupled units a side: positive feedback 2/3 of the diodes' conductance,
*     gain x5 over a plain diode load and no hysteresis (2 < 3 units at every corner)
XX1a  P1   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1b  P1   P3   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3a  P3   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3b  P3   P1   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage-3 tail: 1 IB unit, 0.25 uA
XT3   T3   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage-3 pair: lvt W/L = 1/1, small gates on P1/P3 (its offset is divided by ~80)
XM31  N5   P3   T3   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32  N33  P1   T3   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage-3 mirror: lvt W/L = 1/1 (the stage-4 unit), small gate for a fast mirror pole
XM33  N33  N33  VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34  N5   N33  VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 4: 3 units matched to M33 (3 x 0.125 uA at balance) against one IB unit (0.25 uA):
*     ratio 2/3 by unit count is the trip margin, ~15 mV at N5, ~2 uV at the input
XM35a N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35b N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35c N6   N5   VK   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36  N6   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- output inverter: pull-up W/L = 1/0.5 charges OUT (20 fF + buf_1) in a few ns; pull-down
*     W/L = 0.42/2 (the falling edge is not timed); N6 is rail to rail, so no standing crowbar
XM7   OUT  N6   NP   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  OUT  N6   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- park: series PMOS opens the inverter's pull-up (W/L = 1/0.5: Ron << the inverter's)
XMEN  NP   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- park: VK feeds the load resistors and every PMOS load (1.5 uA); W/L = 2/0.5 drops ~7 mV,
*     common to all loads, so it adds no offset
XMEK  VK   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- park: pull IB low (every mirror off even if the bias leaks) and OUT low (not floating);
*     minimum-ish devices, off in operation (Vgs = 0)
XMPB  IB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO  OUT  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- estimated wire loads: 2 fF + 0.1 fF/um of route
* TAIL: pair sources to the two tail drains, ~10 um
CWTAIL TAIL VSSA 3f
* N1, N3: pair drain, resistor end, stage-2 gate, ~30 um each (the resistors are large)
CWN1   N1   VSSA 5f
CWN3   N3   VSSA 5f
* R1A..R3C: between resistor segments, ~5 um each
CWR1A  R1A  VSSA 2.5f
CWR1B  R1B  VSSA 2.5f
CWR1C  R1C  VSSA 2.5f
CWR3A  R3A  VSSA 2.5f
CWR3B  R3B  VSSA 2.5f
CWR3C  R3C  VSSA 2.5f
* T2: stage-2 pair sources to its two tail drains, ~5 um
CWT2   T2   VSSA 2.5f
* P1, P3: stage-2 drains, 5 load drains, cross gates, stage-3 gate, ~10 um each
CWP1   P1   VSSA 3f
CWP3   P3   VSSA 3f
* T3: stage-3 pair sources to the tail drain, ~5 um
CWT3   T3   VSSA 2.5f
* N33: mirror diode and gates, ~10 um
CWN33  N33  VSSA 3f
* N5: stage-3 output to the three stage-4 gates, ~10 um
CWN5   N5   VSSA 3f
* N6: stage-4 drains to the inverter, ~10 um
CWN6   N6   VSSA 3f
* VK: switched rail of the resistors and of every PMOS load, ~40 um
CWVK   VK   VSSA 6f
* NP: enable PMOS to inverter PMOS, ~3 um
CWNP   NP   VSSA 2.3f
.ends invslope_cmp

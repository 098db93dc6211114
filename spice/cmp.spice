* invslope_cmp: open-loop comparator, NMOS pair + PMOS mirror, common-source second stage,
* replica-referenced third stage and a long-L output inverter (first cut).
*
* OUT high when INP > INN. INP is the integrator output VOUT (0.25-0.9 V), INN is SUM (~VCM).
*
* Signal path (INP rising through INN):
*   stage 1  M1/M2 pair, M3 (diode, INN side)/M4 mirror: N1 falls. RNN (4 Mohm poly) between
*            N1 and N3 sets the stage gain to ~20 and its time constant; it carries no current at
*            balance (N1 = N3), so its value and mismatch add no offset.
*   stage 2  M5 (PMOS CS, gate N1) against M6 (mirror of the replica diode M6r): N2 rises.
*            M5d (small PMOS diode) limits the stage's gain and swing, so N2 never rails far from
*            its balance level and recovers fast on a slow ramp.
*   replica  M5r/M5rd/M6r copy stage 2 with the gate at N3: at balance N1 = N3 and therefore
*            N2 = NR at every corner (no systematic offset from the stage-2 current ratio).
*   stage 3  M8 (= M6r, gate N2) against M9 + M9d (= M5r + M5rd): N4 falls; balanced at N2 = NR.
*   output   inverter M7/M10 (long-L hvt pull-up, lvt pull-down: threshold ~0.5 V, below NR at
*            every corner, so N4 at balance keeps OUT low and the trip is never early).
* Bias: IB is a diode-connected NMOS (MB) fed ~0.25 uA by invslope_bias; tail = 2 x IB.
* Park: ENB high pulls IB to VSSA (no current in the mirrored branches), opens the rail of the
*       PMOS diodes (M5d, M5rd, M9d), opens the inverter's pull-up (no crowbar whatever N4 does)
*       and pulls OUT to VSSA (defined low).
* Current at tt, inputs balanced: ~2.0 uA including the 0.25 uA into IB.
* Headroom (R9) at ss, -40 C, 1.7 V: tail node 0.24 V (Vdsat ~0.1 V: 0.14 V margin), pair drains 0.40 V.
* Offset: 30-sample mismatch sigma ~1.0 mV, comparator alone (pair 0.6 mV, mirror ~0.6 mV, rest).
* Delay from the ideal crossing (benches/cmp_delay.sp): 0.75 us at tt for 1.64 mV/us, 0.83 us for
*   1.1 mV/us, 1.03 us at ss, -40 C for 1.1 mV/us: over the 0.3 / 0.7 us budget (mirror pole and
*   stage-2 slew at ~0.15 uA); positive and within 0.68-1.03 us over the corners at 1.1 mV/us.
* Junctions: single finger, ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt invslope_cmp VDDA VSSA INP INN OUT IB ENB

* --- bias reference: diode for the 0.25 uA from the bias; L=4 for mirror accuracy
XMB   IB   IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- tail: 2 x IB ~ 0.5 uA; W/L = 2/4 keeps Vdsat ~0.1 V (R9 headroom)
XMT   TAIL IB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- input pair: regular Vt (Avt 3.4 mV um, lower than lvt's 5.5); 8 x 6 = 48 um^2 each for
*     a pair sigma of 0.7 mV; weak inversion; tail stays 0.24 V above VSSA at ss, -40 C
XM1   N1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   N3   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- mirror: W/L = 4/16 (64 um^2) in moderate-strong inversion, so gm3/gm1 and its Vt mismatch
*     stay small; Vsg ~1.3 V at ss, -40 C leaves the pair 0.16 V of Vds
XM3   N3   N3   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4   N1   N3   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- stage-1 gain resistor, 4 Mohm res_xhigh_po w=0.35 in 4 segments of l=135.5 um
*     (2000 ohm/sq, 0.27 um effective width): A1 ~ gm1 x RNN ~ 20, tau ~ C(N1) x RNN
XRN1  N1   RN1  VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
XRN2  RN1  RN2  VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
XRN3  RN2  RN3  VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
XRN4  RN3  N3   VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=135.5
* --- stage 2: M5 W/L = 1/8 carries ~0.15 uA at the mirror's Vsg; M5d (W/L = 0.42/8) is the
*     gain/swing limit; M6 W/L = 1/4 as M6r
XM5   N2   N1   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5d  N2   N2   VK   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6   N2   NR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- replica of stage 2 with its gate at N3 (separate instances of the same sizes)
XM5r  NR   N3   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5rd NR   NR   VK   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6r  NR   NR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 3: M8 = M6r against M9 = M5r and M9d = M5rd (gate NR): trips at N2 = NR
XM8   N4   N2   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   N4   N3   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9d  N4   NR   VK   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- output inverter: hvt pull-up, L=4 to limit the crowbar while N4 sits at NR (balance);
*     lvt pull-down W/L = 0.42/1: threshold ~0.5 V, below NR (0.6-0.72 V) at every corner
XM7   OUT  N4   NP   VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10  OUT  N4   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- park: series PMOS opens the inverter's pull-up (W/L = 1/0.5: Ron << the inverter's)
XMEN  NP   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- park: the PMOS diodes M5d/M5rd/M9d sit on VK, switched off by ENB: with IB at zero they
*     would still form VDDA-diode-diode-VSSA paths (M5rd into M6r). W/L = 2/0.5: ~1 mV drop at
*     their ~0.2 uA, the same for all three, so it adds no offset
XMEK  VK   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- park: pull IB low (every mirror off even if the bias leaks) and OUT low (not floating);
*     minimum-ish devices, off in operation (Vgs = 0)
XMPB  IB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO  OUT  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- estimated wire loads: 2 fF + 0.1 fF/um of route
* TAIL: pair sources to tail drain, ~10 um
CWTAIL TAIL VSSA 3f
* N3: mirror gates, M2 drain, replica and M9 gates, ~20 um
CWN3   N3   VSSA 4f
* N1: M1/M4 drains to M5 gate, ~15 um
CWN1   N1   VSSA 3.5f
* RN1..RN3: between resistor segments, ~5 um each
CWRN1  RN1  VSSA 2.5f
CWRN2  RN2  VSSA 2.5f
CWRN3  RN3  VSSA 2.5f
* N2: M5/M5d/M6 drains to M8 gate, ~15 um
CWN2   N2   VSSA 3.5f
* NR: replica diodes to M6 and M9d gates, ~15 um
CWNR   NR   VSSA 3.5f
* N4: M8/M9 drains to the inverter, ~10 um
CWN4   N4   VSSA 3f
* VK: switched rail of the three PMOS diodes, ~15 um
CWVK   VK   VSSA 3.5f
* NP: enable PMOS to inverter PMOS, ~3 um
CWNP   NP   VSSA 2.3f
.ends invslope_cmp

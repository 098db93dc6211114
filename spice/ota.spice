* invslope_ota: two-stage Miller integrator OTA (first cut, schematic).
*
* Stage 1: lvt PMOS pair M1/M2 in weak inversion, large gate area for flicker, n-well on the tail
*          node; NMOS mirror M3/M4 drawn as five long devices in series (composite L = 100 um), so
*          its gm is far below the pair's and its gate area is large: despite the NMOS's 8x
*          flicker coefficient it adds about as much 1/f noise as the pair (about half each at
*          1 Hz in .noise at tt). A level-shift resistor Rlev gives M1 and M2 equal Vds.
*          Input noise at tt (.noise estimate, ota_noise with IB from invslope_bias): 5.4 uV rms
*          over 1 Hz-10 kHz, 1/f corner ~157 Hz (5.3 uV and ~119 Hz from an ideal 0.25 uA feed).
* Stage 2: NMOS common source M6 in weak inversion (gm/I near its maximum), lvt PMOS current
*          source M7; Miller Cc (cap_mim_m3_1) with a res_high_po nulling resistor Rz.
* Bias:    IB is the diode M0 (lvt PMOS from VDDA); the bias block sinks 0.25 uA from it.
*          Tail = 5 units = 1.25 uA, stage 2 = 11 units = 2.8 uA (2.75 nominal plus channel-length
*          modulation), total 4.3 uA at tt with the 0.25 uA diode branch (budget 4.5 uA).
* ENB high parks the block: an inverter makes EN_I, M0's gate line is pulled to VDDA (all PMOS
*          sources off), the mirror gates, X, OUT and TAIL are pulled to VSSA. No static current.
*
* Ports: VDDA VSSA INP(+) INN(-) OUT IB ENB.  OUT rises when INP rises.
* Every MOS: single finger, ad = as = W*0.29, pd = ps = 2*(W+0.29).
* Wire loads: 2 fF + 0.1 fF/um of expected route, to VSSA, on every internal net.

.subckt invslope_ota VDDA VSSA INP INN OUT IB ENB

* ---- reference and current sources: identical lvt PMOS units W/L = 4/4 ----
* One unit size for every branch: the kit's Vth depends on W, so ratios are taken by unit count
* (separate instances), never by width. W/L = 1 keeps 0.25 uA per unit in weak inversion
* (|Vgs| ~ 0.53 V, Vds,sat ~ 0.1 V); L = 4 um for matching and output resistance.
* M0: the diode at IB (one unit, 0.25 uA from the bias)
XM0  IB IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MT: tail, 5 units -> 1.25 uA (>= 1.2 uA for the white-noise budget: design review, finding R8)
XMT1 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M7: stage-2 current source, 11 units -> 2.8 uA at VOUT = VCM (channel-length modulation at
* Vds ~ 0.9 V adds ~2% per unit; 12 units would take the OTA to 4.55 uA, over its 4.5 uA budget)
XM7a OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7b OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7c OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7d OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7e OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7f OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7g OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7h OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7i OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7j OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7k OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input pair: lvt PMOS, well (body) tied to TAIL ----
* W/L = 200/5: 1000 um2 each puts the pair's own 1/f corner near 90 Hz; W/L = 40 holds the pair
* in weak inversion at 0.625 uA (gm/I ~ 19, gm ~ 12 uS: low white noise; |Vgs| 0.38 V at tt, 0.60 V
* at ss, -40 C, leaving the tail 0.12 V above its Vds,sat at 1.7 V). L = 5 rather than longer: at
* equal area a shorter, wider pair has more gm per uA.
XM1  XD INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58
XM2  Y INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58

* Rlev: level shift from M1's drain XD down to X. X sits at Vgs6 (~0.52 V) and Y at the long
* mirror's Vgs (~0.84 V); 0.62 uA * 545 kOhm lifts XD to Y's level so M1 and M2 see equal Vds and
* the pair's finite ro (A1 ~ 200) adds no systematic offset: 1.4 mV without it, under 0.6 mV with
* it at every corner. It carries M1's drain current (a current source), so its own noise reaches X
* only through M1's gds.
* res_xhigh_po w = 0.35, l = 74: ~7.4 kOhm/um -> ~545 kOhm
XRlev XD X VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=74

* ---- NMOS mirror load: each side five W/L = 6/20 devices in series (composite 6/100) ----
* the long composite (strong inversion, Vgs ~ 0.84 V) has a gm well below the pair's, so its noise
* referred to the input drops by (gm3/gm1)^2, and 600 um2 of gate per side against the 8x NMOS
* flicker coefficient; L = 20 um is the kit model's longest bin. Gates common. Diode side on Y
* (M2's drain), output side on X (through Rlev, M1's drain).
XM3a Y   Y VY1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3b VY1 Y VY2 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3c VY2 Y VY3 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3d VY3 Y VY4 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3e VY4 Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4a X   Y VX1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4b VX1 Y VX2 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4c VX2 Y VX3 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4d VX3 Y VX4 VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4e VX4 Y VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- second stage ----
* M6: W/L = 40/1 keeps 2.8 uA in weak inversion: gm6 ~ 65 uS (gm/I ~ 23) for the output pole with
* 48 pF on OUT; L = 1 um for output resistance (gain) and saturation down to VOUT = 0.25 V
* (Vds,sat ~ 0.05 V)
XM6  OUT X VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Miller compensation: Cc = 2 x 12.0 pF cap_mim_m3_1 (77.4 um square units, as C_int's): 24 pF
* sets the unity-gain frequency gm1/(2 pi Cc) ~ 70 kHz, inside the 20-35 pF budget; drawn with the
* bottom plate (metal3, the side with substrate capacitance) on OUT, the low-impedance side
XCc1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XCc2 Z OUT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
* Rz: nulling resistor, res_high_po w = 0.69, l = 130 -> ~62 kOhm (325 Ohm/sq + heads).
* (1/gm6) * (1 + C_L/Cc) = 15.5 kOhm * 3 = 47 kOhm would cancel the output pole at tt; 62 kOhm puts
* the left-half-plane zero a little below it, for margin at ff, 85 C, where gm6 is lowest
* (ota_ac with IB from the bias block: PM 78 deg there; 81 at tt, 82 at ss, -40 C). A first cut:
* a triode MOS fed from the bias would track gm6 better than poly.
XRz  X Z VSSA sky130_fd_pr__res_high_po w=0.69 l=130

* ---- enable: ENB high parks everything ----
* local inverter ENB -> EN_I (minimum width, L = 0.5 for low leakage)
XMIp EN_I ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIn EN_I ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS gate line to VDDA when parked (M0, MT, M7 off)
XMPu IB EN_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mirror gates, stage-1 output and the tail node to VSSA when parked
XMNy Y ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNx X ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNt TAIL ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* OUT to VSSA when parked (W = 1 um: discharges C_int's top plate within the WAKE window)
XMNo OUT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads (2 fF + 0.1 fF/um) ----
* TAIL: pair sources and tail drain, common-centroid pair ~80 um of route
CwT TAIL VSSA 10f
* X: Rlev -> mirror -> M6 gate -> Rz, ~120 um
CwX X VSSA 14f
* XD: M1's drain to Rlev, ~40 um
CwXD XD VSSA 6f
* Y: pair drain -> mirror diode and gates, ~80 um
CwY Y VSSA 10f
* Z: Rz to the Cc bottom plate, ~30 um
CwZ Z VSSA 5f
* EN_I: inverter to the pull-up, ~30 um
CwE EN_I VSSA 5f
* mirror stack internal nodes, abutted devices, ~5 um each
CwY1 VY1 VSSA 2.5f
CwY2 VY2 VSSA 2.5f
CwY3 VY3 VSSA 2.5f
CwY4 VY4 VSSA 2.5f
CwX1 VX1 VSSA 2.5f
CwX2 VX2 VSSA 2.5f
CwX3 VX3 VSSA 2.5f
CwX4 VX4 VSSA 2.5f
.ends invslope_ota

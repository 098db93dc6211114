.subckt invslope_ota VDDA VSSA INP INN OUT IB ENB

* CURRENT SOURCES
* Every branch uses the same lvt PMOS unit W/L = 4/4, and ratios are set by unit count, because
* the kit's Vth depends on W. W/L = 1 keeps 0.25 uA per unit in weak inversion.
* diode at IB, 0.25 uA from the bias
XM0  IB IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 5 units, 1.25 uA (white-noise budget needs 1.2 uA)
XMT1 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2: 11 units, 2.8 uA at VOUT = VCM (12 units take the OTA over its 4.5 uA budget)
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

* INPUT PAIR
* W/L = 200/5 in weak inversion, body on TAIL: 1000 um2 each for flicker noise, and L = 5 rather
* than longer because at equal area the wider pair has more gm per uA
XM1  XD INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58
XM2  Y INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=5 ad=58 as=58 pd=400.58 ps=400.58

* LEVEL SHIFT
* Rlev lifts M1's drain to the mirror diode's level, so M1 and M2 see equal Vds and the pair's
* finite output resistance adds no systematic offset. Six res_high_po segments of 0.35 x 90.2 um,
* ~91 kOhm each, 545 kOhm in all (~1 kOhm/um).
XRlev1 XD  XL1 VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2
XRlev2 XL1 XL2 VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2
XRlev3 XL2 XL3 VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2
XRlev4 XL3 XL4 VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2
XRlev5 XL4 XL5 VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2
XRlev6 XL5 X   VSSA sky130_fd_pr__res_high_po w=0.35 l=90.2

* MIRROR LOAD
* Each side is five 6/20 devices in series (composite 6/100, L = 20 um is the model's longest bin).
* Its gm sits well below the pair's and its gate area offsets the NMOS's 8x flicker coefficient.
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

* SECOND STAGE
* L = 1 um for gain and saturation down to VOUT = 0.25 V, weak inversion for gm
XM6  OUT X VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMPENSATION
* Cc = 14 MIM units of 30 x 28.3 um, 24.0 pF. Top plate on Z, bottom plate (metal 3, with the
* substrate capacitance) on the low-impedance OUT.
XCc1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc2 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc3 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc4 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc5 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc6 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc7 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc8 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc9 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc10 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc11 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc12 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc13 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XCc14 Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
* Rz ~62 kOhm puts the left-half-plane zero a little below the output pole, for margin at ff, 85 C
* where gm6 is lowest
XRz  X Z VSSA sky130_fd_pr__res_high_po w=0.69 l=130

* ENABLE
* ENB high parks the block with no static current
XMIp EN_I ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIn EN_I ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* current sources off
XMPu IB EN_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* internal nodes to VSSA
XMNy Y ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNx X ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNt TAIL ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W = 1 um discharges C_int's top plate within the WAKE window
XMNo OUT ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends invslope_ota

* invslope_cint: the integrating capacitor, 48 pF of cap_mim_m3_1 (first cut, schematic).
* C_int = 48.1 pF sets R8*C = 10.15 MOhm * 48.1 pF = 488 us (swing 0.42 V at tt: design review,
* finding R3).
* Four equal 77.4 um square units, each a separate instance (each its own mismatch draw):
* 2.0 fF/um2 * (77.4 + 0.15)^2 um2 = 12.03 pF each, 48.1 pF in all.
* TOP goes to the OTA output (VOUT), BOT to SUM (the OTA's INN side); the units are drawn with
* their bottom plate (metal3, the side with substrate capacitance) on TOP, the low-impedance side.
.subckt invslope_cint TOP BOT
* unit 1..4: 77.4 x 77.4 um, 12.0 pF; four units keep each plate under 80 um for the drawn array
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
.ends invslope_cint

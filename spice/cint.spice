.subckt invslope_cint TOP BOT
* four units of 12.0 pF, separate mismatch draws; the first terminal is the kit's top plate, so
* the bottom plate (metal 3, with its substrate capacitance) sits on TOP, the OTA output
XC1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC2 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC3 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC4 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
.ends invslope_cint

.subckt invslope_cint TOP BOT
* 32 units of 30 x 28.3 um (the kit's generator stops at 30 um), 54.8 pF, separate mismatch
* draws; the first terminal is the kit's top plate (metal 4) on BOT (SUM), so the bottom plate
* (metal 3, with its substrate capacitance) sits on TOP, the OTA output
XC1  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC2  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC3  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC4  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC5  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC6  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC7  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC8  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC9  BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC10 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC11 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC12 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC13 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC14 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC15 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC16 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC17 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC18 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC19 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC20 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC21 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC22 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC23 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC24 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC25 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC26 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC27 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC28 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC29 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC30 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC31 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
XC32 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=30 l=28.3
.ends invslope_cint

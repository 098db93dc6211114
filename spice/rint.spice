.subckt invslope_rint SUM N8 N10 SUB tc=1
* The kit's res_xhigh_po model holds only its body's area capacitance, and Magic gives the body
* none. The sidewall, 2(l + 2 x 2.08 + w) x 50.4 aF/um (crpfsw_precision_1_1 of the kit's typical
* r+c table) x sw_fox_poly_cap per strip, half at each end, is added to the extracted netlist by
* scripts/rint_netlist.tcl, since LVS refuses ideal capacitors here.
* ngspice drops the body's temperature coefficient, so every user passes tc = {xhigh_tc}, the
* corner's factor, and each strip's length carries it. The default of 1 is the drawn length, which
* LVS compares. The body's area capacitance grows with the length too (under a quarter of C).
* R8: 8 units from N8 to SUM (unit l = 172.2 um: 1/8 of 10.15 MOhm)
XR8_1 N8 R8_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_2 R8_1 R8_2 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_3 R8_2 R8_3 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_4 R8_3 R8_4 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_5 R8_4 R8_5 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_6 R8_5 R8_6 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_7 R8_6 R8_7 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR8_8 R8_7 SUM SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
* R10: 32 units from N10 to SUM (unit l = 172.2 um: 1/8 of 10.15 MOhm)
XR10_1 N10 R10_1 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_2 R10_1 R10_2 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_3 R10_2 R10_3 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_4 R10_3 R10_4 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_5 R10_4 R10_5 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_6 R10_5 R10_6 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_7 R10_6 R10_7 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_8 R10_7 R10_8 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_9 R10_8 R10_9 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_10 R10_9 R10_10 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_11 R10_10 R10_11 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_12 R10_11 R10_12 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_13 R10_12 R10_13 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_14 R10_13 R10_14 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_15 R10_14 R10_15 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_16 R10_15 R10_16 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_17 R10_16 R10_17 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_18 R10_17 R10_18 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_19 R10_18 R10_19 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_20 R10_19 R10_20 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_21 R10_20 R10_21 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_22 R10_21 R10_22 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_23 R10_22 R10_23 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_24 R10_23 R10_24 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_25 R10_24 R10_25 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_26 R10_25 R10_26 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_27 R10_26 R10_27 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_28 R10_27 R10_28 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_29 R10_28 R10_29 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_30 R10_29 R10_30 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_31 R10_30 R10_31 SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
XR10_32 R10_31 SUM SUB sky130_fd_pr__res_xhigh_po_0p35 l={172.2*tc}
.ends invslope_rint

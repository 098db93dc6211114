* invslope_rint, extracted by Magic
.subckt invslope_rint SUM N8 N10 SUB
X0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X1 N8 a1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X2 b26 b25 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X3 b19 b18 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X4 b12 b11 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X5 b5 b4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X6 a5 a6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X7 b31 b30 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X8 b24 b23 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X9 b17 b16 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X10 b10 b9 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X11 b3 b2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X12 a3 a4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X13 b29 b28 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X14 b22 b21 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X15 b15 b14 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X16 b8 b7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X17 b1 N10 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X18 a1 a2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X19 b27 b26 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X20 b20 b19 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X21 b13 b12 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X22 b6 b5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X23 a6 a7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X24 SUM b31 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X25 b25 b24 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X26 b18 b17 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X27 b11 b10 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X28 b4 b3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X29 a4 a5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X30 b30 b29 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X31 b23 b22 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X32 b16 b15 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X33 b9 b8 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X34 b2 b1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X35 a2 a3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X36 b28 b27 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X37 b21 b20x SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X38 b14 b13 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X39 b7 b6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X40 a7 SUM SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
X41 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p35 l=172.2
Cw0 N10 SUB 5.07e-16
Cw1 a3 b12 6.94e-16
Cw2 SUM SUB 7.9e-16
.ends invslope_rint

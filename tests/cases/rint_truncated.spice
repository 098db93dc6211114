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

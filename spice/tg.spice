.subckt invslope_tg A B EN ENB VDD VSS nw=2 nl=0.25 pw=16 pl=4
XMN  A  EN   B  VSS sky130_fd_pr__nfet_01v8     w={nw} l={nl} ad={nw*0.29} as={nw*0.29} pd={2*(nw+0.29)} ps={2*(nw+0.29)}
* lvt PMOS: a regular PMOS does not conduct at 0.9-1.1 V at ss, -40 C, 1.7 V
XMP  A  ENB  B  VDD sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl} ad={pw*0.29} as={pw*0.29} pd={2*(pw+0.29)} ps={2*(pw+0.29)}
.ends invslope_tg

invslope tg_ron: on-resistance of each switch size over the node voltage, 0.1-1.7 V

* Each switch has both terminals at the swept voltage VA; its B side sits 1 mV above, through a
* test source whose current gives Ron = 1 mV / |I|. EN/ENB come from kit inverters on VDDA, the
* switch fully on (EN = VDDA, ENB = 0). Figures (kohm): the worst Ron over the range each use sees:
* S_in 0.9-1.7 V, S_ref 0.1-0.15 V (VREFN = 0.1 V through its 1 kohm source), S_rst 0.25-0.9 V;
* their maximum; and the S_rst size's worst over the whole 0.1-1.7 V sweep.

Vdd   vdd 0 {vdd}
* phase command high: inverter chain gives ENB low, EN high (switches on)
Vctl  ctl 0 {vdd}
XI1   ctl 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XI2   enb 0 0 vdd vdd en  sky130_fd_sc_hd__inv_2

Va    a 0 0.9

* S_in: the T-switch of spice/integrator.spice, two TGs in series (its shunt to VCM is off while
* S_in is on: EN = enb, ENB = en)
Vtin  bin a 1m
XSINa a min en enb vdd 0 invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSINb min bin en enb vdd 0 invslope_tg nw=2 nl=0.25 pw=32 pl=4
XSINs min vcm enb en vdd 0 invslope_tg nw=0.42 nl=0.25 pw=0.42 pl=4
Vvcm  vcms 0 0.9
Rvcm  vcms vcm 1k
* S_ref size
Vtref bref a 1m
XSREF a bref en enb vdd 0 invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
* S_rst size
Vtrst brst a 1m
XSRST a brst en enb vdd 0 invslope_tg nw=8 nl=0.25 pw=2 pl=0.5

.option num_threads=1
.save i(vtin) i(vtref) i(vtrst) v(en) v(enb) v(vdd)

.control
set num_threads=1
* 161 points, 10 mV apart: index k is VA = 0.1 + 0.01 k
dc va 0.1 1.7 0.01
let np = length(i(vtin))
if np <> 161
  echo "ERROR: the sweep did not cover 0.1-1.7 V in 161 points"
  quit 1
end
* the drivers must give a full on state
if v(en)[0] < 0.95*v(vdd)[0] | v(enb)[0] > 0.05
  echo "ERROR: EN/ENB not at the rails"
  quit 1
end
let rin  = 1e-3/abs(i(vtin))/1e3
let rref = 1e-3/abs(i(vtref))/1e3
let rrst = 1e-3/abs(i(vtrst))/1e3
* S_in: 0.9-1.7 V is k = 80..160; S_ref: 0.1-0.15 V is k = 0..5; S_rst: 0.25-0.9 V is k = 15..80
let ron_in   = vecmax(rin[80,160])
let ron_ref  = vecmax(rref[0,5])
let ron_rst  = vecmax(rrst[15,80])
let ron_max  = vecmax(ron_in)
if ron_ref > ron_max
  let ron_max = ron_ref
end
if ron_rst > ron_max
  let ron_max = ron_rst
end
let ron_sweep = vecmax(rrst)
echo "ron_in_kohm = $&ron_in"
echo "ron_ref_kohm = $&ron_ref"
echo "ron_rst_kohm = $&ron_rst"
echo "ron_max_kohm = $&ron_max"
echo "ron_sweep_max_kohm = $&ron_sweep"
.endc
.end

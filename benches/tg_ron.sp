invslope tg_ron: on-resistance of each switch size over the node voltage, 0.1-1.7 V

* Each switch has both terminals at the swept voltage VA; its B side sits 1 mV above, through a
* test source whose current gives Ron = 1 mV / |I|. EN/ENB come from kit inverters on VDDA, the
* switch fully on (EN = VDDA, ENB = 0). Figures (kohm): the worst Ron over the range each use sees:
* S_in 0.9-1.7 V, S_ref 0.1-0.15 V (VREFN = 0.1 V through its 1 kohm source), S_rst 0.25-0.9 V,
* the zero switch with the R-side half 0.85-0.95 V (VCM), the pedestal gate with both ends at VDDA;
* their maximum; and the S_rst size's worst over the whole 0.1-1.7 V sweep.

Vdd   vdd 0 {vdd}
* phase command high: inverter chain gives ENB low, EN high (switches on)
Vctl  ctl 0 {vdd}
XI1   ctl 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XI2   enb 0 0 vdd vdd en  sky130_fd_sc_hd__inv_2

Va    a 0 0.9

* THE SWITCH LEAF, ONE SWITCH ON PER INSTANCE
* Every terminal of the leaf sits at VA but the closed switch's far side, which is 1 mV above
* through the test source. Ports: VIN VREFN VCM N8 N10 VOUT SUM, then IN8 IN8B INR8 INR8B ZER8
* ZER8B REF8 REF8B PED8B, the same for 10 bits, RST RSTB (on: en enb, off: enb en; PED8B and
* PED10B alone, on: enb, off: en), then VDDA VSSA.
.include $ROOT/spice/sw.spice
* S_in8, the T-switch VIN to N8 (its shunt to VCM is off while S_in is on)
Vtin8 bin8 a 1m
XSIN8 bin8 a a a a a a
+ en enb en enb enb en enb en en
+ enb en enb en enb en enb en en enb en vdd 0 invslope_sw
* S_in10
Vtin10 bin10 a 1m
XSIN10 bin10 a a a a a a
+ enb en enb en enb en enb en en
+ en enb en enb enb en enb en en enb en vdd 0 invslope_sw
* S_ref8 (VREFN to N8)
Vtref8 bref8 a 1m
XSREF8 a bref8 a a a a a
+ enb en enb en enb en en enb en
+ enb en enb en enb en enb en en enb en vdd 0 invslope_sw
* S_ref10 (VREFN to N10)
Vtref10 bref10 a 1m
XSREF10 a bref10 a a a a a
+ enb en enb en enb en enb en en
+ enb en enb en enb en en enb en enb en vdd 0 invslope_sw
* S_zer8 with the R-side half of S_in8 (VCM to N8)
Vtzer8 bzer8 a 1m
XSZER8 a a bzer8 a a a a
+ enb en en enb en enb enb en en
+ enb en enb en enb en enb en en enb en vdd 0 invslope_sw
* S_zer10
Vtzer10 bzer10 a 1m
XSZER10 a a bzer10 a a a a
+ enb en enb en enb en enb en en
+ enb en en enb en enb enb en en enb en vdd 0 invslope_sw
* S_ped8 (VDDA to N8): every terminal at VDDA but N8, 1 mV below
Vtped8 vdd bped8 1m
XSPED8 vdd vdd vdd bped8 vdd vdd vdd
+ enb en enb en enb en enb en enb
+ enb en enb en enb en enb en en enb en vdd 0 invslope_sw
* S_ped10
Vtped10 vdd bped10 1m
XSPED10 vdd vdd vdd vdd bped10 vdd vdd
+ enb en enb en enb en enb en en
+ enb en enb en enb en enb en enb enb en vdd 0 invslope_sw
* S_rst (VOUT to SUM)
Vtrst brst a 1m
XSRST a a a a a brst a
+ enb en enb en enb en enb en en
+ enb en enb en enb en enb en en en enb vdd 0 invslope_sw

.option num_threads=1
.save i(vtin8) i(vtin10) i(vtref8) i(vtref10) i(vtzer8) i(vtzer10) i(vtped8) i(vtped10) i(vtrst)
+ v(en) v(enb) v(vdd)

.control
set num_threads=1
* 161 points, 10 mV apart: index k is VA = 0.1 + 0.01 k
dc va 0.1 1.7 0.01
let np = length(i(vtin8))
if np <> 161
  echo "ERROR: the sweep did not cover 0.1-1.7 V in 161 points"
  quit 1
end
* the drivers must give a full on state
if v(en)[0] < 0.95*v(vdd)[0] | v(enb)[0] > 0.05
  echo "ERROR: EN/ENB not at the rails"
  quit 1
end
let rin8   = 1e-3/abs(i(vtin8))/1e3
let rin10  = 1e-3/abs(i(vtin10))/1e3
let rref8  = 1e-3/abs(i(vtref8))/1e3
let rref10 = 1e-3/abs(i(vtref10))/1e3
let rzer8  = 1e-3/abs(i(vtzer8))/1e3
let rzer10 = 1e-3/abs(i(vtzer10))/1e3
let rped8  = 1e-3/abs(i(vtped8))/1e3
let rped10 = 1e-3/abs(i(vtped10))/1e3
let rrst = 1e-3/abs(i(vtrst))/1e3
* S_in: 0.9-1.7 V is k = 80..160; S_ref: 0.1-0.15 V is k = 0..5; S_rst: 0.25-0.9 V is k = 15..80;
* the zero switch: 0.85-0.95 V is k = 75..85; the pedestal gate does not follow VA
let ron_in   = vecmax(rin8[80,160])
if vecmax(rin10[80,160]) > ron_in
  let ron_in = vecmax(rin10[80,160])
end
let ron_ref  = vecmax(rref8[0,5])
if vecmax(rref10[0,5]) > ron_ref
  let ron_ref = vecmax(rref10[0,5])
end
let ron_zer  = vecmax(rzer8[75,85])
if vecmax(rzer10[75,85]) > ron_zer
  let ron_zer = vecmax(rzer10[75,85])
end
let ron_ped  = vecmax(rped8)
if vecmax(rped10) > ron_ped
  let ron_ped = vecmax(rped10)
end
let ron_rst  = vecmax(rrst[15,80])
let ron_max  = vecmax(ron_in)
if ron_ref > ron_max
  let ron_max = ron_ref
end
if ron_zer > ron_max
  let ron_max = ron_zer
end
if ron_ped > ron_max
  let ron_max = ron_ped
end
if ron_rst > ron_max
  let ron_max = ron_rst
end
let ron_sweep = vecmax(rrst)
echo "ron_in_kohm = $&ron_in"
echo "ron_ref_kohm = $&ron_ref"
echo "ron_zer_kohm = $&ron_zer"
echo "ron_ped_kohm = $&ron_ped"
echo "ron_rst_kohm = $&ron_rst"
echo "ron_max_kohm = $&ron_max"
echo "ron_sweep_max_kohm = $&ron_sweep"
.endc
.end

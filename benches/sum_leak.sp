invslope switches: leakage into SUM from every off switch (R11)
* runs: one operating point, SUM held at VCM, all five switches off

* The integrator's input side as in the converter: invslope_rint between SUM and N8/N10, S_in8 and
* S_in10 from VIN, S_ref8 and S_ref10 from VREFN, S_rst between SUM and VOUT. All switches are off
* (EN low, ENB high from kit inverters on VDDA). VIN sits at its top, 1.7 V, VREFN at 0.1 V and VOUT
* at the bottom of its swing, 0.25 V: the largest voltages across the off switches. N8 and N10 both
* float. In operation one mode's pair is always off and floating while the other's node is driven
* (its leakage then flows into the driving switch, not into SUM); running both pairs off and
* floating at once counts both modes' worst case together, so this single case bounds both.
* SUM is held at 0.9 V by a bench source; its current is the net leakage into SUM.
* gmin is lowered so that the simulator's own shunt conductances do not add pA to the figure.

.option gmin=1e-15
Vdd   vdd 0 {vdd}
* phase commands low: every switch off (EN low, ENB high)
Vctl  ctl 0 0
XI1   ctl 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XI2   enb 0 0 vdd vdd en  sky130_fd_sc_hd__inv_2

* bench sources through their real impedances
Vvin  vins 0 1.7
Rvin  vins vin 1k
Vref  refs 0 0.1
Rref  refs vrefn 1k
Vvo   vos 0 0.25
Rvo   vos vout 1k
* SUM held at VCM; i(Vsum) is the leakage
Vsum  sum 0 0.9

XR    sum n8 n10 0 invslope_rint
XSIN8   vin   n8   en enb vdd 0 invslope_tg nw=2 nl=0.25 pw=16 pl=4
XSIN10  vin   n10  en enb vdd 0 invslope_tg nw=2 nl=0.25 pw=16 pl=4
XSREF8  vrefn n8   en enb vdd 0 invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
XSREF10 vrefn n10  en enb vdd 0 invslope_tg nw=1 nl=0.25 pw=0.42 pl=0.5
XSRST   sum   vout en enb vdd 0 invslope_tg nw=8 nl=0.25 pw=2 pl=0.5
* inter-block wire loads (20 fF)
Cw8   n8 0 20f
Cw10  n10 0 20f
Cwv   vin 0 20f
Cwr   vrefn 0 20f
Cwo   vout 0 20f

.option num_threads=1
.save v(n8) v(n10) v(sum) v(en) v(enb) v(vdd) i(vsum)

.control
set num_threads=1
op
* the operating point must be a real one: switch drives at the rails, floating nodes near VCM
if v(en) > 0.05 | v(enb) < 0.95*v(vdd)
  echo "ERROR: EN/ENB not at the rails"
  quit 1
end
if abs(v(n8) - 0.9) > 0.1 | abs(v(n10) - 0.9) > 0.1
  echo "ERROR: N8 or N10 far from VCM, the operating point is not credible"
  quit 1
end
let leak = abs(i(vsum))*1e12
echo "leak_sum_pa = $&leak"
.endc
.end

invslope switches: leakage into SUM from every off switch (R11)
* runs: one operating point of the integrator (spice/integrator.spice) with every switch off

* The integrator as in the converter: the T-switches S_in8/S_in10 from VIN (their shunts to VCM on),
* S_ref8/S_ref10 from VREFN, invslope_rint between SUM and N8/N10, S_rst between SUM and VOUT, and
* the OTA (active, fed 0.25 uA at IB). All series switches are off (phase commands low through kit
* inverters on VDDA). VIN sits at its top, 1.7 V, VREFN at 0.1 V and VOUT at the bottom of its
* swing, 0.25 V: the largest voltages across the off switches. N8 and N10 both float. In operation
* one mode's pair is always off and floating while the other's node is driven (its leakage then
* flows into the driving switch, not into SUM); running both pairs off and floating at once counts
* both modes' worst case together, so this single case bounds both.
* SUM is held at 0.9 V by a bench source; its current is the net leakage into SUM (the OTA's input
* gate included). gmin is lowered so that the simulator's own shunt conductances add no pA.

.include $ROOT/spice/integrator.spice
.option gmin=1e-15
Vdd   vdd 0 {vdd}
* phase commands low: every series switch off, the T-switch shunts on
Vctl  ctl 0 0
XI1   ctl 0 0 vdd vdd ctlb sky130_fd_sc_hd__inv_1
XI2   ctlb 0 0 vdd vdd ctlo sky130_fd_sc_hd__inv_2

* bench sources through their real impedances
Vvin  vins 0 1.7
Rvin  vins vin 1k
Vref  refs 0 0.1
Rref  refs vrefn 1k
Vcm   vcms 0 0.9
Rcm   vcms vcm 1k
Vvo   vos 0 0.25
Rvo   vos vout 1k
* the bias's sink at the OTA's IB pin
Iib   ib 0 0.25u
* SUM held at VCM; i(Vsum) is the leakage
Vsum  sum 0 0.9

XINT vdd 0 vin vrefn vcm ib 0 vout sum
+ ctlo ctlb ctlo ctlb ctlo ctlb ctlo ctlb ctlo ctlb invslope_integrator
* inter-block wire loads (20 fF)
Cwv   vin 0 20f
Cwr   vrefn 0 20f
Cwc   vcm 0 20f
Cwo   vout 0 20f
Cwi   ib 0 20f

.option num_threads=1
.save v(xint.n8) v(xint.n10) v(xint.m8) v(sum) v(vout) v(ctlo) v(ctlb) v(vdd) i(vsum)

.control
set num_threads=1
op
* the operating point must be a real one: switch drives at the rails, floating nodes near VCM,
* the T-switch middle held at VCM, VOUT at the bottom of its swing
if v(ctlo) > 0.05 | v(ctlb) < 0.95*v(vdd)
  echo "ERROR: switch drives not at the rails"
  quit 1
end
if abs(v(xint.n8) - 0.9) > 0.1 | abs(v(xint.n10) - 0.9) > 0.1 | abs(v(xint.m8) - 0.9) > 0.05
  echo "ERROR: N8, N10 or the T-switch middle far from VCM, the operating point is not credible"
  quit 1
end
if abs(v(vout) - 0.25) > 0.05
  echo "ERROR: VOUT not at 0.25 V"
  quit 1
end
let leak = abs(i(vsum))*1e12
echo "leak_sum_pa = $&leak"
.endc
.end

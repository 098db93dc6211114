invslope sum_leak: leakage into SUM from every off switch of the integrator

* CASE
* Every series switch is off, with VIN at its top (1.7 V), VREFN at 0.1 V and VOUT at the bottom of
* its swing (0.25 V), the largest voltages across the off switches. The zero switches are off with
* VCM on both sides, and the pedestal gates off with VDDA across them to N8 and N10. Both float, which
* counts both modes' worst case at once (in operation the driven mode's leakage flows into its
* own switch, not into SUM). SUM is held at 0.9 V and its source current is the net leakage, the
* OTA's input gate included. gmin is lowered so that the simulator's shunts add no pA.

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/sw.spice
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
* the bias block sinks the OTA's IB, as in the converter; its comparator output feeds a diode
Venp  enp 0 {vdd}
XIENB enp 0 0 vdd vdd benb sky130_fd_sc_hd__inv_1
XIEN  benb 0 0 vdd vdd ben sky130_fd_sc_hd__inv_1
Cenb  benb 0 20f
Cen   ben 0 20f
XBI   vdd 0 ben benb bo bc invslope_bias
Vmo   ib bo 0
XDC   bc bc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SUM held at VCM; i(Vsum) is the leakage
Vsum  sum 0 0.9

XINT vdd 0 vin vrefn vcm ib 0 vout sum
+ ctlo ctlb ctlo ctlb ctlo ctlb ctlo ctlb vdd
+ ctlo ctlb ctlo ctlb ctlo ctlb ctlo ctlb vdd ctlo ctlb invslope_integrator
* inter-block wire loads (20 fF)
Cwv   vin 0 20f
Cwr   vrefn 0 20f
Cwc   vcm 0 20f
Cwo   vout 0 20f
Cwi   ib 0 20f

.option num_threads=1
.save v(xint.n8) v(xint.n10) v(xint.xsw.m8) v(sum) v(vout) v(ctlo) v(ctlb) v(vdd) i(vsum) i(vmo)

.control
set num_threads=1
op
* the operating point must be a real one: switch drives at the rails, floating nodes near VCM,
* the T-switch middle held at VCM, VOUT at the bottom of its swing
if v(ctlo) > 0.05 | v(ctlb) < 0.95*v(vdd)
  echo "ERROR: switch drives not at the rails"
  quit 1
end
if abs(v(xint.n8) - 0.9) > 0.1 | abs(v(xint.n10) - 0.9) > 0.1 | abs(v(xint.xsw.m8) - 0.9) > 0.05
  echo "ERROR: N8, N10 or the T-switch middle far from VCM, the operating point is not credible"
  quit 1
end
* the bias's start-up does nothing in a DC solution: its core must be running
if i(vmo) < 50e-9
  echo "ERROR: the bias core is off at the operating point"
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

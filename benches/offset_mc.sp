invslope offset: OTA follower offset and comparator trip point, referred to the input

* SIGN CONVENTION
* The code sees vin - Vos + k*Vc in input terms.
*   Vos = OTA follower output - VCM (SUM sits at VCM + Vos, and INTEGRATE sees vin - Vos);
*   Vc  = INP - INN at the comparator's trip (it trips when VOUT = SUM + Vc, which lengthens the
*         run-down by Vc*R*C/Vref, i.e. k*Vc in input terms with k = R*C/T1 = 1.9 at 8 bits).
* Figure: offset_in_mv = -Vos + 1.9*Vc, in mV; its sigma over the mismatch samples is the row.

.param vcm = 0.9
Vdd   vdd 0 {vdd}
Vbuf  vbuf 0 {vdd}
Vcm   vcms 0 {vcm}

* ---- the bias, as in the converter: it sinks the OTA's IB and feeds the comparator's (its own
* mismatch is drawn too). The EN pin is held high; kit inverters on VDDA make ENB and EN. The sweeps
* are DC solutions, where the bias's start-up does nothing: the check below fails a sample whose
* bias core sits at rest (an output under 50 nA).
Venp  enp 0 {vdd}
XIENB enp 0 0 vdd vdd benb sky130_fd_sc_hd__inv_1
XIEN  benb 0 0 vdd vdd ben sky130_fd_sc_hd__inv_1
Cenb  benb 0 20f
Cen   ben 0 20f
XBI   vdd 0 ben benb bo bc invslope_bias
* ammeters: current the bias sinks from the OTA's IB, and sources into the comparator's
Vmo   oib bo 0
Vmc   bc cib 0

* ---- OTA as a unity follower at VCM
Rop   vcms oinp 1k
XOTA  vdd 0 oinp oout oout oib benb invslope_ota
Coi   oinp 0 20f
Coo   oout 0 20f
Cob   oib 0 20f

* ---- comparator: INN at VCM through 1 kohm, INP swept through 1 kohm, IB fed by the bias
Vcp   cps 0 {vcm}
Rcp   cps cinp 1k
Rcn   vcms cinn 1k
XCMP  vdd 0 cinp cinn cout cib benb invslope_cmp
Xbuf  cout 0 0 vbuf vbuf cy sky130_fd_sc_hd__buf_1
Ccp   cinp 0 20f
Ccn   cinn 0 20f
Cco   cout 0 20f
Ccb   cib 0 20f
Ccy   cy 0 2f

.option num_threads=1
.save v(oout) v(cout) v(vdd) i(vmo) i(vmc)

.control
set num_threads=1
* coarse sweep, 101 points 400 uV apart over VCM +- 20 mV, then a fine one, 101 points 4 uV apart
* over the coarse step that holds the trip; both runs see the same sample (same mismatch)
dc vcp 0.88 0.92 400u
let np = length(v(cout))
let vh = v(vdd)[0]/2
if i(vmo)[0] < 50e-9 | i(vmc)[0] < 50e-9
  echo "ERROR: the bias core is off at the operating point"
  quit 1
end
* OTA follower: same point at every step of the comparator's sweep
let vos = v(oout)[0] - 0.9
if abs(vos) > 0.05
  echo "ERROR: the OTA follower is not at VCM (output far off), no credible offset"
  quit 1
end
* comparator: OUT low at the bottom, high at the top, one crossing only
let a = v(cout) gt vh
if a[0] > 0 | a[np-1] < 1
  echo "ERROR: the comparator's trip point is outside +-20 mV"
  quit 1
end
let m = vecmin(a[1,np-1] - a[0,np-2])
if m < 0
  echo "ERROR: the comparator's output crosses more than once"
  quit 1
end
let k = np - mean(a)*np
let lo = 0.88 + 400e-6*(k-1)
let hi = lo + 400e-6
* keep what the fine sweep needs as control variables (each dc makes a new plot)
set lo = $&lo
set vos = $&vos
dc vcp $&lo $&hi 4u
let np2 = length(v(cout))
let vh = v(vdd)[0]/2
let a2 = v(cout) gt vh
if a2[0] > 0 | a2[np2-1] < 1
  echo "ERROR: the fine sweep lost the trip point"
  quit 1
end
let m2 = vecmin(a2[1,np2-1] - a2[0,np2-2])
if m2 < 0
  echo "ERROR: the comparator's output crosses more than once (fine sweep)"
  quit 1
end
let k2 = np2 - mean(a2)*np2
let x1 = $lo + 4e-6*(k2-1)
let vt = x1 + 4e-6*(vh - v(cout)[k2-1])/(v(cout)[k2] - v(cout)[k2-1])
let vc = vt - 0.9
let off = (1.9*vc - ($vos))*1e3
let vos_ota_mv = $vos*1e3
let vc_cmp_mv = vc*1e3
echo "offset_in_mv = $&off"
echo "vos_ota_mv = $&vos_ota_mv"
echo "vc_cmp_mv = $&vc_cmp_mv"
.endc
.end

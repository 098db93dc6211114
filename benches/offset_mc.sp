invslope offset: OTA follower offset and comparator trip point, referred to the input

* SIGN CONVENTION
* The code sees vin - Vos + k*Vc in input terms.
*   Vos = OTA follower output - VCM (SUM sits at VCM + Vos, and INTEGRATE sees vin - Vos);
*   Vc  = INP - INN at the comparator's trip (it trips when VOUT = SUM + Vc, which lengthens the
*         run-down by Vc*R*C/Vref, i.e. k*Vc in input terms with k = R8*C_int/T1 at 8 bits).
* Figure: offset_in_mv = -Vos + k*Vc, in mV; its sigma over the mismatch samples is the row.
* k is this corner's and this sample's (figure k_rc_t1, about 1.9 at tt).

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

* ---- R8 and C_int, for k = R8*C_int/T1: R8 driven at N8 with SUM held at VCM (R10's end open),
* C_int between a 1 kHz source and VCM
Vra   ra 0 0.9
Vrs   rs 0 0.9
XR    rs ra ro 0 invslope_rint tc={xhigh_tc}
Vct   ct 0 dc 0.9 ac 1
Vcb   cb 0 0.9
XC    ct cb invslope_cint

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
.save v(oout) v(cout) v(vdd) i(vmo) i(vmc) i(vrs) i(vcb)

.control
set num_threads=1
* R8 as a chord over +-0.8 V and C_int at 1 kHz
dc vra 0.1 1.7 0.8
let r8 = 1.6 / abs(i(vrs)[2] - i(vrs)[0])
set r8 = $&r8
ac lin 1 1e3 1e3
let cint = abs(imag(i(vcb)))/(2*pi*1e3)
set cint = $&cint
let k = $r8 * $cint / 256e-6
if k < 1 | k > 4
  echo "ERROR: k = R8*C_int/T1 = $&k is outside 1-4: R8 or C_int not measured"
  quit 1
end
set krc = $&k
* coarse sweep, 21 points 2 mV apart over VCM +- 20 mV, then a bisection of the step that holds
* the trip, nine operating points of the same sample (same mismatch) down to 3.9 uV
dc vcp 0.88 0.92 2m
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
let n = np - mean(a)*np
let lo = 0.88 + 2e-3*(n-1)
let hi = lo + 2e-3
* keep what the bisection needs as control variables (each analysis makes a new plot)
set lo = $&lo
set hi = $&hi
set vh = $&vh
set vos = $&vos
repeat 9
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alter vcp dc = $mid
  op
  if v(cout) > $vh
    set hi = $mid
  else
    set lo = $mid
  end
end
let vt = ($lo + $hi)/2
let vc = vt - 0.9
let off = ($krc*vc - ($vos))*1e3
let vos_ota_mv = $vos*1e3
let vc_cmp_mv = vc*1e3
echo "offset_in_mv = $&off"
echo "vos_ota_mv = $&vos_ota_mv"
echo "vc_cmp_mv = $&vc_cmp_mv"
echo "k_rc_t1 = $krc"
echo "r8_ohm = $r8"
echo "cint_f = $cint"
.endc
.end

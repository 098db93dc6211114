invslope loop_gain: loop gain of the integrator as built, broken at the OTA output, in RESET and INTEGRATE

* SCHEMATIC BLOCKS
* The sign-off run of the models configuration drops these copies, since it supplies its own cells.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/sw.spice
.include $ROOT/spice/rint.spice
.include $ROOT/spice/cint.spice

* THE INTEGRATOR, OPEN AT THE OTA OUTPUT
* Wired as invslope_integrator, except that the OTA drives OA and the rest of the VOUT net (C_int,
* S_rst, its wire load and the comparator outside) hangs on VOUT, so a probe fits between the two.
.subckt loop_integrator VDDA VSSA VIN VREFN VCM IB ENB OA VOUT SUM
+ IN8 IN8B INR8 INR8B ZER8 ZER8B REF8 REF8B PED8B IN10 IN10B INR10 INR10B ZER10 ZER10B REF10 REF10B
+ PED10B RST RSTB
XSW VIN VREFN VCM N8 N10 VOUT SUM IN8 IN8B INR8 INR8B ZER8 ZER8B REF8 REF8B PED8B
+ IN10 IN10B INR10 INR10B ZER10 ZER10B REF10 REF10B PED10B RST RSTB VDDA VSSA invslope_sw
XR SUM N8 N10 VSSA invslope_rint tc={xhigh_tc}
XC VOUT SUM invslope_cint
XA VDDA VSSA VCM SUM OA IB ENB invslope_ota
Cw_n8   N8   VSSA 20f
Cw_n10  N10  VSSA 20f
Cw_sum  SUM  VSSA 20f
Cw_vout VOUT VSSA 20f
.ends loop_integrator

VDD vdda 0 {vdd}

* ENABLE
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f

* SWITCH CONTROLS
* Phase commands held at the rails and driven through kit inverter pairs, as in the converter.
VCON cond 0 {vdd}
XCON1 cond 0 0 vdda vdda conb sky130_fd_sc_hd__inv_1
XCON2 conb 0 0 vdda vdda con sky130_fd_sc_hd__inv_1
VCOFF coffd 0 0
XCOFF1 coffd 0 0 vdda vdda coffb sky130_fd_sc_hd__inv_1
XCOFF2 coffb 0 0 vdda vdda coff sky130_fd_sc_hd__inv_1
Cwc1 con 0 20f
Cwc2 conb 0 20f
Cwc3 coff 0 20f
Cwc4 coffb 0 20f

* SOURCES
* VIN at full scale, so that INTEGRATE carries its largest current through R8
Vvin vins 0 1.7
Vvrefn vrefns 0 0.1
Vvcm vcms 0 0.9

* LOOP PROBE
* At each point Vi<p> sits between the OTA output (oa) and the VOUT net (vo), and Ii<p> injects into
* vo. Two AC runs, first Vi = 1 then Ii = 1, give Tian's loop gain from v(vo) and i(Vi) alone:
* T = X/(1 - X) with X = 2 (I1 V2 - V1 I2) + V1 + I2. T is the return ratio, whose phase is near
* 0 deg where the feedback is negative, so the phase margin is 180 deg plus its phase at |T| = 1.

* ---- point r: RESET, S_rst closed, every input switch open, the OTA a follower ----
Rvinr vins vinr 1k
Rvrefr vrefns vrefr 1k
Rvcmr vcms vcmr 1k
XIr vdda 0 vinr vrefr vcmr ibr benb oar vor sumr
+ coff coffb coff coffb coff coffb coff coffb coffb
+ coff coffb coff coffb coff coffb coff coffb coffb con conb loop_integrator
Vir vor oar dc 0 ac 1
Iir 0 vor dc 0 ac 0
XKr vdda 0 vor sumr kr ibkr benb invslope_cmp
XKBr kr 0 0 vdda vdda kbr sky130_fd_sc_hd__buf_1
XBIr vdda 0 ben benb bor bcr invslope_bias
VMOr ibr bor 0
VMCr bcr ibkr 0
Cwr1 vinr 0 20f
Cwr2 vrefr 0 20f
Cwr3 vcmr 0 20f
Cwr4 ibr 0 20f
Cwr5 ibkr 0 20f
Cwr6 kr 0 20f
Cwr7 kbr 0 20f

* INTEGRATE needs a DC path around C_int. An inductor from VOUT to SUM holds the operating point,
* and 1e18 H puts its resonance with C_int at 23 uHz, far below the sweep, so over the sweep the
* feedback is C_int's alone. With ota_ac's 1e12 H the resonance sits at 23 mHz, and its notch
* makes the loop gain's phase jump by 180 deg between two points.

* ---- point v: INTEGRATE, S_in8 closed, VOUT at VCM ----
Rvinv vins vinv 1k
Rvrefv vrefns vrefv 1k
Rvcmv vcms vcmv 1k
XIv vdda 0 vinv vrefv vcmv ibv benb oav vov sumv
+ con conb con conb coff coffb coff coffb coffb
+ coff coffb coff coffb coff coffb coff coffb coffb coff coffb loop_integrator
Lfv vov sumv 1e18
Viv vov oav dc 0 ac 1
Iiv 0 vov dc 0 ac 0
XKv vdda 0 vov sumv kv ibkv benb invslope_cmp
XKBv kv 0 0 vdda vdda kbv sky130_fd_sc_hd__buf_1
XBIv vdda 0 ben benb bov bcv invslope_bias
VMOv ibv bov 0
VMCv bcv ibkv 0
Cwv1 vinv 0 20f
Cwv2 vrefv 0 20f
Cwv3 vcmv 0 20f
Cwv4 ibv 0 20f
Cwv5 ibkv 0 20f
Cwv6 kv 0 20f
Cwv7 kbv 0 20f

* ---- point l: INTEGRATE, S_in8 closed, VOUT at 0.25 V (the bottom of the swing) ----
Rvinl vins vinl 1k
Rvrefl vrefns vrefl 1k
Rvcml vcms vcml 1k
XIl vdda 0 vinl vrefl vcml ibl benb oal vol suml
+ con conb con conb coff coffb coff coffb coffb
+ coff coffb coff coffb coff coffb coff coffb coffb coff coffb loop_integrator
* v(vol) - v(fbl) = -0.65 V: with SUM at VCM, VOUT = 0.25 V
Vshl vol fbl dc -0.65
Lfl fbl suml 1e18
Vil vol oal dc 0 ac 1
Iil 0 vol dc 0 ac 0
XKl vdda 0 vol suml kl ibkl benb invslope_cmp
XKBl kl 0 0 vdda vdda kbl sky130_fd_sc_hd__buf_1
XBIl vdda 0 ben benb bol bcl invslope_bias
VMOl ibl bol 0
VMCl bcl ibkl 0
Cwl1 vinl 0 20f
Cwl2 vrefl 0 20f
Cwl3 vcml 0 20f
Cwl4 ibl 0 20f
Cwl5 ibkl 0 20f
Cwl6 kl 0 20f
Cwl7 kbl 0 20f

.control
set num_threads=1
save vor oar sumr vov oav sumv vol oal suml vir#branch viv#branch vil#branch
+ vmor#branch vmcr#branch vmov#branch vmcv#branch vmol#branch vmcl#branch
+ vdda con conb coff coffb xir.xsw.m8 xiv.n8 xil.n8

* OPERATING POINT
op
let bad = 0
if v(con) < 0.95*v(vdda) or v(conb) > 0.05 or v(coff) > 0.05 or v(coffb) < 0.95*v(vdda)
  echo "ERROR: switch controls not at the rails"
  let bad = 1
end
foreach p r v l
  let vo = v(vo$p)
  let vs = v(sum$p)
  let io = i(vmo$p)
  let ic = i(vmc$p)
  echo "info: point $p: VOUT $&vo V, SUM $&vs V, bias to OTA $&io A, to comparator $&ic A"
  if abs(v(sum$p) - 0.9) > 0.02
    echo "ERROR: point $p: SUM is not held at VCM"
    let bad = 1
  end
  if i(vmo$p) < 50e-9 or i(vmc$p) < 50e-9
    echo "ERROR: point $p: the bias core is off at the operating point"
    let bad = 1
  end
end
if abs(v(vor) - 0.9) > 0.02 or abs(v(vov) - 0.9) > 0.02 or abs(v(vol) - 0.25) > 0.02
  echo "ERROR: VOUT is not where the feedback puts it (0.9, 0.9, 0.25 V)"
  let bad = 1
end
* the T-switch middle must be held at VCM in RESET, and N8 must sit at VIN in INTEGRATE
* (res_xhigh_po can settle on a false operating point)
if abs(v(xir.xsw.m8) - 0.9) > 0.05 or abs(v(xiv.n8) - 1.7) > 0.02 or abs(v(xil.n8) - 1.7) > 0.02
  echo "ERROR: the T-switch middle or N8 is not where the switches put it"
  let bad = 1
end
if bad > 0
  quit 1
end

* LOOP GAIN
ac dec 50 1e-3 1e10
set runv = $curplot
foreach p r v l
  alter vi$p acmag=0
  alter ii$p acmag=1
end
ac dec 50 1e-3 1e10
let f = real(frequency)
let n = length(f)
foreach p r v l
  let x = 2*({$runv}.vi{$p}#branch*v(vo$p) - {$runv}.v(vo$p)*vi{$p}#branch) + {$runv}.v(vo$p) + vi{$p}#branch
  let t_$p = x/(1 - x)
end

* MARGINS
* Phase margin: the least 180 deg + phase(T) over every frequency where |T| crosses 1. INTEGRATE's
* loop gain rises from zero at DC through C_int, so it crosses 1 once rising, with the phase near
* +90 deg, which does not set the margin.
* Gain margin: the least -20 log |T| over every frequency where the phase crosses -180 deg (or
* -180 deg + k 360 deg). Where the phase stays above -180 deg up to the top of the sweep, no
* crossover exists below 10 GHz, and the figure printed is -20 log |T| at 10 GHz, a lower bound
* that holds while |T| keeps falling above the sweep, which is checked at its last two points.
foreach p r v l
  if length(t_$p) <> n
    echo "ERROR: point $p: no loop gain"
    quit 1
  end
  let g = db(t_$p)
  let ph = 180/pi*cph(t_$p)
  let kmax = vecmax(g)
  let i = 0
  while g[i] < kmax
    let i = i + 1
  end
  let phmid = ph[i]
  if abs(phmid) > 60
    echo "ERROR: point $p: phase of T at its peak gain is $&phmid deg, not near 0 (positive feedback or a sign error)"
    quit 1
  end
  let pm = 1e9
  let fu = 0
  let gm = 1e9
  let fpc = 0
  let wrap = floor((ph + 180)/360)
  let i = 0
  while i < n - 1
    if (g[i] >= 0 and g[i+1] < 0) or (g[i] < 0 and g[i+1] >= 0)
      let a = g[i]/(g[i] - g[i+1])
      let m = 180 + ph[i] + a*(ph[i+1] - ph[i])
      if m < pm
        let pm = m
        let fu = f[i]*exp(a*ln(f[i+1]/f[i]))
      end
    end
    if wrap[i] <> wrap[i+1]
      let lvl = -180 + 360*vecmax(wrap[i,i+1])
      let a = (ph[i] - lvl)/(ph[i] - ph[i+1])
      let m = -(g[i] + a*(g[i+1] - g[i]))
      if m < gm
        let gm = m
        let fpc = f[i]*exp(a*ln(f[i+1]/f[i]))
      end
    end
    let i = i + 1
  end
  if fu <= 0
    echo "ERROR: point $p: |T| never crosses 1 in the sweep"
    quit 1
  end
  if fpc <= 0
    if g[n-1] >= g[n-2]
      echo "ERROR: point $p: no phase crossover and |T| not falling at the top of the sweep"
      quit 1
    end
    let gm = -g[n-1]
    echo "info: point $p: no phase crossover below 10 GHz, gain margin at least its attenuation there"
  end
  let pm_$p = pm
  let gm_$p = gm
  let fu_$p = fu
  let fpc_$p = fpc
end

* FIGURES
let pm_int = pm_v
if pm_l < pm_v
  let pm_int = pm_l
end
let gm_int = gm_v
if gm_l < gm_v
  let gm_int = gm_l
end
echo "pm_reset_deg = $&pm_r"
echo "gm_reset_db = $&gm_r"
echo "fu_reset_hz = $&fu_r"
if fpc_r > 0
  echo "f180_reset_hz = $&fpc_r"
end
echo "pm_integrate_deg = $&pm_int"
echo "gm_integrate_db = $&gm_int"
echo "pm_integrate_vcm_deg = $&pm_v"
echo "gm_integrate_vcm_db = $&gm_v"
echo "fu_integrate_vcm_hz = $&fu_v"
if fpc_v > 0
  echo "f180_integrate_vcm_hz = $&fpc_v"
end
echo "pm_integrate_low_deg = $&pm_l"
echo "gm_integrate_low_db = $&gm_l"
echo "fu_integrate_low_hz = $&fu_l"
if fpc_l > 0
  echo "f180_integrate_low_hz = $&fpc_l"
end
.endc
.end

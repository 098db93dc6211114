invslope cmp_delay: comparator delay on slow input ramps, and its current at balance

* Delay is OUT rising through VDDA/2 minus the time the source ramp crosses INN's 0.9 V. Each
* comparator has its own supply, so its current is read alone, and its own bias block. The bias's
* feed into IB is counted in the bias's own figure (bias_startup), not here.

* SCHEMATIC BLOCKS
* The drawn configurations list only drawn cells; the sign-off run of the models configuration
* drops these copies, since it supplies its own cells.
.include $ROOT/spice/bias.spice

.param vcm = 0.9
.param start = 0.1
* 8-bit slope 1.1 mV/us (ss_cold's run-down slope), 10-bit slope 0.41 mV/us, and the 8-bit
* run-down slope at tt, Vref/(R8 C_int) = 1.64 mV/us, for the fixed delay D8
.param s8  = 1.1e3
.param s10 = 0.41e3
.param s8t = 1.64e3
.param t8  = {start/s8}
.param t10 = {start/s10}
.param tstop = {t10 + 8e-6}

Vbuf  vbuf 0 {vdd}
* bias supply and enable
Vbias vbias 0 {vdd}
Venp  enp 0 {vdd}
XIENB enp 0 0 vbias vbias benb sky130_fd_sc_hd__inv_1
XIEN  benb 0 0 vbias vbias ben sky130_fd_sc_hd__inv_1
Cenb  benb 0 20f
Cen   ben 0 20f
* half supply, read back in the control section as the OUT threshold
Vhalf vhalf 0 {vdd/2}
Vcm   vcmsrc 0 {vcm}

* ---- comparator A: 1.1 mV/us
Vdd8  vdd8 0 {vdd}
Vr8   r8 0 PWL(0 {vcm-start} {tstop} {vcm-start+s8*tstop})
Rp8   r8 inp8 1k
Rn8   vcmsrc inn8 1k
XB8   vbias 0 ben benb vbias bc8 invslope_bias
Vmc8  bc8 ib8 0
X8    vdd8 0 inp8 inn8 out8 ib8 benb invslope_cmp
Xbuf8  out8 0 0 vbuf vbuf y8 sky130_fd_sc_hd__buf_1
* inter-block wire loads (20 fF); the buffer's output sees a small local load
Cp8   inp8 0 20f
Cn8   inn8 0 20f
Co8   out8 0 20f
Ci8   ib8 0 20f
Cy8   y8 0 2f

* ---- comparator B: 0.41 mV/us
Vdd10 vdd10 0 {vdd}
Vr10  r10 0 PWL(0 {vcm-start} {tstop} {vcm-start+s10*tstop})
Rp10  r10 inp10 1k
Rn10  vcmsrc inn10 1k
XB10   vbias 0 ben benb vbias bc10 invslope_bias
Vmc10  bc10 ib10 0
X10   vdd10 0 inp10 inn10 out10 ib10 benb invslope_cmp
Xbuf10 out10 0 0 vbuf vbuf y10 sky130_fd_sc_hd__buf_1
Cp10  inp10 0 20f
Cn10  inn10 0 20f
Co10  out10 0 20f
Ci10  ib10 0 20f
Cy10  y10 0 2f

* ---- comparator T: 1.64 mV/us
Vdd8t  vdd8t 0 {vdd}
Vr8t   r8t 0 PWL(0 {vcm-start} {tstop} {vcm-start+s8t*tstop})
Rp8t   r8t inp8t 1k
Rn8t   vcmsrc inn8t 1k
XB8t   vbias 0 ben benb vbias bc8t invslope_bias
Vmc8t  bc8t ib8t 0
X8t    vdd8t 0 inp8t inn8t out8t ib8t benb invslope_cmp
Xbuf8t  out8t 0 0 vbuf vbuf y8t sky130_fd_sc_hd__buf_1
Cp8t   inp8t 0 20f
Cn8t   inn8t 0 20f
Co8t   out8t 0 20f
Ci8t   ib8t 0 20f
Cy8t   y8t 0 2f

* ---- comparator C: both inputs at VCM (balanced point)
Vddb  vddb 0 {vdd}
Rpb   vcmsrc inpb 1k
Rnb   vcmsrc innb 1k
XBb   vbias 0 ben benb vbias bcb invslope_bias
Vmcb  bcb ibb 0
Xbal  vddb 0 inpb innb outb ibb benb invslope_cmp
Xbufb  outb 0 0 vbuf vbuf yb sky130_fd_sc_hd__buf_1
Cpb   inpb 0 20f
Cnb   innb 0 20f
Cob   outb 0 20f
Cib   ibb 0 20f
Cyb   yb 0 2f

.option num_threads=1
.save v(vhalf) v(out8) v(out10) v(out8t) i(vddb) i(vmc8) i(vmc10) i(vmc8t) i(vmcb)
.tran 20n {tstop} 0 20n

.control
set num_threads=1
run
* figures are computed with vector operations, not meas, so only the figures are printed
let vh = v(vhalf)[0]
let np = length(time)
if i(vmc8)[0] < 50e-9 | i(vmc10)[0] < 50e-9 | i(vmc8t)[0] < 50e-9 | i(vmcb)[0] < 50e-9
  echo "ERROR: a bias core is off at the start of the run"
  quit 1
end
* 8-bit slope: OUT must rise once and stay high (no glitch); k8 = first sample above VDDA/2
let a8 = v(out8) gt vh
let m8 = vecmin(a8[1,np-1] - a8[0,np-2])
if m8 < 0
  echo "ERROR: OUT (8-bit slope) fell after rising"
  quit 1
end
let k8 = np - mean(a8)*np
if k8 < 2 | k8 > np - 1
  echo "ERROR: OUT (8-bit slope) never crossed, or was high from the start"
  quit 1
end
let tc8 = time[k8-1] + (vh - v(out8)[k8-1])*(time[k8]-time[k8-1])/(v(out8)[k8]-v(out8)[k8-1])
* 10-bit slope, same checks
let a10 = v(out10) gt vh
let m10 = vecmin(a10[1,np-1] - a10[0,np-2])
if m10 < 0
  echo "ERROR: OUT (10-bit slope) fell after rising"
  quit 1
end
let k10 = np - mean(a10)*np
if k10 < 2 | k10 > np - 1
  echo "ERROR: OUT (10-bit slope) never crossed, or was high from the start"
  quit 1
end
let tc10 = time[k10-1] + (vh - v(out10)[k10-1])*(time[k10]-time[k10-1])/(v(out10)[k10]-v(out10)[k10-1])
* 8-bit slope at tt, same checks
let a8t = v(out8t) gt vh
let m8t = vecmin(a8t[1,np-1] - a8t[0,np-2])
if m8t < 0
  echo "ERROR: OUT (8-bit slope at tt) fell after rising"
  quit 1
end
let k8t = np - mean(a8t)*np
if k8t < 2 | k8t > np - 1
  echo "ERROR: OUT (8-bit slope at tt) never crossed, or was high from the start"
  quit 1
end
let tc8t = time[k8t-1] + (vh - v(out8t)[k8t-1])*(time[k8t]-time[k8t-1])/(v(out8t)[k8t]-v(out8t)[k8t-1])
* ideal crossings: the source ramps reach VCM at start/slope
let delay8  = (tc8  - 0.1/1.1e3)*1e6
let delay10 = (tc10 - 0.1/0.41e3)*1e6
let delay8t = (tc8t - 0.1/1.64e3)*1e6
* balanced comparator: mean supply current from 20 us (settled) to the end; steps are uniform
* (20 ns maximum step, nothing moves), so the sample mean is the time mean
let kb = np - mean(time gt 20e-6)*np
let idd = -mean(i(vddb)[kb,np-1])*1e6
echo "delay8_us = $&delay8"
echo "delay10_us = $&delay10"
echo "delay8_tt_slope_us = $&delay8t"
echo "idd_cmp_ua = $&idd"
.endc
.end

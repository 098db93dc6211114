invslope bias_startup: bias start-up from a supply ramp of {tramp}, then EN low 100 us and high

.csparam tramp = {tramp}
.csparam vdd = {vdd}
* event times: EN low 100 us after the ramp, high again 100 us later; the run ends 100 us after that
.param toff = {tramp + 100e-6}
.param ton = {tramp + 200e-6}
.csparam toff = {toff}
.csparam ton = {ton}

* ---- supply: PWL ramp 0 -> vdd in tramp, 10 ohm source resistance, 1 nF decoupling on VDDA
VSUP SUP 0 PWL(0 0 {tramp} {vdd})
RSUP SUP VDDA 10
CDEC VDDA 0 1n
* the bias's own supply current goes through VIDB (figure idd_bias_ua, with its IB_CMP output)
VIDB VDDA VDDB 0

* ---- EN pin: held high with the supply, low for 100 us from toff; 5 ns edges through 50 ohm
VENP ENS 0 PWL(0 0 {tramp} {vdd} {toff} {vdd} {toff + 5e-9} 0 {ton} 0 {ton + 5e-9} {vdd})
RENP ENS ENP 50
CENP ENP 0 20f
* kit inverters on VDDA make ENB and EN
XIENB ENP 0 0 VDDA VDDA ENB sky130_fd_sc_hd__inv_1
XIEN ENB 0 0 VDDA VDDA EN sky130_fd_sc_hd__inv_1
* between-block wire loads
CENB ENB 0 20f
CEN EN 0 20f

* ---- the bias under test
XBIAS VDDB 0 EN ENB BO_OTA BO_CMP invslope_bias

* ---- loads: the OTA's and the comparator's IB pins, each through a 0 V ammeter
* VMO: current sunk by the bias from the OTA's IB pin (positive when the bias sinks)
VMO LO_OTA BO_OTA 0
* VMC: current sourced by the bias into the comparator's IB pin (positive when the bias sources)
VMC BO_CMP LO_CMP 0
CWO LO_OTA 0 20f
CWC LO_CMP 0 20f
* inputs at the 0.9 V common mode through 1 kohm; ENB from the same inverter chain
VCM CMS 0 0.9
RCM CMS CM 1k
CCM CM 0 20f
XOTA VDDA 0 CM CM OUT_OTA LO_OTA ENB invslope_ota
XCMP VDDA 0 CM CM OUT_CMP LO_CMP ENB invslope_cmp
COO OUT_OTA 0 20f
* the comparator's next stage
XCBUF OUT_CMP 0 0 VDDA VDDA OUT_BUF sky130_fd_sc_hd__buf_1
COC OUT_CMP 0 20f

.control
set num_threads=1
* Gear integration: trapezoidal rings on the 10 ohm / 1 nF supply node at 0.2 us steps and puts
* +-0.1 uA of false current through the ammeters
option method=gear
save time i(vmo) i(vmc) i(vidb)
let tend = ton + 100e-6
* 0.2 us largest step: the settling time is resolved to 0.2 us
tran 0.1u $&tend 0 0.2u
* FIGURES
* t_settle_us is the worst of two settling times to within 10% of the final output current, over
* both outputs: from the end of the ramp to EN falling, and from EN rising to the end. A current
* still outside the band when its window ends gives the whole window (100 us). iref_na is the
* smaller output current at the end, signed so that a current in the wrong direction is negative.
let n = length(time)
let io = i(vmo)
let ic = i(vmc)
let iof = io[n-1]
let icf = ic[n-1]
* out of band: more than 10% from the final value, for either output
let bad = (abs(io - iof) gt 0.1 * abs(iof)) + (abs(ic - icf) gt 0.1 * abs(icf))
let bad = bad gt 0
* each sample k carries the time of sample k+1: the first time back in band after it
let bk = bad[0,n-2]
let tk = time[0,n-2]
let tn = time[1,n-1]
* window (a): end of ramp to EN low; window (b): EN high to the end
let wa = (tk ge tramp) * (tk lt toff)
let wb = (tk ge ton)
let ta = vecmax(bk * wa * tn) - tramp
let tb = vecmax(bk * wb * tn) - ton
* no sample out of band in a window gives a negative difference: count it as 0 ((x+|x|)/2 = +0)
let ta = (ta + abs(ta)) / 2
let tb = (tb + abs(tb)) / 2
let ts = (ta + tb + abs(ta - tb)) / 2
let t_settle_us = ts * 1e6
let iref_na = 1e9 * (iof + icf - abs(iof - icf)) / 2
* a run that stopped early (a failed time step) prints no figure, so both rows fail
let tlast = time[n-1]
if tlast ge (tend - 1e-9)
  echo "t_settle_us = $&t_settle_us"
  echo "iref_na = $&iref_na"
  let idd_bias_ua = 1e6 * i(vidb)[n-1]
  echo "idd_bias_ua = $&idd_bias_ua"
else
  echo "error: the transient stopped at $&tlast s before its end $&tend s; no figure"
end
* the bias's current while on is the figure idd_bias_ua above; the largest sample from 50 to 90 us
* into EN low is information only
let ion = i(vidb)[n-1]
let moff = (time ge (toff + 50e-6)) * (time le (toff + 90e-6))
let ioff = vecmax(i(vidb) * moff)
echo "info: ramp settle $&ta s, EN settle $&tb s, IB_OTA $&iof A, IB_CMP $&icf A"
echo "info: bias supply current, on $&ion A, EN low (largest sample) $&ioff A"
.endc
.end

invslope ota_ac: OTA open loop, loaded by C_int and the comparator, output at VCM and at 0.25 V

* SCHEMATIC BLOCKS
* The drawn configurations list only drawn cells; the sign-off run of the models configuration
* drops these copies, since it supplies its own cells.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cint.spice

VDD vdda 0 {vdd}
VCM vcm 0 0.9
* SUM level for C_int's bottom plate and the comparator's INN: 0.9 V, AC ground
VSUM sum 0 0.9
VAC vac 0 dc 0 ac 1
* bias enable: EN pin high, kit inverters on VDDA make ENB and EN for both bias blocks
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f

* LOOP
* A 1e12 H inductor from OUT to INN closes the loop for DC only, and INN is driven through 1 F
* from the AC source, so T = -v(out)/v(inn) is the open-loop gain. At 1 mHz the inductor is
* 6e9 ohm against an output resistance of about 2 Mohm.
* Each point has its own bias block, so the OTA's and the comparator's currents are the bias's
* own at each corner. The bias's start-up does nothing in a DC solution, so the op check below
* fails the figures when a bias core sits at rest.

* ---- point A: VOUT = VCM ----
RINa vcm inpa 1k
* the OTA's own supply, for its current (figure idd_ota_ua at VOUT = VCM)
VDOa vdoa 0 {vdd}
XOa vdoa 0 inpa inna outa iba benb invslope_ota
Lfa outa inna 1e12
Cfa inna vac 1
XCa outa sum invslope_cint
XKa vdda 0 outa sum ka ibka benb invslope_cmp
XBIa vdda 0 ben benb boa bca invslope_bias
* ammeters: current the bias sinks from the OTA's IB, and sources into the comparator's
VMOa iba boa 0
VMCa bca ibka 0
XBa ka 0 0 vdda vdda kba sky130_fd_sc_hd__buf_1
* 20 fF on every net between blocks
Cba1 outa 0 20f
Cba2 inna 0 20f
Cba3 inpa 0 20f
Cba4 iba 0 20f
Cba5 ibka 0 20f
Cba6 ka 0 20f
Cba7 kba 0 20f

* ---- point B: VOUT = 0.25 V, the bottom of the swing at ff, 85 C ----
RINb vcm inpb 1k
XOb vdda 0 inpb innb outb ibb benb invslope_ota
* v(outb) - v(fbb) = -0.65 V: with INN at VCM, VOUT = 0.25 V
Vshb outb fbb dc -0.65
Lfb fbb innb 1e12
Cfb innb vac 1
XCb outb sum invslope_cint
XKb vdda 0 outb sum kb ibkb benb invslope_cmp
XBIb vdda 0 ben benb bob bcb invslope_bias
VMOb ibb bob 0
VMCb bcb ibkb 0
XBb kb 0 0 vdda vdda kbb sky130_fd_sc_hd__buf_1
Cbb1 outb 0 20f
Cbb2 innb 0 20f
Cbb3 inpb 0 20f
Cbb4 ibb 0 20f
Cbb5 ibkb 0 20f
Cbb6 kb 0 20f
Cbb7 kbb 0 20f

.control
set num_threads=1
save outa inna outb innb vdoa#branch vmoa#branch vmca#branch vmob#branch vmcb#branch
op
* node check: outputs and inputs where the feedback puts them (only the top cell's labelled
* nets are probed, because a drawn block's inner nets may lose their names)
let bad = 0
if abs(v(outa) - 0.9) > 0.02
  let bad = 1
end
if abs(v(outb) - 0.25) > 0.02
  let bad = 1
end
if abs(v(inna) - 0.9) > 0.02
  let bad = 1
end
if abs(v(innb) - 0.9) > 0.02
  let bad = 1
end
* the bias must be running (its start-up does nothing in a DC solution): each output > 50 nA
* (its outputs are 0.18-0.32 uA over the corners in bias_startup; a core at rest gives pA)
echo "info: bias outputs at the op: OTA $&i(vmoa) A, comparator $&i(vmca) A"
if i(vmoa) < 50e-9 or i(vmca) < 50e-9 or i(vmob) < 50e-9 or i(vmcb) < 50e-9
  let bad = 1
  echo "the bias core is off at the operating point"
end
if bad > 0
  echo "operating point check failed: an output, an input or a bias current out of range"
end
let bad_op = bad
let idd_ota_ua = -1e6 * i(vdoa)
ac dec 20 1e-3 1e8
let ta = -v(outa)/v(inna)
let tb = -v(outb)/v(innb)
let ga = db(ta)
let gb = db(tb)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
* unity-gain crossing found by a loop over the points (no meas: nothing fails silently);
* the phase there is interpolated linearly in dB. No crossing leaves the figures at 0.
let n = length(ga)
let ka = -1
let kb = -1
let i = 0
while i < n - 1
  if ka < 0
    if ga[i] >= 0
      if ga[i+1] < 0
        let ka = i
      end
    end
  end
  if kb < 0
    if gb[i] >= 0
      if gb[i+1] < 0
        let kb = i
      end
    end
  end
  let i = i + 1
end
let ok = 1
let ph_a = 0
let ph_b = 0
if ka < 0
  let ok = 0
  echo "no unity-gain crossing at VOUT = VCM"
else
  let ph_a = pa[ka] + (pa[ka+1] - pa[ka]) * ga[ka] / (ga[ka] - ga[ka+1])
end
if kb < 0
  let ok = 0
  echo "no unity-gain crossing at VOUT = 0.25 V"
else
  let ph_b = pb[kb] + (pb[kb+1] - pb[kb]) * gb[kb] / (gb[kb] - gb[kb+1])
end
* DC gain: the first point, 1 mHz, three decades below the dominant pole
let gdc_a = ga[0]
let gdc_b = gb[0]
let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let dc_gain_db = gdc_a
if gdc_b < gdc_a
  let dc_gain_db = gdc_b
end
let pm_deg = pm_a
if pm_b < pm_a
  let pm_deg = pm_b
end
if op1.bad_op > 0 or ok < 1
  let dc_gain_db = 0
  let pm_deg = 0
end
print dc_gain_db pm_deg
if op1.bad_op < 1
  echo "idd_ota_ua = $&op1.idd_ota_ua"
end
.endc
.end

invslope ota_noise: OTA input noise as a unity follower, .noise from 1 Hz to 1 MHz
* Runs an operating point (node check), then .noise v(out) referred to the VCM source, 20 points
* per decade, and writes the input-referred spectrum (V/sqrt(Hz)) with wrdata to
* ota_noise_spectrum.dat in the run folder. scripts/noisefit.py (the bench's post script) reads it,
* integrates 1 Hz to 10 kHz and fits A/f + B for the 1/f corner; it prints the figures.
* The figures are estimates from .noise (small-signal noise at the operating point): ngspice has
* no periodic noise analysis, and its devices are silent in transient.
* The spectrum includes the bench's 1 kOhm source resistor (4.1 nV/sqrt(Hz), under 1 % of the
* OTA's white noise power). The default sparse solver is kept: KLU breaks .noise.
*
* OTA as a unity follower (OUT tied to INN), INP fed from VCM = 0.9 V through 1 kOhm, loaded as in
* the converter: invslope_cint from OUT to a node held at SUM's level (0.9 V), the comparator's INP
* (its INN at VCM, its IB fed by the bias, its OUT on a sky130_fd_sc_hd__buf_1), 20 fF on each net
* between blocks. An invslope_bias sinks the OTA's IB and feeds the comparator's, as in the
* converter (so its current and its noise are the bias's own); the EN pin is held high and kit
* inverters on VDDA make ENB (low) for the bias, OTA and comparator, and EN for the bias. The op is
* a DC solution, where the bias's start-up does nothing: the check below fails if the bias core
* sits at rest (an output under 50 nA).
* If the operating point is wrong, no spectrum is written and the post script fails.

VDD vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
VSUM sum 0 0.9
* bias enable: EN pin high, kit inverters on VDDA make ENB and EN
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f

RIN vcm inp 1k
XO vdda 0 inp out out ib benb invslope_ota
XC out sum invslope_cint
XK vdda 0 out sum k ibk benb invslope_cmp
XBI vdda 0 ben benb bo bc invslope_bias
* ammeters: current the bias sinks from the OTA's IB, and sources into the comparator's
VMO ib bo 0
VMC bc ibk 0
XB k 0 0 vdda vdda kb sky130_fd_sc_hd__buf_1
* 20 fF on every net between blocks
Cb1 out 0 20f
Cb2 inp 0 20f
Cb3 ib 0 20f
Cb4 ibk 0 20f
Cb5 k 0 20f
Cb6 kb 0 20f

.control
set num_threads=1
save out xo.x xo.xd vmo#branch vmc#branch
op
let bad = 0
echo "info: bias outputs at the op: OTA $&i(vmo) A, comparator $&i(vmc) A"
if i(vmo) < 50e-9 or i(vmc) < 50e-9
  let bad = 1
  echo "the bias core is off at the operating point"
end
if abs(v(out) - 0.9) > 0.02
  let bad = 1
end
if v(xo.x) < 0 or v(xo.x) > 1.9 or v(xo.xd) < 0 or v(xo.xd) > 1.9
  let bad = 1
end
if bad > 0
  echo "operating point check failed: no spectrum written"
else
  * the save list above is for the op only; .noise keeps its own spectra
  delete all
  noise v(out) VCM dec 20 1 1e6
  setplot noise1
  wrdata ota_noise_spectrum.dat inoise_spectrum
end
.endc
.end

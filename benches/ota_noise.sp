invslope ota_noise: OTA input noise as a unity follower, .noise from 1 Hz to 1 MHz

* SCHEMATIC BLOCKS
* The drawn configurations list only drawn cells; the sign-off run of the models configuration
* drops these copies, since it supplies its own cells.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cint.spice

VDD vdda 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
VSUM sum 0 0.9
* bias enable: EN pin high, kit inverters on VDDA make ENB and EN
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f

* FOLLOWER
* The 1 kohm source resistor stays in the spectrum (4.1 nV/rtHz, under 1% of the OTA's white
* noise power). The bias block feeds the OTA, so its own noise reaches the tail and stage 2.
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
save out vmo#branch vmc#branch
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
if bad > 0
  echo "operating point check failed: no spectrum written"
else
  * The save list above is for the op only and would block the noise vectors. The default
  * sparse solver is kept because KLU breaks .noise. scripts/noisefit.py reads the spectrum.
  delete all
  noise v(out) VCM dec 20 1 1e6
  setplot noise1
  wrdata ota_noise_spectrum.dat inoise_spectrum
end
.endc
.end

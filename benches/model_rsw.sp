invslope model_rsw: integrating resistors, their lag, the switches' on-resistance and C_int

* SCHEMATIC BLOCKS
* The sign-off's command benches supply their own cells and drop these copies.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/sw.spice
.include $ROOT/spice/rint.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/cmp.spice
.include $ROOT/spice/integrator.spice

VDD vdda 0 {vdd}
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f
Vvcm vcms 0 0.9

* R8 AND R10 ALONE
* Each resistor is driven at its far end and its current read at SUM, held at VCM. The other
* resistor's end floats, as it does behind open switches.
Va8 a8 0 dc 0.9 ac 1
Vs8 s8 0 0.9
XRA s8 a8 o10 0 invslope_rint tc={xhigh_tc}
Va10 a10 0 dc 0.9 ac 1
Vs10 s10 0 0.9
XRB s10 o8 a10 0 invslope_rint tc={xhigh_tc}

* C_INT ALONE
Vct ct 0 dc 0.9 ac 1
Vcb cb 0 0.9
XCI ct cb invslope_cint

* SWITCHES IN PLACE
* Four integrators, each with one input or reference switch closed and S_rst closed, so the OTA
* holds SUM at VCM as a follower and the DC current returns through S_rst. The switch controls
* are DC levels at the rails. Each has its own bias block, which feeds its comparator. The
* comparator and its buffer load VOUT and SUM as in the converter.
.param on = {vdd}
Vhi hi 0 {on}
Vlo lo 0 0

* sources as the bench has them: 1 kohm, then an ammeter into the pin
Vvi8 vis8 0 0.925
Rvi8 vis8 vim8 1k
Vmi8 vim8 vi8 0
Rvc1 vcms vc1 1k
XBI1 vdda 0 ben benb ib1 bc1 invslope_bias
XK1 vdda 0 vo1 sm1 k1 bc1 benb invslope_cmp
XKB1 k1 0 0 vdda vdda kb1 sky130_fd_sc_hd__buf_1
Cwk1a bc1 0 20f
Cwk1b k1 0 20f
Cwk1c kb1 0 20f
XI1 vdda 0 vi8 vr1 vc1 ib1 benb vo1 sm1
+ hi lo hi lo lo hi lo hi hi
+ lo hi lo hi lo hi lo hi hi hi lo invslope_integrator
Rvr1 vcms vr1 1k

Vvr8 vrs8 0 0.1
Rvr8 vrs8 vrm8 1k
Vmr8 vrm8 vr8 0
Rvc2 vcms vc2 1k
XBI2 vdda 0 ben benb ib2 bc2 invslope_bias
XK2 vdda 0 vo2 sm2 k2 bc2 benb invslope_cmp
XKB2 k2 0 0 vdda vdda kb2 sky130_fd_sc_hd__buf_1
Cwk2a bc2 0 20f
Cwk2b k2 0 20f
Cwk2c kb2 0 20f
XI2 vdda 0 vcms vr8 vc2 ib2 benb vo2 sm2
+ lo hi lo hi lo hi hi lo hi
+ lo hi lo hi lo hi lo hi hi hi lo invslope_integrator

Vvi10 vis10 0 0.925
Rvi10 vis10 vim10 1k
Vmi10 vim10 vi10 0
Rvc3 vcms vc3 1k
XBI3 vdda 0 ben benb ib3 bc3 invslope_bias
XK3 vdda 0 vo3 sm3 k3 bc3 benb invslope_cmp
XKB3 k3 0 0 vdda vdda kb3 sky130_fd_sc_hd__buf_1
Cwk3a bc3 0 20f
Cwk3b k3 0 20f
Cwk3c kb3 0 20f
XI3 vdda 0 vi10 vr3 vc3 ib3 benb vo3 sm3
+ lo hi lo hi lo hi lo hi hi
+ hi lo hi lo lo hi lo hi hi hi lo invslope_integrator
Rvr3 vcms vr3 1k

Vvr10 vrs10 0 0.1
Rvr10 vrs10 vrm10 1k
Vmr10 vrm10 vr10 0
Rvc4 vcms vc4 1k
XBI4 vdda 0 ben benb ib4 bc4 invslope_bias
XK4 vdda 0 vo4 sm4 k4 bc4 benb invslope_cmp
XKB4 k4 0 0 vdda vdda kb4 sky130_fd_sc_hd__buf_1
Cwk4a bc4 0 20f
Cwk4b k4 0 20f
Cwk4c kb4 0 20f
XI4 vdda 0 vcms vr10 vc4 ib4 benb vo4 sm4
+ lo hi lo hi lo hi lo hi hi
+ lo hi lo hi lo hi hi lo hi hi lo invslope_integrator

.control
set num_threads=1

* RESISTORS: chord value over +-0.8 V, lag from the current's phase at 1 kHz
* (each analysis makes a new plot, so each figure is printed before the next)
dc va8 0.1 1.7 0.8
let r8 = 1.6 / abs(i(vs8)[2] - i(vs8)[0])
echo "r8_ohm = $&r8"
dc va10 0.1 1.7 0.8
let r10 = 1.6 / abs(i(vs10)[2] - i(vs10)[0])
echo "r10_ohm = $&r10"
op
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let tlag8 = -cph(i(vs8)/v(a8))/w
let tlag10 = -cph(i(vs10)/v(a10))/w
let cint = abs(imag(i(vcb)))/w
echo "tlag8_s = $&tlag8"
echo "tlag10_s = $&tlag10"
echo "cint_f = $&cint"

* SWITCHES: chord resistance (drop over current) at each input level, as the integrator's DC
* current sees it. The lowest level is 1/32 of full scale, not VCM, where no current flows. The
* drops are tens of microvolts there, so the operating points are solved to tight tolerances.
option reltol=1e-7 vntol=1e-10 abstol=1e-16
foreach lvl 0.925 1.1 1.3 1.5 1.7
  alter vvi8 dc = $lvl
  alter vvi10 dc = $lvl
  op
  if abs(v(sm1) - 0.9) > 0.01 or abs(v(sm3) - 0.9) > 0.01
    echo "ERROR: SUM is not held at VCM with the input at $lvl V"
    quit 1
  end
  let ron_in8 = (v(vi8) - v(xi1.n8)) / i(vmi8)
  let ron_in10 = (v(vi10) - v(xi3.n10)) / i(vmi10)
  echo "ron_in8_at_$lvl = $&ron_in8"
  echo "ron_in10_at_$lvl = $&ron_in10"
end
let ron_ref8 = (v(vr8) - v(xi2.n8)) / i(vmr8)
let ron_ref10 = (v(vr10) - v(xi4.n10)) / i(vmr10)
let ron_rst = (v(sm1) - v(vo1)) / i(vmi8)
echo "ron_ref8 = $&ron_ref8"
echo "ron_ref10 = $&ron_ref10"
echo "ron_rst = $&ron_rst"
.endc
.end

invslope rint_lag: R8 and R10 alone, their values and the lag of their current

* Each resistor is driven at its far end through 1 kohm, as a bench source reaches the switches,
* and its current read at SUM, held at VCM, as the OTA holds it. The other resistor's end floats, as it does behind open switches. The lag is the
* delay of the current's phase at 1 kHz, where the line acts as R with C/6 at its middle.
.include $ROOT/spice/rint.spice

Va8  a8s 0 dc 0.9 ac 1
Ra8  a8s a8 1k
Vs8  s8 0 0.9
XRA  s8 a8 o10 0 invslope_rint tc={xhigh_tc}
Va10 a10s 0 dc 0.9 ac 1
Ra10 a10s a10 1k
Vs10 s10 0 0.9
XRB  s10 o8 a10 0 invslope_rint tc={xhigh_tc}

.option num_threads=1
.save i(vs8) i(vs10) v(a8) v(a10) v(o8) v(o10)

.control
set num_threads=1

* values: chord over +-0.8 V around VCM, from the far end's own voltage (each analysis makes a
* new plot, so each figure is printed before the next)
dc va8 0.1 1.7 0.8
let r8 = abs(v(a8)[2] - v(a8)[0]) / abs(i(vs8)[2] - i(vs8)[0]) / 1e6
echo "r8_mohm = $&r8"
dc va10 0.1 1.7 0.8
let r10 = abs(v(a10)[2] - v(a10)[0]) / abs(i(vs10)[2] - i(vs10)[0]) / 1e6
echo "r10_mohm = $&r10"

* the floating ends must sit at VCM, or the operating point is not a real one
op
if abs(v(o8) - 0.9) > 0.01 | abs(v(o10) - 0.9) > 0.01
  echo "ERROR: a floating end is far from VCM, the operating point is not credible"
  quit 1
end

ac lin 1 1e3 1e3
let w = 2*pi*1e3
let tlag8 = -cph(i(vs8)/v(a8))/w*1e6
let tlag10 = -cph(i(vs10)/v(a10))/w*1e6
echo "lag8_us = $&tlag8"
echo "lag10_us = $&tlag10"
.endc
.end

invslope rint_tc: R8 at the corner's temperature against the kit card's coefficients

* XRT takes the corner's factor as every user of the cell does, XRN the default of 1, which is the
* body at 25 C because ngspice drops the card's coefficients. Both are driven at N8 with SUM held
* at VCM, R10's end floating. BCARD is the card's factor at the run's temperature, with the
* typical sheet resistance rs = 2000 ohm/sq in tc1, as the corners' factors take it.
.include $ROOT/spice/rint.spice

Vat  at 0 0.9
Vst  st 0 0.9
XRT  st at ot 0 invslope_rint tc={xhigh_tc}
Vsn  sn 0 0.9
XRN  sn at on 0 invslope_rint tc=1
Bcard card 0 V = 1 + (-1.47e-3 - 5e-7*2000)*(temper - 25) + 2.7e-6*(temper - 25)*(temper - 25)
Rcard card 0 1k

.option num_threads=1
.save i(vst) i(vsn) v(at) v(ot) v(on) v(card)

.control
set num_threads=1

* operating point first: the floating ends must sit at VCM, or it is not a real one
op
if abs(v(ot) - 0.9) > 0.01 | abs(v(on) - 0.9) > 0.01
  echo "ERROR: a floating end is far from VCM, the operating point is not credible"
  quit 1
end
let card = v(card)
set card = $&card

* chord over +-0.8 V around VCM, as rint_lag takes R8
dc vat 0.1 1.7 0.8
let r8 = 1.6 / abs(i(vst)[2] - i(vst)[0])
let r8_25 = 1.6 / abs(i(vsn)[2] - i(vsn)[0])
let r8_card = r8_25 * $card
let err = 100 * abs(r8 / r8_card - 1)
let r8_mohm = r8 / 1e6
let r8_25_mohm = r8_25 / 1e6
let r8_card_mohm = r8_card / 1e6
echo "r8_mohm = $&r8_mohm"
echo "r8_25c_mohm = $&r8_25_mohm"
echo "r8_card_mohm = $&r8_card_mohm"
echo "card_factor = $card"
echo "r8_card_err_pct = $&err"
.endc
.end

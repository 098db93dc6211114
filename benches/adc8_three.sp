* adc8_three: the whole converter on transistors, 8-bit, three DC inputs, run at every corner
* Inputs 1/32, 1/2, 31/32 of full scale. Figures: err_max_lsb, the worst |code - ideal|
* (ideal = 256 * (VIN - VCM) / 0.8), and order_min_step, the least step between the codes of
* rising inputs (negative if out of order).
.include $ROOT/benches/adc_common.inc

* START held high from 150 us: three conversions back to back; VIN steps about 15 us into the
* RESET of the second and third (times assume codes near ideal).
Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd})
Vvin   vin_s   0 PWL(0 0.925 560u 0.925 560.005u 1.3 1075u 1.3 1075.005u 1.675)

.tran 0.2u 1720u
.save v(done) v(code) v(xdut.vout)
.control
set num_threads=1
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran code2 find v(code) when v(done)=0.9 fall=2
meas tran code3 find v(code) when v(done)=0.9 fall=3
let emax = max(max(abs(code1 - 8), abs(code2 - 128)), abs(code3 - 248))
let step = min(code2 - code1, code3 - code2)
echo "codes $&code1 $&code2 $&code3 (ideal 8 128 248)"
echo "err_max_lsb = $&emax"
echo "order_min_step = $&step"
* OTA offset as the converter sees it: VOUT 50 us into the second RESET (S_rst closed, so VOUT =
* SUM = VCM + Vos), an analog figure that moves with mismatch where the codes may not
meas tran tdone1 when v(done)=0.9 fall=1
let tprobe = tdone1 + 50e-6
meas tran vreset find v(xdut.vout) at=$&tprobe
let vos_reset_mv = (vreset - 0.9) * 1000
echo "vos_reset_mv = $&vos_reset_mv"
.endc
.end

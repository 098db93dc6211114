* adc8_five: the whole converter on transistors, 8-bit, five DC inputs back to back
* Inputs 1/32, 1/4, 1/2, 3/4, 31/32 of full scale (0.8 V above VCM). Figures: err_max_lsb, the worst
* |code - ideal| (ideal = 256 * (VIN - VCM) / 0.8), and idd_analog_ua, the mean VDDA current from the
* first START to the end of the last frame (transient, not .op).
.include $ROOT/benches/adc_common.inc

* EN at 5 us; WAKE ends at about 133 us. STARTs at 150 + 700 k us (a frame is at most 672 us).
* VIN changes 10 us before each START (during the previous frame's idle gap).
Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PULSE(0 {vdd} 149.8u 5n 5n 1u 700u 5)
Vvin   vin_s   0 PWL(0 0.925 840u 0.925 840.005u 1.1 1540u 1.1 1540.005u 1.3
+ 2240u 1.3 2240.005u 1.5 2940u 1.5 2940.005u 1.675)

.tran 0.2u 3650u
.save v(done) v(code) i(Vdda)
.control
set num_threads=1
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran code2 find v(code) when v(done)=0.9 fall=2
meas tran code3 find v(code) when v(done)=0.9 fall=3
meas tran code4 find v(code) when v(done)=0.9 fall=4
meas tran code5 find v(code) when v(done)=0.9 fall=5
meas tran iavg avg i(Vdda) from=150u to=3650u
let e1 = abs(code1 - 8)
let e2 = abs(code2 - 64)
let e3 = abs(code3 - 128)
let e4 = abs(code4 - 192)
let e5 = abs(code5 - 248)
let emax = max(max(max(e1, e2), max(e3, e4)), e5)
let idd = -iavg * 1e6
echo "codes $&code1 $&code2 $&code3 $&code4 $&code5 (ideal 8 64 128 192 248)"
echo "err_max_lsb = $&emax"
echo "idd_analog_ua = $&idd"
.endc
.end

* adc8_five: the whole converter on transistors, 8-bit, five DC inputs back to back
* Inputs 1/32, 1/4, 1/2, 3/4, 31/32 of full scale (0.8 V above VCM). Figures: err_max_lsb, the worst
* |code - ideal| (ideal = 256 * (VIN - VCM) / 0.8), and idd_analog_ua, the mean VDDA current from the
* first START to the end of the fifth conversion (transient, not .op).
.include $ROOT/benches/adc_common.inc

* EN at 5 us; WAKE ends at about 133 us. START rises at 150 us and stays high: the conversions run
* back to back (a START held high is taken again in each DONE cycle). A frame is RESET 128 + INTEGRATE
* 256 + DEINTEGRATE (code + about 2) + DONE 1 cycles; VIN steps about 15 us into each RESET (the
* times below assume codes near ideal; a code off by up to 100 still steps inside RESET).
Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd})
Vvin   vin_s   0 PWL(0 0.925 560u 0.925 560.005u 1.1 1010u 1.1 1010.005u 1.3
+ 1525u 1.3 1525.005u 1.5 2105u 1.5 2105.005u 1.675)

.tran 0.2u 2760u
.save v(done) v(code) i(Vdda)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran code2 find v(code) when v(done)=0.9 fall=2
meas tran code3 find v(code) when v(done)=0.9 fall=3
meas tran code4 find v(code) when v(done)=0.9 fall=4
meas tran code5 find v(code) when v(done)=0.9 fall=5
meas tran iavg avg i(Vdda) from=150u to=2725u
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

* adc10_low: the whole converter on transistors, 10-bit, one conversion at 1/32 of full scale
* (the smallest swing, where an offset or a fixed-delay error stands out against the code).
* Figure: err_max_lsb = |code - 32|.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 PWL(0 0 140u 0 140.005u {vdd})
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd} 150.8u {vdd} 150.805u 0)
Vvin   vin_s   0 0.925

.tran 0.2u 1420u
.save v(done) v(code)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
let emax = abs(code1 - 32)
echo "code $&code1 (ideal 32)"
echo "err_max_lsb = $&emax"
.endc
.end

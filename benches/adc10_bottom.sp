* adc10_bottom: the whole converter on transistors, 10-bit without AZ, at 4.25 LSB (1/256 of full
* scale and a quarter LSB), where the run-down is shorter than R10's settling and an offset cannot
* be told from the input. Figure: err_lsb = code - 4.25.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 PWL(0 0 140u 0 140.005u {vdd})
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd} 150.8u {vdd} 150.805u 0)
Vvin   vin_s   0 {0.9 + 0.8*4.25/1024}

.tran 0.2u 1330u
.save v(done) v(code) v(ovr) v(unr)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran ovr1 find v(ovr) when v(done)=0.9 fall=1
meas tran unr1 find v(unr) when v(done)=0.9 fall=1
let err = code1 - 4.25
echo "code $&code1 (input 4.25 LSB), OVR and UNR $&ovr1 $&unr1"
echo "err_lsb = $&err"
.endc
.end

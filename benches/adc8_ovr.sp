* adc8_ovr: one 8-bit conversion on transistors above full scale (1.06 FS, VIN = 1.748 V).
* The trip comes after count 2^N: OVR must rise and CODE clamp to 255 (no wrap to a small code).
* Figures: ovr_flag (1 when OVR is high at DONE), ovr_code (the code), unr_flag.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd} 150.8u {vdd} 150.805u 0)
Vvin   vin_s   0 1.748

.tran 0.2u 900u
.save v(done) v(code) v(ovr) v(unr)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran vovr find v(ovr) when v(done)=0.9 fall=1
meas tran vunr find v(unr) when v(done)=0.9 fall=1
let ovr1 = vovr gt 0.9
let unr1 = vunr gt 0.9
echo "ovr_flag = $&ovr1"
echo "unr_flag = $&unr1"
echo "ovr_code = $&code1"
.endc
.end

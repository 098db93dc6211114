* adc8_split: one 8-bit conversion on transistors at 1/2 FS with VDDA and VDDD apart
* VDDD is set to 3.6 V - VDDA, so a run at VDDA = 1.7 V has VDDD = 1.9 V and one at 1.9 V has
* 1.7 V ('make split' runs both at tt). The digital pins swing to VDDD. Figures: code, err_lsb
* (|code - 128|), unr_flag, ovr_flag.
.include $ROOT/benches/adc_common.inc
.param vddd = {3.6 - vdd}

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vddd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vddd} 150.8u {vddd} 150.805u 0)
Vvin   vin_s   0 1.3

.tran 0.2u 700u
.save v(done) v(code) v(ovr) v(unr) v(vdda) v(vddd)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.8 fall=1
meas tran vovr find v(ovr) when v(done)=0.8 fall=1
meas tran vunr find v(unr) when v(done)=0.8 fall=1
let ovr1 = vovr gt 0.9
let unr1 = vunr gt 0.9
let err = abs(code1 - 128)
meas tran va find v(vdda) at=100u
meas tran vd find v(vddd) at=100u
echo "vdda_v = $&va"
echo "vddd_v = $&vd"
echo "code = $&code1"
echo "err_lsb = $&err"
echo "unr_flag = $&unr1"
echo "ovr_flag = $&ovr1"
.endc
.end

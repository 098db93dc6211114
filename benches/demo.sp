* demo: one 8-bit conversion on transistors (1/2 of full scale, VIN = 1.3 V, ideal code 128).
* Run by 'make demo' at the typical corner; it prints the code, the ideal code and the flags.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd} 150.8u {vdd} 150.805u 0)
Vvin   vin_s   0 1.3

.tran 0.2u 700u
.save v(done) v(code) v(ovr) v(unr) v(xdut.vout) v(xdut.sum) v(xdut.cmp_out)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran vovr find v(ovr) when v(done)=0.9 fall=1
meas tran vunr find v(unr) when v(done)=0.9 fall=1
let ovr1 = vovr gt 0.9
let unr1 = vunr gt 0.9
* the waveform for scripts/plot_conversion.py (written in the run folder, never committed)
wrdata demo_wave.txt v(xdut.vout) v(xdut.sum) v(xdut.cmp_out) v(done)
echo "demo_code = $&code1"
echo "demo_ovr = $&ovr1"
echo "demo_unr = $&unr1"
.endc
.end

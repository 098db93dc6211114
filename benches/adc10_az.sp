* adc10_az: the whole converter on transistors, one 10-bit AZ reading near the bottom of the range
* The input is 20.25 LSB (a quarter LSB above a code centre, in the bottom 1/16 of full scale).
* Figures: err_lsb = code - 20.25, and frac_counts, the input half's trip time after its S_ref
* edge less the zero half's, less 20.25, in counts (1 us).
.include $ROOT/benches/adc_common.inc
.param az = 1
.param x = 20.25

Ven    en_s    0 PWL(0 0 5u 0 5.005u {vdd})
Vmode  mode_s  0 PWL(0 0 140u 0 140.005u {vdd})
Vstart start_s 0 PWL(0 0 149.8u 0 149.805u {vdd} 150.8u {vdd} 150.805u 0)
Vvin   vin_s   0 {0.9 + 0.8*x/1024}

.tran 0.2u 2830u
.save v(done) v(code) v(ovr) v(unr) v(xdut.ref10) v(xdut.cmp_buf)
.control
set num_threads=1
set xtrtol=7
run
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran ovr1 find v(ovr) when v(done)=0.9 fall=1
meas tran unr1 find v(unr) when v(done)=0.9 fall=1
meas tran tref1 when v(xdut.ref10)=0.9 rise=1
meas tran tref2 when v(xdut.ref10)=0.9 rise=2
meas tran ttrip1 when v(xdut.cmp_buf)=0.9 rise=1 td=$&tref1
meas tran ttrip2 when v(xdut.cmp_buf)=0.9 rise=1 td=$&tref2
let nzero = (ttrip1 - tref1)*1e6
let ninput = (ttrip2 - tref2)*1e6
let err = code1 - 20.25
let frac = ninput - nzero - 20.25
let flags = ovr1 + unr1
echo "code $&code1 (input 20.25 LSB), OVR and UNR $&ovr1 $&unr1"
echo "trips after S_ref: zero half $&nzero, input half $&ninput counts"
echo "err_lsb = $&err"
echo "frac_counts = $&frac"
.endc
.end

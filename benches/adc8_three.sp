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
.save v(done) v(code) v(xdut.vout) v(xdut.sum) v(xdut.in8) v(xdut.ref8) v(xdut.cmp_buf)
.control
set num_threads=1
set xtrtol=7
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
* trip trace, as the model's harness prints it: VOUT - SUM at the end of INTEGRATE and at S_ref's
* closing edge, and the times from that edge to VOUT crossing SUM and to the buffered comparator
* output, in counts (1 us)
let dvs = v(xdut.vout) - v(xdut.sum)
foreach k 1 2 3
  meas tran tint{$k} when v(xdut.in8)=0.9 fall=$k
  meas tran tref{$k} when v(xdut.ref8)=0.9 rise=$k
  let tint = tint{$k}
  let tref = tref{$k}
  meas tran dvint{$k} find dvs at=$&tint
  meas tran dvref{$k} find dvs at=$&tref
  meas tran voint{$k} find v(xdut.vout) at=$&tint
  meas tran voref{$k} find v(xdut.vout) at=$&tref
  meas tran tcross{$k} when dvs=0 rise=1 td=$&tref
  meas tran ttrip{$k} when v(xdut.cmp_buf)=0.9 rise=1 td=$&tref
  let ccross = (tcross{$k} - tref)*1e6
  let ctrip = (ttrip{$k} - tref)*1e6
  let dvint = dvint{$k}
  let dvref = dvref{$k}
  let voint = voint{$k}
  let voref = voref{$k}
  echo "trace $k cross $&ccross trip $&ctrip counts after S_ref, VOUT-SUM $&dvint $&dvref V, VOUT $&voint $&voref V"
end
.endc
.end

* adc_en: EN and START sequences on transistors, 8-bit (review findings R5 and R7).
*  0-60 us    EN low: a START at 20 us must be ignored; VDDA current with EN low (idd_off_na).
*  60 us      EN rises with START at the same edge (MODE 0): WAKE runs whole, then the held START
*             converts 1/2 FS (code 128), the settling window being WAKE + RESET.
*  ~1000 us   a second START; EN falls mid-INTEGRATE: no DONE may follow, the switches open.
*  ~1500 us   EN rises again, START at once (held through WAKE): converts 1/2 FS again.
* Figures: err_max_lsb over the two conversions that must complete, done_count (must be 2),
* idd_off_na.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 59.8u 0 59.805u {vdd} 1200u {vdd} 1200.005u 0 1499.8u 0 1499.805u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 19.8u 0 19.805u {vdd} 20.8u {vdd} 20.805u 0
+ 59.8u 0 59.805u {vdd} 60.8u {vdd} 60.805u 0
+ 999.8u 0 999.805u {vdd} 1000.8u {vdd} 1000.805u 0
+ 1499.8u 0 1499.805u {vdd} 1500.8u {vdd} 1500.805u 0)
Vvin   vin_s   0 1.3

.tran 0.2u 2400u
.save v(done) v(code) i(Vdda)
.control
set num_threads=1
run
meas tran ioff avg i(Vdda) from=30u to=58u
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran code2 find v(code) when v(done)=0.9 fall=2
let emax = max(abs(code1 - 128), abs(code2 - 128))
* DONE pulses over the whole run, counted from the waveform
let d = v(done) gt 0.9
let n = length(d)
let dn = d[1,n-1] - d[0,n-2]
let ndone = mean(dn gt 0.5) * length(dn)
let idd_off = -ioff * 1e9
echo "codes $&code1 $&code2 (ideal 128 128)"
echo "err_max_lsb = $&emax"
echo "done_count = $&ndone"
echo "idd_off_na = $&idd_off"
.endc
.end

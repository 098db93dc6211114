* adc_en: EN and START sequences on transistors, 8-bit (review findings R5 and R7).
*  0-30 us    EN low: a START at 10 us must be ignored; VDDA current with EN low (idd_off_na).
*  30 us      EN rises with START at the same edge (MODE 0): WAKE runs whole, then the held START
*             converts 1/2 FS (code 128); the settling window is WAKE + RESET.
*  700 us     a second START; EN falls 50 us into INTEGRATE (at 878 us): no DONE may follow.
*  900 us     EN rises again with START at once (held through WAKE): converts 1/2 FS again.
* Figures: err_max_lsb over the two conversions that must complete, done_count (must be 2),
* idd_off_na.
.include $ROOT/benches/adc_common.inc

Ven    en_s    0 PWL(0 0 29.8u 0 29.805u {vdd} 877.8u {vdd} 877.805u 0 899.8u 0 899.805u {vdd})
Vmode  mode_s  0 0
Vstart start_s 0 PWL(0 0 9.8u 0 9.805u {vdd} 10.8u {vdd} 10.805u 0
+ 29.8u 0 29.805u {vdd} 30.8u {vdd} 30.805u 0
+ 699.8u 0 699.805u {vdd} 700.8u {vdd} 700.805u 0
+ 899.8u 0 899.805u {vdd} 900.8u {vdd} 900.805u 0)
Vvin   vin_s   0 1.3

.tran 0.2u 1580u
.save v(done) v(code) i(Vdda)
.control
set num_threads=1
set xtrtol=7
run
meas tran ioff avg i(Vdda) from=3u to=29u
meas tran code1 find v(code) when v(done)=0.9 fall=1
meas tran code2 find v(code) when v(done)=0.9 fall=2
let emax = max(abs(code1 - 128), abs(code2 - 128))
* DONE pulses over the whole run, counted from the waveform
let d = v(done) gt 0.9
let n = length(d)
let dn = d[1,n-1] - d[0,n-2]
let ndone = floor(mean(dn gt 0.5) * length(dn) + 0.5)
let idd_off = -ioff * 1e9
echo "codes $&code1 $&code2 (ideal 128 128)"
echo "err_max_lsb = $&emax"
echo "done_count = $&ndone"
echo "idd_off_na = $&idd_off"
.endc
.end

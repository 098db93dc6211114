invslope model_qsz: charge onto C_int at the start and the end of a zero half's INTEGRATE, for the model

* SCHEMATIC BLOCKS
* The sign-off's command benches supply their own cells and drop these copies.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/sw.spice
.include $ROOT/spice/rint.spice
.include $ROOT/spice/cint.spice
.include $ROOT/spice/cmp.spice
.include $ROOT/spice/integrator.spice

VDD vdda 0 {vdd}
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f
Vvcm vcms 0 0.9
Vvr8 vrs8 0 0.1
.param on = {vdd}
Vhi hi 0 {on}
Vlo lo 0 0

* R8, R10 AND C_INT ALONE, for the lags and C inp the figures' formula (as model_rsw has them)
Va8 a8 0 dc 0.9 ac 1
Vs8 s8 0 0.9
XRA s8 a8 o10 0 invslope_rint tc={xhigh_tc}
Va10 a10 0 dc 0.9 ac 1
Vs10 s10 0 0.9
XRB s10 o8 a10 0 invslope_rint tc={xhigh_tc}
Vct ct 0 dc 0.9 ac 1
Vcb cb 0 0.9
XCI ct cb invslope_cint

* CHARGE AT THE ZERO HALF'S PHASE CHANGES
* As model_qsw, with the zero switch and S_in's R-side half in place of S_in: two integrators,
* 8-bit (XZ8) and 10-bit (XZ10), run through RESET (to 10 us), INTEGRATE (10-60 us) and, after a
* half-cycle gap, DEINTEGRATE (from 60.5 us), VCM at the T-switch's middle and VIN at 0.925 V.
Vph_rst rst_d 0 PWL(0 {on} 10u {on} 10.001u 0)
Vph_in  in_d  0 PWL(0 0 10u 0 10.001u {on} 60u {on} 60.001u 0)
Vph_ref ref_d 0 PWL(0 0 60.5u 0 60.501u {on})
XDr1 rst_d 0 0 vdda vdda rstbp sky130_fd_sc_hd__inv_1
XDr2 rstbp 0 0 vdda vdda rstp sky130_fd_sc_hd__inv_1
XDi1 in_d 0 0 vdda vdda inbp sky130_fd_sc_hd__inv_1
XDi2 inbp 0 0 vdda vdda inp sky130_fd_sc_hd__inv_1
XDf1 ref_d 0 0 vdda vdda refbp sky130_fd_sc_hd__inv_1
XDf2 refbp 0 0 vdda vdda refp sky130_fd_sc_hd__inv_1
Cdr1 rstp 0 20f
Cdr2 rstbp 0 20f
Cdi1 inp 0 20f
Cdi2 inbp 0 20f
Cdf1 refp 0 20f
Cdf2 refbp 0 20f

Vvi vis 0 0.925
Rvz8 vis vz8 1k
Rvcz8 vcms vcz8 1k
Rvrz8 vrs8 vrz8 1k
XBZ8 vdda 0 ben benb ibz8 bcz8 invslope_bias
XKZ8 vdda 0 voz8 smz8 kz8 bcz8 benb invslope_cmp
XKBZ8 kz8 0 0 vdda vdda kbz8 sky130_fd_sc_hd__buf_1
Cwkz8a bcz8 0 20f
Cwkz8b kz8 0 20f
Cwkz8c kbz8 0 20f
XZ8 vdda 0 vz8 vrz8 vcz8 ibz8 benb voz8 smz8
+ lo hi inp inbp inp inbp refp refbp hi
+ lo hi lo hi lo hi lo hi hi rstp rstbp invslope_integrator

Rvz10 vis vz10 1k
Rvcz10 vcms vcz10 1k
Rvrz10 vrs8 vrz10 1k
XBZ10 vdda 0 ben benb ibz10 bcz10 invslope_bias
XKZ10 vdda 0 voz10 smz10 kz10 bcz10 benb invslope_cmp
XKBZ10 kz10 0 0 vdda vdda kbz10 sky130_fd_sc_hd__buf_1
Cwkz10a bcz10 0 20f
Cwkz10b kz10 0 20f
Cwkz10c kbz10 0 20f
XZ10 vdda 0 vz10 vrz10 vcz10 ibz10 benb voz10 smz10
+ lo hi lo hi lo hi lo hi hi
+ lo hi inp inbp inp inbp refp refbp hi rstp rstbp invslope_integrator

.control
set num_threads=1
op
ac lin 1 1e3 1e3
let w = 2*pi*1e3
let tlag8 = -cph(i(vs8)/v(a8))/w
let tlag10 = -cph(i(vs10)/v(a10))/w
let cint = abs(imag(i(vcb)))/w
set w8 = $&tlag8
set w10 = $&tlag10
set cf = $&cint

* PHASE-CHANGE CHARGE
* x = V(VOUT) - V(SUM). After its lag, INTEGRATE's ramp is x = x0 + s1 (t - 10 us - TLAG), so the
* start charge is C x0; after the zero switch opens the lag's tail brings s1 TLAG, and DEINTEGRATE's ramp is
* s2 (t - 60.5 us - TLAG). The end charge is what x holds at 100 us beyond those. The windows start
* at least four lags after each change.
option reltol=1e-4 vntol=1e-7 abstol=1e-14
* a step limit of 250 ns (a quarter count): 50 ns gave the same charges within 0.05% (model_five, tt)
tran 50n 100u 0 250n
foreach m 8 10
  if $m = 8
    let x = v(voz8) - v(smz8)
    let tl = $w8
  else
    let x = v(voz10) - v(smz10)
    let tl = $w10
  end
  meas tran za{$m} find x at=40u
  meas tran zb{$m} find x at=59.9u
  meas tran zc{$m} find x at=85u
  meas tran zd{$m} find x at=100u
  let xa = za{$m}
  let xb = zb{$m}
  let xc = zc{$m}
  let xd = zd{$m}
  let s1 = (xb - xa)/19.9e-6
  let s2 = (xd - xc)/15e-6
  let qs = $cf * (xa - s1*(30e-6 - tl))
  let qe = $cf * (xd - xb - s1*(0.1e-6 + tl) - s2*(39.5e-6 - tl))
  echo "q_zstart{$m} = $&qs"
  echo "q_zend{$m} = $&qe"
end
.endc
.end

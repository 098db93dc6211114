invslope model_qsw: charge onto C_int at the start and the end of INTEGRATE, for the model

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

* CHARGE AT THE PHASE CHANGES
* Two integrators, 8-bit (XI8) and 10-bit (XI10), run through RESET (to 10 us), INTEGRATE (10-60 us)
* and, after a half-cycle gap, DEINTEGRATE (from 60.5 us), from phase commands with 1 ns edges
* into kit inverter pairs on VDDA, as the converter drives them. VIN is altered per level. The
* figures are the charges onto C_int at the start and at the end of INTEGRATE beyond what R's
* current and its lag deliver: switch charge, clock feedthrough and the N8/N10 node's charge.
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
Rvi8 vis vi8 1k
Rvc8 vcms vc8 1k
Rvr8 vrs8 vr8 1k
XBI8 vdda 0 ben benb ib8 bc8 invslope_bias
* the comparator and its buffer load VOUT and SUM as in the converter
XK8 vdda 0 vo8 sm8 k8 bc8 benb invslope_cmp
XKB8 k8 0 0 vdda vdda kb8 sky130_fd_sc_hd__buf_1
Cwk8a bc8 0 20f
Cwk8b k8 0 20f
Cwk8c kb8 0 20f
XI8 vdda 0 vi8 vr8 vc8 ib8 benb vo8 sm8
+ inp inbp inp inbp lo hi refp refbp hi
+ lo hi lo hi lo hi lo hi hi rstp rstbp invslope_integrator

Rvi10 vis vi10 1k
Rvc10 vcms vc10 1k
Rvr10 vrs8 vr10 1k
XBI10 vdda 0 ben benb ib10 bc10 invslope_bias
XK10 vdda 0 vo10 sm10 k10 bc10 benb invslope_cmp
XKB10 k10 0 0 vdda vdda kb10 sky130_fd_sc_hd__buf_1
Cwk10a bc10 0 20f
Cwk10b k10 0 20f
Cwk10c kb10 0 20f
XI10 vdda 0 vi10 vr10 vc10 ib10 benb vo10 sm10
+ lo hi lo hi lo hi lo hi hi
+ inp inbp inp inbp lo hi refp refbp hi rstp rstbp invslope_integrator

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
* start charge is C x0; after S_in opens the lag's tail brings s1 TLAG, and DEINTEGRATE's ramp is
* s2 (t - 60.5 us - TLAG). The end charge is what x holds at 100 us beyond those. The windows start
* at least four lags after each change. Each level's measures have names of their own (k).
option reltol=1e-4 vntol=1e-7 abstol=1e-14
foreach k 1 2 3
  if $k = 1
    set lvl = 0.925
  end
  if $k = 2
    set lvl = 1.3
  end
  if $k = 3
    set lvl = 1.675
  end
  alter vvi dc = $lvl
  * a step limit of 250 ns (a quarter count): 50 ns gave the same charges within 0.04% at 1.5 times
  * the time (model_qsw, tt)
  tran 50n 100u 0 250n
  foreach m 8 10
    if $m = 8
      let x = v(vo8) - v(sm8)
      let tl = $w8
    else
      let x = v(vo10) - v(sm10)
      let tl = $w10
    end
    meas tran xa{$m}{$k} find x at=40u
    meas tran xb{$m}{$k} find x at=59.9u
    meas tran xc{$m}{$k} find x at=85u
    meas tran xd{$m}{$k} find x at=100u
    let xa = xa{$m}{$k}
    let xb = xb{$m}{$k}
    let xc = xc{$m}{$k}
    let xd = xd{$m}{$k}
    let s1 = (xb - xa)/19.9e-6
    let s2 = (xd - xc)/15e-6
    let qs = $cf * (xa - s1*(30e-6 - tl))
    let qe = $cf * (xd - xb - s1*(0.1e-6 + tl) - s2*(39.5e-6 - tl))
    echo "q_start{$m}_at_{$lvl} = $&qs"
    echo "q_end{$m}_at_{$lvl} = $&qe"
  end
end
.endc
.end

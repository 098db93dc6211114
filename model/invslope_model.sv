// Real-number model of the integrator and comparator of the invslope converter.
`timescale 1ns / 1ps
module invslope_model #(
    `include "model/invslope_model_defaults.svh"
    parameter integer SEED   = 1,
    parameter integer NOISE  = 1,        // 0 silences the OTA and resistor noise

    parameter real RSRC    = 1e3,       // bench source, in series with VIN, VCM and VREFN
    parameter real RON_PED = 3e4,       // pedestal gate, estimate: it cancels between the halves
    parameter real DT      = 250e-9     // shorter than the comparator delay
) (
    input  real  VIN,     // absolute volts
    input  real  VCM,
    input  real  VREFN,
    input  real  VDDA,    // the pedestal's source
    input  logic EN,
    input  logic S_RST,
    input  logic S_IN8,
    input  logic S_INR8,
    input  logic S_Z8,
    input  logic S_REF8,
    input  logic S_PED8,
    input  logic S_IN10,
    input  logic S_INR10,
    input  logic S_Z10,
    input  logic S_REF10,
    input  logic S_PED10,
    output logic CMP
);
  localparam real NS       = 1e-9;   // the module's time unit
  localparam real PI       = 3.141592653589793;
  localparam real K_BOLTZ  = 1.380649e-23;
  localparam real T_KELVIN = TEMP_C + 273.15;
  localparam real OMEGA_U  = 2.0 * PI * UGF_HZ;
  localparam real TAU_RST  = RON_RST * C_INT;
  localparam real K_DELAY  = $ln(TD10 / TD8) / $ln(SLOPE8 / SLOPE10);

  // The delay law diverges at zero slope. A crossing slower than 1 V/s (the end of RESET, where
  // VOUT - SUM only decays towards zero) takes the delay at 1 V/s.
  localparam real SLOPE_MIN = 1.0;

  // An open branch's current is set to zero once under 1 aA, so that its update can be skipped.
  // The charge it still carries, i TLAG, is under 1e-13 V on C_int.
  localparam real I_NEGLIGIBLE = 1e-18;

  // Sample spreads of the noise held over one step: density / (2 DT).
  localparam real SIGMA_OTA = EN_OTA / $sqrt(2.0 * DT);
  localparam real SIGMA_R8  = $sqrt(4.0 * K_BOLTZ * T_KELVIN * R8 / (2.0 * DT));
  localparam real SIGMA_R10 = $sqrt(4.0 * K_BOLTZ * T_KELVIN * R10 / (2.0 * DT));

  // STATE
  real v_cap;     // C_int, V(SUM) - V(VOUT)
  real v_out;     // V(VOUT)
  real i_8;       // R8's current into SUM, after its lag
  real i_10;      // R10's current into SUM, after its lag
  real t_last;    // seconds, up to which the state is solved
  logic level;    // comparator decision after its delay
  logic above;    // VOUT - SUM - VOS_CMP > 0 at t_last
  real t_cross_q; // seconds, the last threshold crossing (read by the harness's trip trace)
  int unsigned ticket;

  // INPUTS HELD SINCE t_last
  logic en_q, rst_q, in8_q, in10_q, z8_q, z10_q;
  real  vcm_q;
  logic on_8, on_10;          // a switch of the branch is closed
  real  v_th_8, v_th_10;      // the closed switches as one source
  real  r_path_8, r_path_10;  // R plus that source's resistance

  // NOISE HELD OVER THE STEP
  // One unit sample serves whichever resistor conducts, because the control never closes the two
  // branches together.
  real vn_ota;     // volts
  real unit_r;     // unit Gaussian
  integer seed;    // both samples come from one sequence

  assign CMP = EN & level;

  // BLOCK CURVES
  function real lerp(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Linear in dB between the six levels, and down to 0 dB at either rail (assumed).
  function real ota_gain(input real v);
    real db;
    if (v <= 0.0)     db = 0.0;
    else if (v < 0.1) db = lerp(v, 0.0, 0.1, 0.0, A_DB_0V1);
    else if (v < 0.2) db = lerp(v, 0.1, 0.2, A_DB_0V1, A_DB_0V2);
    else if (v < 0.3) db = lerp(v, 0.2, 0.3, A_DB_0V2, A_DB_0V3);
    else if (v < 0.5) db = lerp(v, 0.3, 0.5, A_DB_0V3, A_DB_0V5);
    else if (v < 0.9) db = lerp(v, 0.5, 0.9, A_DB_0V5, A_DB_0V9);
    else if (v < 1.3) db = lerp(v, 0.9, 1.3, A_DB_0V9, A_DB_1V3);
    else if (v < VDD) db = lerp(v, 1.3, VDD, A_DB_1V3, 0.0);
    else              db = 0.0;
    return 10.0 ** (db / 20.0);
  endfunction

  // Linear in VIN between the five levels, flat outside.
  function real ron_input(input real v, input real r_0v925, input real r_1v1, input real r_1v3,
                          input real r_1v5, input real r_1v7);
    if (v <= 0.925) return r_0v925;
    if (v < 1.1)    return lerp(v, 0.925, 1.1, r_0v925, r_1v1);
    if (v < 1.3)    return lerp(v, 1.1, 1.3, r_1v1, r_1v3);
    if (v < 1.5)    return lerp(v, 1.3, 1.5, r_1v3, r_1v5);
    if (v < 1.7)    return lerp(v, 1.5, 1.7, r_1v5, r_1v7);
    return r_1v7;
  endfunction

  // Linear in VIN between the three levels, flat outside.
  function real phase_charge(input real v, input real q_0v925, input real q_1v3, input real q_1v675);
    if (v <= 0.925) return q_0v925;
    if (v < 1.3)    return lerp(v, 0.925, 1.3, q_0v925, q_1v3);
    if (v < 1.675)  return lerp(v, 1.3, 1.675, q_1v3, q_1v675);
    return q_1v675;
  endfunction

  function real cmp_delay(input real slope);
    if (slope < SLOPE_MIN) slope = SLOPE_MIN;
    return TD8 * (slope / SLOPE8) ** (-K_DELAY);
  endfunction

  // BRANCH SOURCES
  // The closed switches of a branch seen as one Thevenin source (VIN, VCM and VREFN each behind
  // RSRC). The zero path is the input path's copy, so it takes the input path's resistance at VCM.
  task thevenin(input logic in_on, input logic zero_on, input logic ref_on, input logic ped_on,
                input real ron_in, input real ron_zero, input real ron_ref, input real r,
                output logic on, output real v_th, output real r_path);
    real g_in, g_zero, g_ref, g_ped;
    g_in   = in_on   ? 1.0 / (ron_in + RSRC)   : 0.0;
    g_zero = zero_on ? 1.0 / (ron_zero + RSRC) : 0.0;
    g_ref  = ref_on  ? 1.0 / (ron_ref + RSRC)  : 0.0;
    g_ped  = ped_on  ? 1.0 / RON_PED           : 0.0;
    on     = in_on | zero_on | ref_on | ped_on;
    v_th   = on ? (g_in * VIN + g_zero * VCM + g_ref * VREFN + g_ped * VDDA)
                  / (g_in + g_zero + g_ref + g_ped) : 0.0;
    r_path = on ? r + 1.0 / (g_in + g_zero + g_ref + g_ped) : r;
  endtask

  // Each S_in edge adds its charge, taken as V(VOUT) - V(SUM) = -v_cap. A step across the
  // comparator's threshold is a crossing at the edge, with the delay at the step's rate over one
  // solver step, since advance() finds only crossings inside a step.
  task step_phase_charge();
    real dv, x;
    if (!en_q) return;
    dv = 0.0;
    if (S_IN8 !== in8_q)
      dv = S_IN8 ? phase_charge(VIN, Q_START8_0V925, Q_START8_1V3, Q_START8_1V675)
                 : phase_charge(VIN, Q_END8_0V925, Q_END8_1V3, Q_END8_1V675);
    if (S_IN10 !== in10_q)
      dv = dv + (S_IN10 ? phase_charge(VIN, Q_START10_0V925, Q_START10_1V3, Q_START10_1V675)
                        : phase_charge(VIN, Q_END10_0V925, Q_END10_1V3, Q_END10_1V675));
    if (S_Z8 !== z8_q)   dv = dv + (S_Z8 ? Q_ZSTART8 : Q_ZEND8);
    if (S_Z10 !== z10_q) dv = dv + (S_Z10 ? Q_ZSTART10 : Q_ZEND10);
    if (dv == 0.0) return;
    dv = dv / C_INT;
    v_cap = v_cap - dv;
    x = -v_cap - VOS_CMP;
    if ((x > 0.0 && !above) || (x < 0.0 && above)) begin
      above = x > 0.0;
      schedule_level(above, cmp_delay((dv > 0.0 ? dv : -dv) / DT));
    end
  endtask

  task hold_inputs();
    en_q   = EN;
    rst_q  = S_RST;
    in8_q  = S_IN8;
    in10_q = S_IN10;
    z8_q   = S_Z8;
    z10_q  = S_Z10;
    vcm_q  = VCM;
    thevenin(S_IN8 & S_INR8, S_Z8 & S_INR8, S_REF8, S_PED8,
             ron_input(VIN, RON_IN8_0V925, RON_IN8_1V1, RON_IN8_1V3, RON_IN8_1V5, RON_IN8_1V7),
             ron_input(VCM, RON_IN8_0V925, RON_IN8_1V1, RON_IN8_1V3, RON_IN8_1V5, RON_IN8_1V7),
             RON_REF8, R8, on_8, v_th_8, r_path_8);
    thevenin(S_IN10 & S_INR10, S_Z10 & S_INR10, S_REF10, S_PED10,
             ron_input(VIN, RON_IN10_0V925, RON_IN10_1V1, RON_IN10_1V3, RON_IN10_1V5, RON_IN10_1V7),
             ron_input(VCM, RON_IN10_0V925, RON_IN10_1V1, RON_IN10_1V3, RON_IN10_1V5, RON_IN10_1V7),
             RON_REF10, R10, on_10, v_th_10, r_path_10);
  endtask

  // COMPARATOR OUTPUT
  // A later crossing takes over a change still in flight (inertial delay). A change already due
  // when its crossing is found means DT is longer than the comparator delay, and the run stops.
  task automatic schedule_level(input logic value, input real delay_s);
    int unsigned mine;
    if (delay_s < 0.0) begin
      $display("FAIL invslope_model: comparator change %.3g s overdue, DT %.3g s is too long",
               -delay_s, DT);
      $fatal(1, "DT longer than the comparator delay");
    end
    ticket++;
    mine = ticket;
    fork
      begin
        #(delay_s / NS);
        if (ticket == mine) level = value;
      end
    join_none
  endtask

  // CONTINUOUS-TIME UPDATE
  // Each state takes the exact solution of its own equation over the step. The branch currents
  // take V(SUM) from the start of the step, which is safe because they couple to it through
  // 10 Mohm.

  // Branch lag: TLAG di/dt = i_target - i, with the charge it delivers over the step.
  task lag_step(inout real i, input real i_target, input real tau, input real h, inout real q);
    real e;
    e = tau > 0.0 ? $exp(-h / tau) : 0.0;
    q = q + h * i_target + (i - i_target) * tau * (1.0 - e);
    i = i_target + (i - i_target) * e;
    if (i_target == 0.0 && i < I_NEGLIGIBLE && i > -I_NEGLIGIBLE) i = 0.0;
  endtask

  task advance(input real t_now);
    real h, v_sum, q, v_cap_old, e, a, k, u_old, u_new, z, x_old, x_new, t_cross, slope;

    h = t_now - t_last;
    if (h <= 0.0) return;
    t_last = t_now;
    if (!en_q) return;

    // branch currents into SUM
    v_sum = v_out + v_cap;
    q = 0.0;
    if (on_8 || i_8 != 0.0)
      lag_step(i_8, on_8 ? (v_th_8 + SIGMA_R8 * unit_r - v_sum) / r_path_8 : 0.0, TLAG8, h, q);
    if (on_10 || i_10 != 0.0)
      lag_step(i_10, on_10 ? (v_th_10 + SIGMA_R10 * unit_r - v_sum) / r_path_10 : 0.0, TLAG10, h,
               q);

    // C_int: C_INT d(V(SUM) - V(VOUT))/dt = i_8 + i_10 + (V(VOUT) - V(SUM)) / RON_RST
    v_cap_old = v_cap;
    if (rst_q) begin
      e = $exp(-h / TAU_RST);
      v_cap = v_cap * e + q / C_INT * (1.0 - e) * TAU_RST / h;
    end else begin
      v_cap = v_cap + q / C_INT;
    end

    // OTA: dV(VOUT)/dt = wu [(VCM + VOS_OTA + vn - V(SUM)) - (V(VOUT) - VCM) / A(V(VOUT))].
    // With V(SUM) = V(VOUT) + v_cap it relaxes at wu / k towards
    // u = VCM + k (VOS_OTA + vn - v_cap), k = A / (1 + A), and u moves linearly over the step.
    a     = ota_gain(v_out);
    k     = a / (1.0 + a);
    u_old = vcm_q + k * (VOS_OTA + vn_ota - v_cap_old);
    u_new = vcm_q + k * (VOS_OTA + vn_ota - v_cap);
    z     = OMEGA_U * h / k;
    e     = $exp(-z);
    v_out = u_new + (v_out - u_old) * e - (u_new - u_old) * (1.0 - e) / z;
    if (v_out < 0.0) v_out = 0.0;
    if (v_out > VDD) v_out = VDD;

    // comparator input VOUT - SUM - VOS_CMP through zero, placed by linear interpolation
    x_old = -v_cap_old - VOS_CMP;
    x_new = -v_cap - VOS_CMP;
    if ((x_new > 0.0 && !above) || (x_new < 0.0 && above)) begin
      above   = x_new > 0.0;
      t_cross = t_now - h + h * x_old / (x_old - x_new);
      t_cross_q = t_cross;
      slope   = (x_new > x_old ? x_new - x_old : x_old - x_new) / h;
      schedule_level(above, t_cross + cmp_delay(slope) - t_now);
    end
  endtask

  // $dist_normal returns integers, so it draws with a spread of 1e6 and is scaled down.
  task draw_noise();
    if (NOISE == 0) return;
    vn_ota = SIGMA_OTA * $dist_normal(seed, 0, 1000000) * 1e-6;
    unit_r = $dist_normal(seed, 0, 1000000) * 1e-6;
  endtask

  // SIMULATION
  initial begin
    t_last   = 0.0;
    v_cap    = 0.0;
    v_out    = VCM;
    i_8      = 0.0;
    i_10     = 0.0;
    vn_ota   = 0.0;
    unit_r   = 0.0;
    seed     = SEED;
    ticket   = 0;
    above    = -VOS_CMP > 0.0;
    t_cross_q = 0.0;
    level    = above;
    hold_inputs();
    forever begin
      #(DT / NS);
      advance($realtime * NS);
      draw_noise();
    end
  end

  // The state is solved up to each input change with the inputs held before it.
  always @(VIN or VCM or VREFN or VDDA or EN or S_RST or S_IN8 or S_INR8 or S_Z8 or S_REF8 or S_PED8
           or S_IN10 or S_INR10 or S_Z10 or S_REF10 or S_PED10) begin
    advance($realtime * NS);
    step_phase_charge();
    hold_inputs();
  end
endmodule

// Self-checking bench of the control around the real-number model; prints failures and x_outputs.
`timescale 1ns / 1ps
module invslope_ctrl_tb;
  localparam real T = 1000.0;  // 1 MHz

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0, AZ = 1'b0;
  logic CMP;
  logic S_RST, S_IN8, S_INR8, S_Z8, S_REF8, S_PED8, S_IN10, S_INR10, S_Z10, S_REF10, S_PED10;
  logic DONE, BUSY, OVR, UNR;
  logic [9:0] CODE;

  invslope_ctrl dut (.*);

  // ---- the analog part: the real-number model at its typical parameters ----
  // The count's edges (codes 2^N - 2 to 2^N, a comparator up k cycles early) are placed by a timed
  // comparator edge instead, because an input that lands on a given count depends on the model's
  // delays to a fraction of a count.
  real VIN = 0.9, VCM = 0.9, VREFN = 0.1, VDDA = 1.8;
  logic cmp_model, cmp_timed = 1'b0;
  bit   use_model = 1'b1;
  assign CMP = use_model ? cmp_model : cmp_timed;

  invslope_model analog (.VIN, .VCM, .VREFN, .VDDA, .EN, .S_RST, .S_IN8, .S_INR8, .S_Z8, .S_REF8,
                         .S_PED8, .S_IN10, .S_INR10, .S_Z10, .S_REF10, .S_PED10, .CMP(cmp_model));

  always #(T / 2) CLK = ~CLK;

  int failures = 0;
  int x_max = 0;
  int n_checks = 0;

  // edges of the registers' clock behind the clock gate
  int gate_edges = 0;
  always @(dut.gclk) gate_edges++;

  wire ref_any = S_REF8 | S_REF10;
  wire in_any  = S_INR8 | S_INR10;
  wire ped_any = S_PED8 | S_PED10;

  // ---- timed comparator edge ----
  // In DEINTEGRATE it rises (c + D - 2 + 0.25) periods after S_REF closes, c the ideal code in
  // counts (the 2 is the synchroniser and counting convention); for under-range it rises k cycles
  // before DEINTEGRATE instead. In an AZ reading the zero half's raw count n_zero and the input
  // half's n_input are placed the same way, without D; a negative n_zero never trips.
  real c_target = 0.0;
  real n_zero = 0.0, n_input = 0.0;
  int  unr_k    = -1;
  real t_ref    = 0.0;
  bit  cmp_model_on = 1'b1;  // off while a test drives the state itself

  function automatic real delta_for(input logic m);
    return (m ? real'(dut.D10) : real'(dut.D8)) - 2.0 + 0.25;
  endfunction

  function automatic real target_for();
    if (!dut.az_q) return c_target + delta_for(dut.mode_q);
    if (dut.zero_q) return n_zero < 0.0 ? 1.0e9 : n_zero - 2.0 + 0.25;
    return n_input - 2.0 + 0.25;
  endfunction

  always @(posedge ref_any) t_ref = $realtime;

  always #5 begin
    if (cmp_model_on) begin
      if (S_RST) cmp_timed = 1'b0;
      else if (ref_any && unr_k < 0 && ($realtime - t_ref) >= target_for() * T)
        cmp_timed = 1'b1;
    end
  end

  // Under-range: count INTEGRATE cycles and raise CMP k cycles (plus a quarter) before its end.
  int in_cycles = 0;
  always @(posedge CLK) begin
    if (in_any) in_cycles <= in_cycles + 1;
    else        in_cycles <= 0;
  end
  always @(negedge CLK) begin
    if (cmp_model_on && unr_k >= 0 && in_any) begin
      int n;
      n = dut.mode_q ? 1024 : 256;
      if (in_cycles == n - unr_k - 1) begin
        #(T / 4);
        cmp_timed = 1'b1;
      end
    end
  end

  // ---- monitors ----
  // S_in, S_ref, S_ped and the zero switch of either mode, at most one on; S_ped never with an
  // R-side half (VDDA would reach VIN or VCM)
  function automatic bit phases_exclusive();
    int on;
    on = S_IN8 + S_Z8 + S_REF8 + S_PED8 + S_IN10 + S_Z10 + S_REF10 + S_PED10;
    return on <= 1 && !(ped_any && in_any) && !(S_INR8 && S_INR10) &&
           !(S_IN8 && !S_INR8) && !(S_Z8 && !S_INR8) && !(S_IN10 && !S_INR10) && !(S_Z10 && !S_INR10);
  endfunction

  always @(S_IN8 or S_INR8 or S_Z8 or S_REF8 or S_PED8 or S_IN10 or S_INR10 or S_Z10 or S_REF10 or
           S_PED10) begin
    #0;
    if (!phases_exclusive()) begin
      failures++;
      $display("FAIL overlap: switches on together at %0t (IN %b%b Z %b%b REF %b%b PED %b%b INR %b%b)",
               $time, S_IN8, S_IN10, S_Z8, S_Z10, S_REF8, S_REF10, S_PED8, S_PED10, S_INR8, S_INR10);
    end
  end

  task automatic count_x(input string where);
    int nx = 0;
    logic [24:0] outs;
    outs = {S_RST, S_IN8, S_INR8, S_Z8, S_REF8, S_PED8, S_IN10, S_INR10, S_Z10, S_REF10, S_PED10,
            CODE, DONE, BUSY, OVR, UNR};
    for (int i = 0; i < 25; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) nx++;
    if (nx > x_max) x_max = nx;
    if (nx > 0) $display("unknown outputs (%0d) %s at %0t", nx, where, $time);
  endtask

  always @(posedge CLK) if (RST_N) count_x("after reset");

  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // Drive START high for one cycle, changing inputs at the falling edge.
  task automatic pulse_start(input logic m, input logic a = 1'b0);
    @(negedge CLK);
    MODE  = m;
    AZ    = a;
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;
  endtask

  // Wait for DONE within a cycle budget; returns 1 if it came.
  task automatic wait_done(input int budget, output bit came);
    came = 1'b0;
    for (int i = 0; i < budget; i++) begin
      @(posedge CLK);
      #1;
      if (DONE) begin
        came = 1'b1;
        break;
      end
    end
  endtask

  task automatic convert(input logic m, input real c, input int exp_code, input bit exp_ovr,
                         input bit exp_unr, input string name);
    bit came;
    c_target = c;
    pulse_start(m);
    check(BUSY === 1'b1, {name, ": BUSY after START"});
    wait_done(3000, came);
    check(came, {name, ": DONE came"});
    if (came) begin
      check(CODE === 10'(exp_code), $sformatf("%s: CODE %0d, expected %0d", name, CODE, exp_code));
      check(OVR === exp_ovr, $sformatf("%s: OVR %0b, expected %0b", name, OVR, exp_ovr));
      check(UNR === exp_unr, $sformatf("%s: UNR %0b, expected %0b", name, UNR, exp_unr));
    end
    cycles(2);
    check(BUSY === 1'b0, {name, ": BUSY low after DONE"});
  endtask

  // Wake the converter: EN high, WAKE runs out.
  task automatic wake();
    @(negedge CLK);
    EN = 1'b1;
    cycles(140);
  endtask

  // Convert an input through the model: the code within `bound` of the ideal 2^N (VIN - VCM) / 0.8
  // V, clamped to 0 .. 2^N - 1, and the flags as expected.
  task automatic convert_v(input logic m, input real vin, input int bound, input bit exp_ovr,
                           input bit exp_unr, input string name);
    bit came;
    real ideal;
    int n, err;
    n = m ? 1024 : 256;
    ideal = n * (vin - 0.9) / 0.8;
    if (ideal < 0.0) ideal = 0.0;
    if (ideal > n - 1) ideal = n - 1;
    @(negedge CLK);
    VIN = vin;
    pulse_start(m);
    check(BUSY === 1'b1, {name, ": BUSY after START"});
    wait_done(3000, came);
    check(came, {name, ": DONE came"});
    if (came) begin
      err = int'(CODE) - $rtoi(ideal + 0.5);
      check(err <= bound && err >= -bound,
            $sformatf("%s: CODE %0d, ideal %.2f, bound %0d", name, CODE, ideal, bound));
      check(OVR === exp_ovr, $sformatf("%s: OVR %0b, expected %0b", name, OVR, exp_ovr));
      check(UNR === exp_unr, $sformatf("%s: UNR %0b, expected %0b", name, UNR, exp_unr));
    end
    cycles(2);
    check(BUSY === 1'b0, {name, ": BUSY low after DONE"});
  endtask

  // An AZ reading through the model: one BUSY over both halves, one DONE, the code within `bound`
  // of the ideal as convert_v has it.
  task automatic convert_az_v(input logic m, input real vin, input int bound, input bit exp_ovr,
                              input bit exp_unr, input string name);
    bit came;
    real ideal;
    int n, err, dones;
    n = m ? 1024 : 256;
    ideal = n * (vin - 0.9) / 0.8;
    if (ideal < 0.0) ideal = 0.0;
    if (ideal > n - 1) ideal = n - 1;
    @(negedge CLK);
    VIN = vin;
    pulse_start(m, 1'b1);
    check(BUSY === 1'b1, {name, ": BUSY after START"});
    dones = 0;
    came = 1'b0;
    for (int i = 0; i < 6000; i++) begin
      @(posedge CLK);
      #1;
      check(BUSY === 1'b1 || DONE === 1'b1, {name, ": BUSY high over both halves"});
      if (DONE) begin
        came = 1'b1;
        break;
      end
    end
    check(came, {name, ": DONE came"});
    if (came) begin
      err = int'(CODE) - $rtoi(ideal + 0.5);
      check(err <= bound && err >= -bound,
            $sformatf("%s: CODE %0d, ideal %.2f, bound %0d", name, CODE, ideal, bound));
      check(OVR === exp_ovr, $sformatf("%s: OVR %0b, expected %0b", name, OVR, exp_ovr));
      check(UNR === exp_unr, $sformatf("%s: UNR %0b, expected %0b", name, UNR, exp_unr));
    end
    cycles(2);
    check(BUSY === 1'b0 && DONE === 1'b0, {name, ": BUSY low after one DONE"});
  endtask

  // An AZ reading with the timed comparator: raw counts nz and ni (nz < 0: the zero half never
  // trips).
  task automatic convert_az(input logic m, input real nz, input real ni, input int exp_code,
                            input bit exp_ovr, input bit exp_unr, input string name);
    bit came;
    n_zero = nz;
    n_input = ni;
    pulse_start(m, 1'b1);
    wait_done(6000, came);
    check(came, {name, ": DONE came"});
    if (came) begin
      check(CODE === 10'(exp_code), $sformatf("%s: CODE %0d, expected %0d", name, CODE, exp_code));
      check(OVR === exp_ovr, $sformatf("%s: OVR %0b, expected %0b", name, OVR, exp_ovr));
      check(UNR === exp_unr, $sformatf("%s: UNR %0b, expected %0b", name, UNR, exp_unr));
    end
    cycles(2);
    check(BUSY === 1'b0, {name, ": BUSY low after DONE"});
  endtask

  // code bounds around the model: 1 LSB at 8 bits, 2 LSB at 10 bits
  localparam int B8 = 1, B10 = 2;

  function automatic real vin_of(input int n, input real code);
    return 0.9 + 0.8 * code / n;
  endfunction

  int t_en, t_in;
  bit came;

  initial begin
    // ---- reset test: every output known while RST_N is low and after it rises ----
    #(T * 2.3);
    count_x("in reset");
    check(S_RST === 1'b1 && !in_any && !ref_any, "reset: only S_RST closed");
    @(negedge CLK);
    RST_N = 1'b1;
    cycles(3);
    count_x("after release");

    // ---- clock gate: the reset released with EN low, then the clock stopped ----
    check(dut.rst_n_i === 1'b1, "clock gate: reset released with EN low");
    gate_edges = 0;
    cycles(100);
    check(gate_edges == 0,
          $sformatf("clock gate: %0d register clock edges after release, EN low", gate_edges));

    // ---- R5: START with EN low is ignored ----
    pulse_start(1'b0);
    cycles(300);
    check(BUSY === 1'b0 && DONE === 1'b0, "R5: START with EN low does nothing");

    wake();

    // ---- fixed inputs through the model, both modes ----
    convert_v(1'b0, vin_of(256, 8),    B8,  0, 0, "model 8-bit 1/32 FS");
    convert_v(1'b0, vin_of(256, 128),  B8,  0, 0, "model 8-bit 1/2 FS");
    convert_v(1'b0, vin_of(256, 248),  B8,  0, 0, "model 8-bit 31/32 FS");
    convert_v(1'b1, vin_of(1024, 32),  B10, 0, 0, "model 10-bit 1/32 FS");
    convert_v(1'b1, vin_of(1024, 512), B10, 0, 0, "model 10-bit 1/2 FS");
    convert_v(1'b1, vin_of(1024, 992), B10, 0, 0, "model 10-bit 31/32 FS");

    // ---- ramps through the model ----
    for (int k = 0; k < 32; k++)
      convert_v(1'b0, vin_of(256, 8 * k + 3.3), B8, 0, 0, $sformatf("model 8-bit ramp %0d", k));
    for (int k = 0; k < 16; k++)
      convert_v(1'b1, vin_of(1024, 64 * k + 21.7), B10, 0, 0, $sformatf("model 10-bit ramp %0d", k));

    // ---- R4 and R6 through the model: over and under the range ----
    convert_v(1'b0, vin_of(256, 1.1 * 256),   0, 1, 0, "model R4 8-bit 1.1 FS");
    convert_v(1'b1, vin_of(1024, 1.1 * 1024), 0, 1, 0, "model R4 10-bit 1.1 FS");
    convert_v(1'b0, 0.89, 0, 0, 1, "model R6 8-bit 10 mV under VCM");
    convert_v(1'b1, 0.89, 0, 0, 1, "model R6 10-bit 10 mV under VCM");

    // ---- MODE changes between conversions ----
    convert_v(1'b0, vin_of(256, 77.4),  B8,  0, 0, "model MODE 8 after 10");
    convert_v(1'b1, vin_of(1024, 700),  B10, 0, 0, "model MODE 10 after 8");
    convert_v(1'b0, vin_of(256, 200.6), B8,  0, 0, "model MODE 8 after 10, again");

    // ---- AZ readings through the model, both modes ----
    convert_az_v(1'b0, vin_of(256, 8.25),    B8,  0, 0, "model AZ 8-bit 1/32 FS");
    convert_az_v(1'b0, vin_of(256, 128.25),  B8,  0, 0, "model AZ 8-bit 1/2 FS");
    convert_az_v(1'b0, vin_of(256, 247.75),  B8,  0, 0, "model AZ 8-bit 31/32 FS");
    convert_az_v(1'b1, vin_of(1024, 4.25),   B10, 0, 0, "model AZ 10-bit 1/256 FS");
    convert_az_v(1'b1, vin_of(1024, 512.25), B10, 0, 0, "model AZ 10-bit 1/2 FS");
    convert_az_v(1'b1, vin_of(1024, 991.75), B10, 0, 0, "model AZ 10-bit 31/32 FS");
    convert_az_v(1'b0, 0.89, 0, 0, 1, "model AZ 8-bit 10 mV under VCM");
    convert_az_v(1'b1, vin_of(1024, 1.1 * 1024), 0, 1, 0, "model AZ 10-bit 1.1 FS");

    // ---- MODE and AZ changing between conversions ----
    convert_v(1'b1, vin_of(1024, 300.4), B10, 0, 0, "model AZ 0 after AZ 1");
    convert_az_v(1'b0, vin_of(256, 90.3), B8, 0, 0, "model AZ 1, 8-bit, after 10-bit AZ 0");
    convert_az_v(1'b1, vin_of(1024, 611.6), B10, 0, 0, "model AZ 1, 10-bit, after 8-bit AZ 1");
    convert_v(1'b0, vin_of(256, 33.3), B8, 0, 0, "model AZ 0, 8-bit, after 10-bit AZ 1");
    check(S_PED8 === 1'b0 && S_Z8 === 1'b0, "AZ 0 after AZ 1: no pedestal or zero switch left on");

    // ---- AZ: EN falling in the zero half and in the input half ----
    for (int half = 0; half < 2; half++) begin
      @(negedge CLK);
      VIN = vin_of(256, 100);
      pulse_start(1'b0, 1'b1);
      if (half == 0) wait (S_Z8);
      else begin
        wait (S_IN8);
      end
      cycles(20);
      @(negedge CLK);
      EN = 1'b0;
      #1;
      check(!in_any && !ref_any && !ped_any && S_RST === 1'b1,
            $sformatf("AZ EN low in half %0d: every switch but S_RST open at once", half));
      cycles(2);
      check(BUSY === 1'b0, $sformatf("AZ EN low in half %0d: BUSY low", half));
      wait_done(3000, came);
      check(!came, $sformatf("AZ EN low in half %0d: no DONE", half));
      @(negedge CLK);
      EN = 1'b1;
      cycles(140);
    end

    // ---- AZ: a START during the pair is ignored ----
    @(negedge CLK);
    VIN = vin_of(256, 40.25);
    pulse_start(1'b0, 1'b1);
    cycles(300);
    pulse_start(1'b1, 1'b0);
    wait (S_IN8);
    pulse_start(1'b1, 1'b1);
    wait_done(3000, came);
    check(came && CODE >= 10'd39 && CODE <= 10'd41 && !OVR && !UNR,
          $sformatf("AZ START during the pair: the pair's own result (CODE %0d)", CODE));
    wait_done(3000, came);
    check(!came, "AZ START during the pair: ignored");

    // ---- R10: START in DONE is held and run next, BUSY stays high; VIN moves in DONE ----
    @(negedge CLK);
    VIN = vin_of(256, 60);
    pulse_start(1'b0);
    wait_done(3000, came);
    check(came && CODE === 10'd60, $sformatf("R10 DONE: first conversion (came %0b CODE %0d)", came, CODE));
    START = 1'b1; MODE = 1'b0;
    VIN = vin_of(256, 170);
    @(posedge CLK);   // the edge that ends DONE samples it
    @(negedge CLK);
    START = 1'b0;
    cycles(1);
    check(BUSY === 1'b1, "R10 DONE: BUSY stays high for the held START");
    wait_done(3000, came);
    check(came && CODE >= 10'd169 && CODE <= 10'd171,
          $sformatf("R10 DONE: held START converted (came %0b CODE %0d)", came, CODE));
    cycles(2);

    // ---- R5: EN falling mid-conversion ----
    @(negedge CLK);
    VIN = vin_of(256, 100);
    pulse_start(1'b0);
    wait (in_any);
    cycles(50);
    @(negedge CLK);
    EN = 1'b0;
    #1;
    check(!in_any && !ref_any && S_RST === 1'b1, "R5: EN low opens S_IN and S_REF at once");
    cycles(2);
    check(BUSY === 1'b0, "R5: BUSY low after EN fell");
    wait_done(2000, came);
    check(!came, "R5: no DONE after EN fell");

    // ---- R7, R10: START in WAKE is held and run after WAKE, in its own MODE ----
    @(negedge CLK);
    EN = 1'b1;
    VIN = vin_of(1024, 360);
    cycles(40);
    pulse_start(1'b1);
    check(BUSY === 1'b1, "R10 WAKE: BUSY after START in WAKE");
    wait_done(3000, came);
    check(came && CODE >= 10'd358 && CODE <= 10'd362 && !OVR && !UNR,
          $sformatf("R10 WAKE: held START converted in 10-bit mode (CODE %0d)", CODE));
    cycles(2);

    // ---- EN rising and START at the same edge: WAKE runs whole, START held with its MODE ----
    @(negedge CLK);
    EN = 1'b0;
    cycles(5);
    @(negedge CLK);
    VIN = vin_of(1024, 500);
    EN = 1'b1; START = 1'b1; MODE = 1'b1;
    t_en = $rtoi($realtime / T);
    @(negedge CLK);
    START = 1'b0; MODE = 1'b0;
    check(BUSY === 1'b1, "EN+START: BUSY");
    wait (in_any);
    t_in = $rtoi($realtime / T);
    check(S_IN10 === 1'b1, "EN+START: held MODE (10-bit) used");
    check(t_in - t_en >= 256, $sformatf("EN+START: WAKE + RESET of 256 cycles (saw %0d)", t_in - t_en));
    wait_done(3000, came);
    check(came && CODE >= 10'd498 && CODE <= 10'd502,
          $sformatf("EN+START: converted after WAKE (CODE %0d)", CODE));
    cycles(2);

    // ---- a START while a conversion runs is ignored ----
    @(negedge CLK);
    VIN = vin_of(256, 30);
    pulse_start(1'b0);
    cycles(200);
    pulse_start(1'b1);
    wait_done(3000, came);
    check(came && CODE >= 10'd29 && CODE <= 10'd31, "START during a conversion: first result");
    wait_done(1500, came);
    check(!came, "START during a conversion: ignored");

    // ---- clock gate: EN low stops the registers' clock once the state is cleared, a START with EN
    // low leaves it stopped, and EN rising runs WAKE and a conversion ----
    @(negedge CLK);
    EN = 1'b0;
    cycles(2);
    check(dut.st === 7'b1 && dut.awake === 1'b0 && dut.pend === 1'b0 && BUSY === 1'b0,
          "clock gate: state cleared after EN fell");
    gate_edges = 0;
    cycles(1000);
    pulse_start(1'b1);
    cycles(100);
    check(gate_edges == 0,
          $sformatf("clock gate: %0d register clock edges with EN low", gate_edges));
    check(BUSY === 1'b0 && dut.pend === 1'b0, "clock gate: START with EN low held nothing");
    @(negedge CLK);
    EN = 1'b1;
    cycles(2);
    check(dut.st === 7'b10, "clock gate: WAKE follows EN rising");
    cycles(130);
    check(gate_edges >= 2 * 130,
          $sformatf("clock gate: %0d register clock edges through WAKE", gate_edges));
    check(dut.awake === 1'b1 && dut.st === 7'b1, "clock gate: WAKE ran out");
    convert_v(1'b0, vin_of(256, 128), B8, 0, 0, "clock gate: conversion after EN rose");

    // ---- edges of the count, timed comparator ----
    use_model = 1'b0;
    convert(1'b0, 100.1, 100, 0, 0, "8-bit 100.1 (+0.25) rounds down");
    convert(1'b0, 100.3, 101, 0, 0, "8-bit 100.3 (+0.25) rounds up");
    convert(1'b0, 254.0,  254,  0, 0, "8-bit code 2^N-2");
    convert(1'b0, 255.0,  255,  0, 0, "8-bit code 2^N-1");
    convert(1'b0, 256.0,  255,  1, 0, "8-bit code 2^N is OVR");
    convert(1'b1, 1022.0, 1022, 0, 0, "10-bit code 2^N-2");
    convert(1'b1, 1023.0, 1023, 0, 0, "10-bit code 2^N-1");
    convert(1'b1, 1024.0, 1023, 1, 0, "10-bit code 2^N is OVR");
    convert(1'b0, 1.05 * 256,  255,  1, 0, "R4 8-bit 1.05 FS");
    convert(1'b0, 1.2 * 256,   255,  1, 0, "R4 8-bit 1.2 FS (no trip)");
    convert(1'b1, 1.05 * 1024, 1023, 1, 0, "R4 10-bit 1.05 FS");
    convert(1'b1, 1.2 * 1024,  1023, 1, 0, "R4 10-bit 1.2 FS (no trip)");
    for (int k = 3; k >= 0; k--) begin
      unr_k = k;
      convert(1'b0, 0.0, 0, 0, 1, $sformatf("R6 8-bit CMP up %0d cycles early", k));
      convert(1'b1, 0.0, 0, 0, 1, $sformatf("R6 10-bit CMP up %0d cycles early", k));
    end
    unr_k = -1;
    convert(1'b0, 0.0, 0, 0, 0, "8-bit zero input: code 0, no wrap");

    // ---- AZ with the timed comparator: the difference, its flags, the zero half's bounds ----
    convert_az(1'b0, 12.0, 112.0, 100, 0, 0, "AZ 8-bit difference 100");
    convert_az(1'b1, 87.0, 587.0, 500, 0, 0, "AZ 10-bit difference 500");
    convert_az(1'b0, 12.0, 12.0, 0, 0, 0, "AZ 8-bit difference 0");
    convert_az(1'b0, 12.0, 11.0, 0, 0, 1, "AZ 8-bit negative result is UNR");
    convert_az(1'b1, 87.0, 80.0, 0, 0, 1, "AZ 10-bit negative result is UNR");
    convert_az(1'b0, 12.0, 12.0 + 255.0, 255, 0, 0, "AZ 8-bit difference 2^N-1");
    convert_az(1'b0, 12.0, 12.0 + 256.0, 255, 1, 0, "AZ 8-bit difference 2^N is OVR");
    convert_az(1'b1, 87.0, 87.0 + 1023.0, 1023, 0, 0, "AZ 10-bit difference 2^N-1");
    convert_az(1'b1, 87.0, 87.0 + 1024.0, 1023, 1, 0, "AZ 10-bit difference 2^N is OVR");
    convert_az(1'b1, 87.0, 87.0 + 1.3 * 1024, 1023, 1, 0, "AZ 10-bit input half times out");
    convert_az(1'b0, real'(dut.ZMIN8) - 1.0, 100.0, 0, 1, 1, "AZ 8-bit zero half trips early");
    convert_az(1'b1, real'(dut.ZMIN10) - 1.0, 300.0, 0, 1, 1, "AZ 10-bit zero half trips early");
    convert_az(1'b0, real'(dut.ZMIN8), real'(dut.ZMIN8) + 7.0, 7, 0, 0, "AZ 8-bit zero at ZMIN");
    convert_az(1'b0, -1.0, 100.0, 0, 1, 1, "AZ 8-bit zero half times out");
    convert_az(1'b1, -1.0, 300.0, 0, 1, 1, "AZ 10-bit zero half times out");

    // ---- phases exclusive from any register contents ----
    cmp_model_on = 1'b0;
    for (int i = 0; i < 600; i++) begin
      @(negedge CLK);
      dut.st = 7'($urandom);
      dut.ref_neg = 1'($urandom);
      dut.ped_neg = 1'($urandom);
      dut.mode_q = 1'($urandom);
      dut.az_q = 1'($urandom);
      dut.zero_q = 1'($urandom);
      #1;
      check(phases_exclusive(), "random state: S_IN, S_Z, S_REF and S_PED exclusive");
    end
    cycles(3);
    check($onehot(dut.st), "random state: returns to a legal state");

    $display("ran %0d checks", n_checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_max);
    $finish;
  end

  // A hang is a failure, not a silent end.
  initial begin
    #(T * 200000);
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_max);
    $finish;
  end
endmodule

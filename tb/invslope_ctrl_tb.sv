// Self-checking Icarus bench of invslope_ctrl alone (no analog model yet).
//
// The integrator and comparator are stood in for by a timed comparator edge: in DEINTEGRATE the
// comparator rises (c + delta) clock periods after S_REF closes, where c is the ideal code (in counts)
// and delta = D - 2 + 0.25 is a fixed delay whose integer part the control removes (D is the DUT's
// per-mode constant; the 2 is the synchroniser and counting convention, see rtl/invslope_ctrl.sv).
// For the under-range cases the comparator is instead raised k cycles before DEINTEGRATE starts.
//
// Prints, as the sign-off reads them:  failures = N   and   x_outputs = N
// failures counts every failed check; x_outputs is the largest number of output bits seen unknown
// at any sample from the reset test on.
`timescale 1ns / 1ps
module invslope_ctrl_tb;
  localparam real T = 1000.0;  // 1 MHz

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0;
  logic CMP = 1'b0;
  logic S_RST, S_IN8, S_REF8, S_IN10, S_REF10, DONE, BUSY, OVR, UNR;
  logic [9:0] CODE;

  invslope_ctrl dut (.*);

  always #(T / 2) CLK = ~CLK;

  int failures = 0;
  int x_max = 0;
  int n_checks = 0;

  wire ref_any = S_REF8 | S_REF10;
  wire in_any  = S_IN8 | S_IN10;

  // ---- comparator stand-in ----
  real c_target = 0.0;       // ideal code of the present input, in counts
  int  unr_k    = -1;        // >= 0: raise CMP k cycles before DEINTEGRATE instead
  real t_ref    = 0.0;
  bit  cmp_model_on = 1'b1;  // off while a test drives CMP itself

  function automatic real delta_for(input logic m);
    return (m ? real'(dut.D10) : real'(dut.D8)) - 2.0 + 0.25;
  endfunction

  always @(posedge ref_any) t_ref = $realtime;

  always #5 begin
    if (cmp_model_on) begin
      if (S_RST) CMP = 1'b0;
      else if (ref_any && unr_k < 0 &&
               ($realtime - t_ref) >= (c_target + delta_for(dut.mode_q)) * T)
        CMP = 1'b1;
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
        CMP = 1'b1;
      end
    end
  end

  // ---- monitors ----
  always @(S_IN8 or S_IN10 or S_REF8 or S_REF10) begin
    #0;
    if (in_any && ref_any) begin
      failures++;
      $display("FAIL overlap: S_IN and S_REF on together at %0t", $time);
    end
  end

  task automatic count_x(input string where);
    int nx = 0;
    logic [18:0] outs;
    outs = {S_RST, S_IN8, S_REF8, S_IN10, S_REF10, CODE, DONE, BUSY, OVR, UNR};
    for (int i = 0; i < 19; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) nx++;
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
  task automatic pulse_start(input logic m);
    @(negedge CLK);
    MODE  = m;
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

    // ---- R5: START with EN low is ignored ----
    pulse_start(1'b0);
    cycles(300);
    check(BUSY === 1'b0 && DONE === 1'b0, "R5: START with EN low does nothing");

    wake();

    // ---- ordinary conversions, both modes ----
    convert(1'b0, 8.0,   8,   0, 0, "8-bit 1/32 FS");
    convert(1'b0, 128.0, 128, 0, 0, "8-bit 1/2 FS");
    convert(1'b0, 248.0, 248, 0, 0, "8-bit 31/32 FS");
    convert(1'b0, 100.1, 100, 0, 0, "8-bit 100.1 (+0.25) rounds down");
    convert(1'b0, 100.3, 101, 0, 0, "8-bit 100.3 (+0.25) rounds up");
    convert(1'b1, 32.0,  32,  0, 0, "10-bit 1/32 FS");
    convert(1'b1, 992.0, 992, 0, 0, "10-bit 31/32 FS");

    // ---- near full scale: the flag tests the count after D is removed ----
    convert(1'b0, 254.0,  254,  0, 0, "8-bit code 2^N-2");
    convert(1'b0, 255.0,  255,  0, 0, "8-bit code 2^N-1");
    convert(1'b0, 256.0,  255,  1, 0, "8-bit code 2^N is OVR");
    convert(1'b1, 1022.0, 1022, 0, 0, "10-bit code 2^N-2");
    convert(1'b1, 1023.0, 1023, 0, 0, "10-bit code 2^N-1");
    convert(1'b1, 1024.0, 1023, 1, 0, "10-bit code 2^N is OVR");

    // ---- R4: above full scale ----
    convert(1'b0, 1.05 * 256,  255,  1, 0, "R4 8-bit 1.05 FS");
    convert(1'b0, 1.12 * 256,  255,  1, 0, "R4 8-bit 1.12 FS");
    convert(1'b0, 1.2 * 256,   255,  1, 0, "R4 8-bit 1.2 FS (no trip)");
    convert(1'b1, 1.05 * 1024, 1023, 1, 0, "R4 10-bit 1.05 FS");
    convert(1'b1, 1.12 * 1024, 1023, 1, 0, "R4 10-bit 1.12 FS");
    convert(1'b1, 1.2 * 1024,  1023, 1, 0, "R4 10-bit 1.2 FS (no trip)");

    // ---- R6: comparator already past threshold 3, 2, 1, 0 cycles before DEINTEGRATE ----
    for (int k = 3; k >= 0; k--) begin
      unr_k = k;
      convert(1'b0, 0.0, 0, 0, 1, $sformatf("R6 8-bit CMP up %0d cycles early", k));
      convert(1'b1, 0.0, 0, 0, 1, $sformatf("R6 10-bit CMP up %0d cycles early", k));
    end
    unr_k = -1;
    convert(1'b0, 0.0, 0, 0, 0, "8-bit zero input: code 0, no wrap");

    // ---- R10: START in DONE is held and run next; BUSY stays high ----
    c_target = 60.0;
    pulse_start(1'b0);
    wait_done(3000, came);
    check(came, "R10 DONE: first DONE");
    // START in the DONE cycle itself
    START = 1'b1; MODE = 1'b0;
    @(posedge CLK);   // the edge that ends DONE samples it
    @(negedge CLK);
    START = 1'b0;
    c_target = 70.0;
    cycles(1);
    check(BUSY === 1'b1, "R10 DONE: BUSY stays high for the held START");
    wait_done(3000, came);
    check(came && CODE === 10'd70, $sformatf("R10 DONE: held START converted (came %0b CODE %0d)", came, CODE));
    cycles(2);

    // ---- R5: EN falling mid-conversion ----
    c_target = 100.0;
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

    // ---- R10: START in WAKE is held and run after WAKE ----
    @(negedge CLK);
    EN = 1'b1;
    cycles(40);
    c_target = 90.0;
    pulse_start(1'b1);
    check(BUSY === 1'b1, "R10 WAKE: BUSY after START in WAKE");
    wait_done(3000, came);
    check(came && CODE === 10'd90 && !OVR && !UNR, "R10 WAKE: held START converted in 10-bit mode");
    cycles(2);

    // ---- EN rising and START at the same edge: WAKE runs whole, START held with its MODE ----
    @(negedge CLK);
    EN = 1'b0;
    cycles(5);
    @(negedge CLK);
    EN = 1'b1; START = 1'b1; MODE = 1'b1;
    c_target = 500.0;
    t_en = $rtoi($realtime / T);
    @(negedge CLK);
    START = 1'b0; MODE = 1'b0;
    check(BUSY === 1'b1, "EN+START: BUSY");
    wait (in_any);
    t_in = $rtoi($realtime / T);
    check(S_IN10 === 1'b1, "EN+START: held MODE (10-bit) used");
    check(t_in - t_en >= 256, $sformatf("EN+START: WAKE + RESET of 256 cycles (saw %0d)", t_in - t_en));
    wait_done(3000, came);
    check(came && CODE === 10'd500, "EN+START: converted after WAKE");
    cycles(2);

    // ---- a START while a conversion runs is ignored ----
    c_target = 30.0;
    pulse_start(1'b0);
    cycles(200);
    pulse_start(1'b1);
    wait_done(3000, came);
    check(came && CODE === 10'd30, "START during a conversion: first result");
    wait_done(1500, came);
    check(!came, "START during a conversion: ignored");

    // ---- phases exclusive from any register contents ----
    cmp_model_on = 1'b0;
    for (int i = 0; i < 300; i++) begin
      @(negedge CLK);
      dut.st = 6'($urandom);
      dut.ref_neg = 1'($urandom);
      dut.mode_q = 1'($urandom);
      #1;
      check(!(in_any && ref_any), "random state: S_IN and S_REF exclusive");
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
    #(T * 60000);
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_max);
    $finish;
  end
endmodule

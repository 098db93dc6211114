// Gate-level bench of the routed control, dumping two mid-scale conversions, or standby, for power.
`timescale 1ns / 1ps
module invslope_gate_tb;
  localparam real T = 1000.0;  // 1 MHz
  localparam int D8 = 3;
  localparam int D10 = 8;

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0, AZ = 1'b0;
  logic CMP = 1'b0;
  wire S_RST, S_IN8, S_INR8, S_Z8, S_REF8, S_PED8, S_IN10, S_INR10, S_Z10, S_REF10, S_PED10;
  wire DONE, BUSY, OVR, UNR;
  wire [9:0] CODE;

  invslope_ctrl dut (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .START(START), .MODE(MODE), .AZ(AZ), .CMP(CMP),
      .S_RST(S_RST), .S_IN8(S_IN8), .S_INR8(S_INR8), .S_Z8(S_Z8), .S_REF8(S_REF8),
      .S_PED8(S_PED8), .S_IN10(S_IN10), .S_INR10(S_INR10), .S_Z10(S_Z10), .S_REF10(S_REF10),
      .S_PED10(S_PED10), .CODE(CODE), .DONE(DONE), .BUSY(BUSY), .OVR(OVR), .UNR(UNR)
  );

  always #(T / 2) CLK = ~CLK;

  // COMPARATOR
  // CMP rises (code + D - 2 + 0.25) periods after S_REF closes, as a mid-scale input trips it. In
  // an AZ reading the zero half trips after zero_periods.
  real trip_periods = 0.0, zero_periods = 0.0;
  wire ref_any = S_REF8 | S_REF10;
  bit  zero_half = 1'b0;

  always @(posedge ref_any) begin
    #((zero_half ? zero_periods : trip_periods) * T);
    if (ref_any) CMP = 1'b1;
    zero_half = 1'b0;
  end

  always @(posedge S_RST) CMP = 1'b0;

  // CONVERSION
  string vcd_file;
  bit dumping = 1'b0;
  bit standby = 1'b0;

  task automatic convert(input logic mode, input int code, input int delay);
    bit came = 1'b0;
    trip_periods = code + delay - 2 + 0.25;
    @(negedge CLK);
    if (!dumping && !standby) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      dumping = 1'b1;
    end
    MODE  = mode;
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;
    for (int i = 0; i < 3000 && !came; i++) begin
      @(posedge CLK);
      #2;
      came = DONE;
    end
    if (!came) $fatal(1, "mode %0b: DONE never came", mode);
    $display("mode %0b: CODE %0d OVR %0b UNR %0b at %0t", mode, CODE, OVR, UNR, $time);
    if ((^CODE) === 1'bx || CODE > code + 1 || CODE + 1 < code || OVR !== 1'b0 || UNR !== 1'b0)
      $fatal(1, "mode %0b: CODE %0d, expected %0d within 1", mode, CODE, code);
  endtask

  // An AZ reading: the zero half's raw count zero, the input half's zero + code.
  task automatic convert_az(input logic mode, input int zero, input int code);
    bit came = 1'b0;
    zero_periods = zero - 2 + 0.25;
    trip_periods = zero + code - 2 + 0.25;
    zero_half = 1'b1;
    @(negedge CLK);
    MODE  = mode;
    AZ    = 1'b1;
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;
    AZ    = 1'b0;
    for (int i = 0; i < 6000 && !came; i++) begin
      @(posedge CLK);
      #2;
      came = DONE;
    end
    if (!came) $fatal(1, "AZ mode %0b: DONE never came", mode);
    $display("AZ mode %0b: CODE %0d OVR %0b UNR %0b at %0t", mode, CODE, OVR, UNR, $time);
    if (CODE !== 10'(code) || OVR !== 1'b0 || UNR !== 1'b0)
      $fatal(1, "AZ mode %0b: CODE %0d, expected %0d", mode, CODE, code);
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "invslope_gate.vcd";
    standby = $test$plusargs("standby");

    // RESET AND WAKE
    #(T * 2.3);
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    EN = 1'b1;
    repeat (140) @(posedge CLK);

    if (standby) begin
      // STANDBY
      // EN falls after a conversion, and the dump starts once that has cleared the state: 1000
      // cycles of the running clock with EN low.
      convert(1'b0, 128, D8);
      @(negedge CLK);
      EN = 1'b0;
      repeat (3) @(negedge CLK);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      repeat (1000) @(negedge CLK);
      if (S_RST !== 1'b1 || BUSY !== 1'b0 || DONE !== 1'b0
          || (S_IN8 | S_INR8 | S_Z8 | S_REF8 | S_PED8 | S_IN10 | S_INR10 | S_Z10 | S_REF10 | S_PED10)
             !== 1'b0)
        $fatal(1, "standby: the outputs are not those of EN low");
    end else begin
      // AZ READINGS, before the dump
      convert_az(1'b0, 12, 100);
      convert_az(1'b1, 87, 500);

      // DUMP FROM START TO THE SECOND DONE
      convert(1'b0, 128, D8);
      convert(1'b1, 512, D10);
    end
    $dumpflush;
    $display("gate bench passed");
    $finish;
  end
endmodule

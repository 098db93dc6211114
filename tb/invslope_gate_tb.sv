// Gate-level bench of the routed control, dumping two mid-scale conversions, or standby, for power.
`timescale 1ns / 1ps
module invslope_gate_tb;
  localparam real T = 1000.0;  // 1 MHz
  localparam int D8 = 3;
  localparam int D10 = 8;

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0;
  logic CMP = 1'b0;
  wire S_RST, S_IN8, S_REF8, S_IN10, S_REF10, DONE, BUSY, OVR, UNR;
  wire [9:0] CODE;

  invslope_ctrl dut (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .START(START), .MODE(MODE), .CMP(CMP),
      .S_RST(S_RST), .S_IN8(S_IN8), .S_REF8(S_REF8), .S_IN10(S_IN10), .S_REF10(S_REF10),
      .CODE(CODE), .DONE(DONE), .BUSY(BUSY), .OVR(OVR), .UNR(UNR)
  );

  always #(T / 2) CLK = ~CLK;

  // COMPARATOR
  // CMP rises (code + D - 2 + 0.25) periods after S_REF closes, as a mid-scale input trips it.
  real trip_periods = 0.0;
  wire ref_any = S_REF8 | S_REF10;

  always @(posedge ref_any) begin
    #(trip_periods * T);
    if (ref_any) CMP = 1'b1;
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
          || (S_IN8 | S_IN10 | S_REF8 | S_REF10) !== 1'b0)
        $fatal(1, "standby: the outputs are not those of EN low");
    end else begin
      // DUMP FROM START TO THE SECOND DONE
      convert(1'b0, 128, D8);
      convert(1'b1, 512, D10);
    end
    $dumpflush;
    $display("gate bench passed");
    $finish;
  end
endmodule

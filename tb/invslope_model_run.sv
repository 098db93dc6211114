// Converts a list of inputs through the control and the real-number model.
`timescale 1ns / 1ps
module invslope_model_run #(
    // forwarded to invslope_model, same names and defaults
    parameter real    VDD          = 1.8,
    parameter real    TEMP_C       = 27,
    parameter real    A_DB_1V3     = 87.15,
    parameter real    A_DB_0V9     = 87.3,
    parameter real    A_DB_0V5     = 86.35,
    parameter real    A_DB_0V3     = 84.87,
    parameter real    A_DB_0V2     = 82.61,
    parameter real    A_DB_0V1     = 72.68,
    parameter real    UGF_HZ       = 7.123e+04,
    parameter real    VOS_OTA      = 4.681e-05,
    parameter real    R8           = 1.015e+07,
    parameter real    R10          = 4.062e+07,
    parameter real    TLAG8        = 1.03e-07,
    parameter real    TLAG10       = 1.673e-06,
    parameter real    RON_IN8_0V925  = 9711,
    parameter real    RON_IN8_1V1    = 7365,
    parameter real    RON_IN8_1V3    = 4587,
    parameter real    RON_IN8_1V5    = 3344,
    parameter real    RON_IN8_1V7    = 2693,
    parameter real    RON_REF8       = 1354,
    parameter real    RON_IN10_0V925 = 9709,
    parameter real    RON_IN10_1V1   = 7362,
    parameter real    RON_IN10_1V3   = 4585,
    parameter real    RON_IN10_1V5   = 3343,
    parameter real    RON_IN10_1V7   = 2692,
    parameter real    RON_REF10      = 1354,
    parameter real    RON_RST      = 1721,
    parameter real    RSRC         = 1e3,
    parameter real    C_INT        = 4.811e-11,
    parameter real    VOS_CMP      = 1.401e-05,
    parameter real    TD8          = 5.358e-07,
    parameter real    SLOPE8       = 1100,
    parameter real    TD10         = 5.588e-07,
    parameter real    SLOPE10      = 410,
    parameter real    EN_OTA       = 5.395e-08,
    parameter integer SEED         = 1,
    parameter integer NOISE        = 1,
    parameter real    DT           = 250e-9,

    // sources
    parameter real VCM_V   = 0.9,
    parameter real VREFN_V = 0.1
);
  localparam real HALF_PERIOD = 500.0;   // 1 MHz
  localparam int  WAKE_CYCLES = 128;

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0;
  logic CMP, S_RST, S_IN8, S_REF8, S_IN10, S_REF10, DONE, BUSY, OVR, UNR;
  logic [9:0] CODE;
  real VIN = VCM_V, VCM = VCM_V, VREFN = VREFN_V;

  always #(HALF_PERIOD) CLK = ~CLK;

  invslope_ctrl ctrl (.*);

  invslope_model #(
      .VDD(VDD), .TEMP_C(TEMP_C),
      .A_DB_1V3(A_DB_1V3), .A_DB_0V9(A_DB_0V9), .A_DB_0V5(A_DB_0V5), .A_DB_0V3(A_DB_0V3),
      .A_DB_0V2(A_DB_0V2), .A_DB_0V1(A_DB_0V1), .UGF_HZ(UGF_HZ), .VOS_OTA(VOS_OTA),
      .R8(R8), .R10(R10), .TLAG8(TLAG8), .TLAG10(TLAG10),
      .RON_IN8_0V925(RON_IN8_0V925), .RON_IN8_1V1(RON_IN8_1V1), .RON_IN8_1V3(RON_IN8_1V3),
      .RON_IN8_1V5(RON_IN8_1V5), .RON_IN8_1V7(RON_IN8_1V7), .RON_REF8(RON_REF8),
      .RON_IN10_0V925(RON_IN10_0V925), .RON_IN10_1V1(RON_IN10_1V1), .RON_IN10_1V3(RON_IN10_1V3),
      .RON_IN10_1V5(RON_IN10_1V5), .RON_IN10_1V7(RON_IN10_1V7),
      .RON_REF10(RON_REF10), .RON_RST(RON_RST), .RSRC(RSRC), .C_INT(C_INT),
      .VOS_CMP(VOS_CMP), .TD8(TD8), .SLOPE8(SLOPE8), .TD10(TD10), .SLOPE10(SLOPE10),
      .EN_OTA(EN_OTA), .SEED(SEED), .NOISE(NOISE), .DT(DT)
  ) analog (.*);

  task automatic fail(input string why);
    $display("FAIL %s", why);
    $fatal(1, why);
  endtask

  // DONE within the longest conversion: RESET, INTEGRATE, DEINTEGRATE to its time-out, and slack
  // for the fixed delay, the START and the DONE cycle.
  task automatic convert(input int k, input logic mode, input real vin);
    int n, budget;
    bit came;

    @(negedge CLK);
    VIN  = vin;
    MODE = mode;
    @(negedge CLK);
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;

    n = mode ? 1024 : 256;
    budget = 128 + n + n * 9 / 8 + 16;
    came = 1'b0;
    for (int i = 0; i < budget; i++) begin
      @(posedge CLK);
      #1;
      if (DONE) begin
        came = 1'b1;
        break;
      end
    end
    if (!came) fail($sformatf("no DONE within %0d cycles: conversion %0d, MODE %0d, VIN %.9f",
                              budget, k, mode, vin));
    $display("conv %0d %0d %.9f %0d %0d %0d", k, mode, vin, CODE, OVR, UNR);
    repeat (2) @(posedge CLK);
  endtask

  initial begin
    string path, line, word;
    int fd, fields, mode, number;
    real vin;
    logic mode_list[$];
    real vin_list[$];

    // INPUT LIST
    if (!$value$plusargs("inputs=%s", path)) fail("no input list: +inputs=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%s", word) <= 0 || word[0] == "#") continue;
      fields = $sscanf(line, "%d %f %s", mode, vin, word);
      if (fields != 2 || (mode != 0 && mode != 1))
        fail($sformatf("%s:%0d: not a line 'MODE VIN': %s", path, number, line));
      mode_list.push_back(mode[0]);
      vin_list.push_back(vin);
    end
    $fclose(fd);
    if (mode_list.size() == 0) fail({"no conversions in ", path});

    // RESET AND WAKE
    repeat (4) @(posedge CLK);
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    @(negedge CLK);
    EN = 1'b1;
    repeat (WAKE_CYCLES + 4) @(posedge CLK);

    // CONVERSIONS
    foreach (mode_list[i]) convert(i + 1, mode_list[i], vin_list[i]);

    $display("conversions = %0d", mode_list.size());
    $finish(0);
  end
endmodule

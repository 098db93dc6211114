// Converts a list of inputs through the control and the real-number model.
`timescale 1ns / 1ps
module invslope_model_run #(
    // sources
    parameter real VCM_V   = 0.9,
    parameter real VREFN_V = 0.1
);
  localparam real HALF_PERIOD = 500.0;   // 1 MHz
  localparam int  WAKE_CYCLES = 128;

  logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, START = 1'b0, MODE = 1'b0, AZ = 1'b0;
  logic CMP, S_RST, S_IN8, S_INR8, S_Z8, S_REF8, S_PED8, S_IN10, S_INR10, S_Z10, S_REF10, S_PED10;
  logic DONE, BUSY, OVR, UNR;
  logic [9:0] CODE;
  real VIN = VCM_V, VCM = VCM_V, VREFN = VREFN_V;
  real VDDA;
  initial VDDA = analog.VDD;

  always #(HALF_PERIOD) CLK = ~CLK;

  invslope_ctrl ctrl (.*);

  // the model at its own defaults, or at the values a defparam file of the driver sets
  invslope_model analog (.*);

  // TRIP TRACE (+trace)
  // VOUT - SUM at the end of INTEGRATE and at S_ref's closing edge, and the times from that edge to
  // the threshold crossing and to the comparator's output, printed with each conversion. The
  // model's state is read 1 ns after a switch edge, by which the model has solved up to the edge.
  wire in_any  = S_INR8 | S_INR10;
  wire ref_any = S_REF8 | S_REF10;
  real t_ref, t_cross, t_trip, dv_int, dv_ref, vout_int, vout_ref, t_zero;
  bit  tripped;

  always @(negedge in_any) begin
    #1;
    dv_int   = -analog.v_cap;
    vout_int = analog.v_out;
  end

  always @(posedge ref_any) begin
    t_ref = $realtime;
    tripped = 1'b0;
    #1;
    dv_ref   = -analog.v_cap;
    vout_ref = analog.v_out;
  end

  always @(posedge CMP) begin
    if (ref_any && !tripped) begin
      t_trip  = $realtime;
      t_cross = analog.t_cross_q / 1e-9;
      tripped = 1'b1;
    end
  end

  task automatic fail(input string why);
    $display("FAIL %s", why);
    $fatal(1, why);
  endtask

  // DONE within the longest conversion: RESET, the pedestal, INTEGRATE, DEINTEGRATE to its
  // time-out, twice in an AZ reading, and slack for the fixed delay, the START and the DONE cycle.
  // In an AZ reading VDDA steps by dvdda volts when the zero half ends, and is restored at DONE.
  task automatic convert(input int k, input logic mode, input logic az, input real vin,
                         input real dvdda);
    int n, budget;
    bit came, stepped;
    real vout_low;   // VOUT's lowest, read once a cycle

    @(negedge CLK);
    VIN  = vin;
    MODE = mode;
    AZ   = az;
    @(negedge CLK);
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;

    n = mode ? 1024 : 256;
    budget = (az ? 2 : 1) * (128 + 200 + n + n * 9 / 8) + 16;
    came = 1'b0;
    stepped = 1'b0;
    vout_low = analog.v_out;
    for (int i = 0; i < budget; i++) begin
      @(posedge CLK);
      #1;
      if (analog.v_out < vout_low) vout_low = analog.v_out;
      if (az && !stepped && !ctrl.zero_q) begin
        VDDA = analog.VDD + dvdda;
        stepped = 1'b1;
      end
      if (DONE) begin
        came = 1'b1;
        break;
      end
    end
    VDDA = analog.VDD;
    if (!came) fail($sformatf("no DONE within %0d cycles: conversion %0d, MODE %0d, VIN %.9f",
                              budget, k, mode, vin));
    $display("conv %0d %0d %.9f %0d %0d %0d", k, mode, vin, CODE, OVR, UNR);
    if (tripped && $test$plusargs("trace"))
      $display("trace %0d cross %.4f trip %.4f counts after S_ref, VOUT-SUM %.6f %.6f V, VOUT %.6f %.6f V",
               k, (t_cross - t_ref) / (2.0 * HALF_PERIOD),
               (t_trip - t_ref) / (2.0 * HALF_PERIOD), dv_int, dv_ref, vout_int, vout_ref);
    if ($test$plusargs("trace")) $display("swing %0d vout_min %.6f V", k, vout_low);
    if (az && tripped)
      $display("aztrace %0d zero %.4f input %.4f counts after S_ref", k, t_zero / (2.0 * HALF_PERIOD),
               (t_trip - t_ref) / (2.0 * HALF_PERIOD));
    repeat (2) @(posedge CLK);
  endtask

  // the zero half's trip time after its S_ref edge
  always @(negedge ctrl.zero_q) if (tripped) t_zero = t_trip - t_ref;

  initial begin
    string path, line, word;
    int fd, fields, mode, az, number;
    real vin, dvdda;
    logic mode_list[$], az_list[$];
    real vin_list[$], dvdda_list[$];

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
      az = 0;
      dvdda = 0.0;
      fields = $sscanf(line, "%d %f %d %f %s", mode, vin, az, dvdda, word);
      if (fields < 2 || fields > 4 || (mode != 0 && mode != 1) || (az != 0 && az != 1))
        fail($sformatf("%s:%0d: not a line 'MODE VIN [AZ [DVDDA]]': %s", path, number, line));
      mode_list.push_back(mode[0]);
      az_list.push_back(az[0]);
      vin_list.push_back(vin);
      dvdda_list.push_back(dvdda);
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
    foreach (mode_list[i]) convert(i + 1, mode_list[i], az_list[i], vin_list[i], dvdda_list[i]);

    $display("conversions = %0d", mode_list.size());
    $finish(0);
  end
endmodule

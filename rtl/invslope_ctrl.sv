// Phase sequencer and counter of the invslope dual-slope converter.
module invslope_ctrl (
    input  logic       CLK,
    input  logic       RST_N,     // asynchronous assert, synchronous release (synchroniser below)
    input  logic       EN,
    input  logic       START,
    input  logic       MODE,      // 0: 8 bits, 1: 10 bits
    input  logic       CMP,       // comparator, high when VOUT > SUM; asynchronous
    output logic       S_RST,
    output logic       S_IN8,
    output logic       S_REF8,
    output logic       S_IN10,
    output logic       S_REF10,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       BUSY,
    output logic       OVR,
    output logic       UNR
);
  // Fixed delays in counts, removed from the raw count: design constants from block figures at tt,
  // never trimmed per part. D = 2 (synchroniser and counting convention) + the comparator's delay
  // at the mode's run-down slope + R's distributed lag, rounded:
  // D8 = 2 + 0.54 + 0.31 = 2.85, D10 = 2 + 0.59 + 5.03 = 7.62.
  localparam int unsigned D8  = 3;
  localparam int unsigned D10 = 8;

  // One-hot states.
  localparam int IDLE = 0, WAKE = 1, RESET = 2, INTEG = 3, DEINT = 4, DONE_S = 5;
  localparam int unsigned WAKE_CYCLES  = 128;
  localparam int unsigned RESET_CYCLES = 128;

  logic [5:0]  st;
  logic [10:0] cnt;
  logic        awake;      // WAKE has run since EN rose
  logic        pend;       // one START held
  logic        pend_mode;
  logic        mode_q;     // MODE latched at START
  logic        cmp_s1, cmp_s2;
  logic        ref_neg;    // S_REF, registered on the falling edge

  // Per-mode constants.
  logic [10:0] t_int, d_fix, t_max;
  always_comb begin
    t_int = mode_q ? 11'd1024 : 11'd256;
    d_fix = mode_q ? 11'(D10) : 11'(D8);
    t_max = (mode_q ? 11'd1152 : 11'd288) + d_fix;   // 2^N*9/8 + D
  end

  logic [10:0] code_raw;
  assign code_raw = cnt - d_fix;

  // Exactly one state bit set (written out: the synthesis front end has no $onehot).
  logic legal;
  always_comb begin
    legal = 1'b0;
    for (int i = 0; i < 6; i++) if (st == (6'b1 << i)) legal = 1'b1;
  end

  // Clock gate (the kit's latch gate). The clock runs while EN is high, through the edge that
  // clears the state after EN falls (an illegal state counts as not IDLE) and through reset and its
  // release, so the reset synchroniser needs no free clock either. RST_N reaches the enable
  // asynchronously through rst_n_i, and a runt pulse this may cause only meets registers in reset.
  logic rst_s1, rst_n_i;
  logic clock_on, gclk;
  assign clock_on = EN | BUSY | awake | pend | (st != (6'b1 << IDLE)) | ~rst_n_i;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(clock_on), .GCLK(gclk));

  // Reset: asserted at once, released through two flops.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      rst_s1  <= 1'b0;
      rst_n_i <= 1'b0;
    end else begin
      rst_s1  <= 1'b1;
      rst_n_i <= rst_s1;
    end
  end

  // Synchroniser for the comparator.
  always_ff @(posedge gclk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      cmp_s1 <= 1'b0;
      cmp_s2 <= 1'b0;
    end else begin
      cmp_s1 <= CMP;
      cmp_s2 <= cmp_s1;
    end
  end

  always_ff @(posedge gclk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      st        <= 6'b1 << IDLE;
      cnt       <= '0;
      awake     <= 1'b0;
      pend      <= 1'b0;
      pend_mode <= 1'b0;
      mode_q    <= 1'b0;
      CODE      <= '0;
      DONE      <= 1'b0;
      BUSY      <= 1'b0;
      OVR       <= 1'b0;
      UNR       <= 1'b0;
    end else if (!EN || !legal) begin
      // EN low (or an illegal state) returns to IDLE and drops a held START
      st    <= 6'b1 << IDLE;
      cnt   <= '0;
      awake <= 1'b0;
      pend  <= 1'b0;
      DONE  <= 1'b0;
      BUSY  <= 1'b0;
    end else begin
      DONE <= 1'b0;
      unique case (1'b1)
        st[IDLE]: begin
          cnt <= '0;
          // a START before WAKE has run is held with its MODE and run after WAKE
          if (!awake) begin
            st <= 6'b1 << WAKE;
            if (START) begin
              pend      <= 1'b1;
              pend_mode <= MODE;
              BUSY      <= 1'b1;
            end
          end else if (START) begin
            st     <= 6'b1 << RESET;
            mode_q <= MODE;
            BUSY   <= 1'b1;
          end
        end
        st[WAKE]: begin
          if (START && !pend) begin
            pend      <= 1'b1;
            pend_mode <= MODE;
            BUSY      <= 1'b1;
          end
          if (cnt == 11'(WAKE_CYCLES - 1)) begin
            cnt   <= '0;
            awake <= 1'b1;
            if (pend || START) begin
              st     <= 6'b1 << RESET;
              mode_q <= pend ? pend_mode : MODE;
              pend   <= 1'b0;
              BUSY   <= 1'b1;
            end else begin
              st <= 6'b1 << IDLE;
            end
          end else begin
            cnt <= cnt + 11'd1;
          end
        end
        st[RESET]: begin
          if (cnt == 11'(RESET_CYCLES - 1)) begin
            cnt <= '0;
            st  <= 6'b1 << INTEG;
          end else begin
            cnt <= cnt + 11'd1;
          end
        end
        st[INTEG]: begin
          if (cnt == t_int - 11'd1) begin
            cnt <= '0;
            st  <= 6'b1 << DEINT;
          end else begin
            cnt <= cnt + 11'd1;
          end
        end
        // the raw count holds the fixed delay D: under D is under-range, 2^N or more over-range,
        // and no trip by 2^N*9/8 + D ends the conversion as over-range
        st[DEINT]: begin
          if (cmp_s2) begin
            st   <= 6'b1 << DONE_S;
            DONE <= 1'b1;
            if (cnt < d_fix) begin
              UNR  <= 1'b1;
              OVR  <= 1'b0;
              CODE <= '0;
            end else if (code_raw >= t_int) begin
              UNR  <= 1'b0;
              OVR  <= 1'b1;
              CODE <= 10'(t_int - 11'd1);
            end else begin
              UNR  <= 1'b0;
              OVR  <= 1'b0;
              CODE <= code_raw[9:0];
            end
          end else if (cnt == t_max) begin
            st   <= 6'b1 << DONE_S;
            DONE <= 1'b1;
            UNR  <= 1'b0;
            OVR  <= 1'b1;
            CODE <= 10'(t_int - 11'd1);
          end else begin
            cnt <= cnt + 11'd1;
          end
        end
        // a START in the DONE cycle runs next, BUSY kept high
        st[DONE_S]: begin
          cnt <= '0;
          if (pend || START) begin
            st     <= 6'b1 << RESET;
            mode_q <= pend ? pend_mode : MODE;
            pend   <= 1'b0;
            BUSY   <= 1'b1;
          end else begin
            st   <= 6'b1 << IDLE;
            BUSY <= 1'b0;
          end
        end
        default: st <= 6'b1 << IDLE;
      endcase
    end
  end

  // S_REF closes on the falling edge inside DEINTEGRATE.
  always_ff @(negedge gclk or negedge rst_n_i) begin
    if (!rst_n_i) ref_neg <= 1'b0;
    else        ref_neg <= st[DEINT] & ~st[INTEG];
  end

  // Phase decode: exclusive by construction, gated by EN (EN low opens all but S_RST at once).
  logic ph_in, ph_ref;
  assign ph_in  = EN & st[INTEG] & ~st[DEINT];
  assign ph_ref = EN & st[DEINT] & ~st[INTEG] & ref_neg;
  assign S_IN8   = ph_in  & ~mode_q;
  assign S_IN10  = ph_in  &  mode_q;
  assign S_REF8  = ph_ref & ~mode_q;
  assign S_REF10 = ph_ref &  mode_q;
  assign S_RST   = ~EN | ~rst_n_i | ~(st[INTEG] | st[DEINT]);
endmodule

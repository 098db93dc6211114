// Phase sequencer and counter of the invslope dual-slope converter.
module invslope_ctrl (
    input  logic       CLK,
    input  logic       RST_N,     // asynchronous assert, synchronous release (synchroniser below)
    input  logic       EN,
    input  logic       START,
    input  logic       MODE,      // 0: 8 bits, 1: 10 bits
    input  logic       AZ,        // 1: auto-zeroed reading (zero half, then input half)
    input  logic       CMP,       // comparator, high when VOUT > SUM; asynchronous
    output logic       S_RST,
    output logic       S_IN8,     // S_in8's VIN-side half
    output logic       S_INR8,    // S_in8's R-side half
    output logic       S_Z8,      // zero switch, VCM into S_in8's middle
    output logic       S_REF8,
    output logic       S_PED8,    // pedestal gate, VDDA to N8
    output logic       S_IN10,
    output logic       S_INR10,
    output logic       S_Z10,
    output logic       S_REF10,
    output logic       S_PED10,
    output logic [9:0] CODE,
    output logic       DONE,
    output logic       BUSY,
    output logic       OVR,
    output logic       UNR
);
  // Fixed delays in counts, removed from the raw count when AZ is 0: design constants from block
  // figures at tt, never trimmed per part. D = 2 (synchroniser and counting convention) + the
  // comparator's delay at the mode's run-down slope + R's distributed lag, rounded:
  // D8 = 2 + 0.54 + 0.31 = 2.85, D10 = 2 + 0.59 + 5.03 = 7.62.
  localparam int unsigned D8  = 3;
  localparam int unsigned D10 = 8;

  // Pedestal cycles and the zero half's bounds in counts (derivation in the design notes). A zero
  // count under ZMIN means a run-down shorter than ten of the line's time constants; one that
  // reaches ZMAX did not trip within the pedestal's count at VDDA = 1.9 V plus the offset cover.
  localparam int unsigned P8     = 9;
  localparam int unsigned P10    = 74;
  localparam int unsigned ZMIN8  = 4;
  localparam int unsigned ZMIN10 = 52;
  localparam int unsigned ZMAX8  = 21;
  localparam int unsigned ZMAX10 = 127;

  // One-hot states.
  localparam int IDLE = 0, WAKE = 1, RESET = 2, PED = 3, INTEG = 4, DEINT = 5, DONE_S = 6;
  localparam int NST = 7;
  localparam int unsigned WAKE_CYCLES  = 128;
  localparam int unsigned RESET_CYCLES = 128;

  logic [NST-1:0] st;
  logic [11:0] cnt;        // signed in the input half of an AZ reading
  logic        awake;      // WAKE has run since EN rose
  logic        pend;       // one START held
  logic        pend_mode, pend_az;
  logic        mode_q;     // MODE latched at START
  logic        az_q;       // AZ latched at START
  logic        zero_q;     // in the zero half of an AZ reading
  logic        cmp_s1, cmp_s2;
  logic        ref_neg;    // S_REF, registered on the falling edge
  logic        ped_neg;    // S_PED, registered on the falling edge
  logic [7:0]  n_zero;     // the zero half's count

  // Per-mode constants.
  logic [11:0] t_int, d_fix, t_max, p_len, z_min, z_max;
  always_comb begin
    t_int = mode_q ? 12'd1024 : 12'd256;
    d_fix = mode_q ? 12'(D10) : 12'(D8);
    t_max = (mode_q ? 12'd1152 : 12'd288) + d_fix;   // 2^N*9/8 + D
    p_len = mode_q ? 12'(P10) : 12'(P8);
    z_min = mode_q ? 12'(ZMIN10) : 12'(ZMIN8);
    z_max = mode_q ? 12'(ZMAX10) : 12'(ZMAX8);
  end

  // Exactly one state bit set (written out: the synthesis front end has no $onehot).
  logic legal;
  always_comb begin
    legal = 1'b0;
    for (int i = 0; i < NST; i++) if (st == (NST'(1) << i)) legal = 1'b1;
  end

  // Clock gate (the kit's latch gate). The clock runs while EN is high, through the edge that
  // clears the state after EN falls (an illegal state counts as not IDLE) and through reset and its
  // release, so the reset synchroniser needs no free clock either. RST_N reaches the enable
  // asynchronously through rst_n_i, and a runt pulse this may cause only meets registers in reset.
  logic rst_s1, rst_n_i;
  logic clock_on, gclk;
  assign clock_on = EN | BUSY | awake | pend | (st != (NST'(1) << IDLE)) | ~rst_n_i;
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

  // END OF A RUN-DOWN
  // The raw count holds the fixed delay D. A zero half ends at its trip or at ZMAX; any other
  // run-down at its trip or at 2^N*9/8 + D counts, counted from the zero's count in an input half.
  logic trip, timeout, finish, zero_ok;
  assign trip    = st[DEINT] & cmp_s2;
  assign timeout = st[DEINT] & ~cmp_s2 & (cnt == ((az_q & zero_q) ? z_max : t_max));
  assign finish  = EN & legal & (trip | timeout);
  assign zero_ok = trip & (cnt >= z_min);

  always_ff @(posedge gclk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      st        <= NST'(1) << IDLE;
      cnt       <= '0;
      awake     <= 1'b0;
      pend      <= 1'b0;
      pend_mode <= 1'b0;
      pend_az   <= 1'b0;
      mode_q    <= 1'b0;
      az_q      <= 1'b0;
      zero_q    <= 1'b0;
      DONE      <= 1'b0;
      BUSY      <= 1'b0;
    end else if (!EN || !legal) begin
      // EN low (or an illegal state) returns to IDLE and drops a held START
      st     <= NST'(1) << IDLE;
      cnt    <= '0;
      awake  <= 1'b0;
      pend   <= 1'b0;
      zero_q <= 1'b0;
      DONE   <= 1'b0;
      BUSY   <= 1'b0;
    end else begin
      DONE <= 1'b0;
      unique case (1'b1)
        st[IDLE]: begin
          cnt <= '0;
          // a START before WAKE has run is held with its MODE and AZ and run after WAKE
          if (!awake) begin
            st <= NST'(1) << WAKE;
            if (START) begin
              pend      <= 1'b1;
              pend_mode <= MODE;
              pend_az   <= AZ;
              BUSY      <= 1'b1;
            end
          end else if (START) begin
            st     <= NST'(1) << RESET;
            mode_q <= MODE;
            az_q   <= AZ;
            zero_q <= AZ;
            BUSY   <= 1'b1;
          end
        end
        st[WAKE]: begin
          if (START && !pend) begin
            pend      <= 1'b1;
            pend_mode <= MODE;
            pend_az   <= AZ;
            BUSY      <= 1'b1;
          end
          if (cnt == 12'(WAKE_CYCLES - 1)) begin
            cnt   <= '0;
            awake <= 1'b1;
            if (pend || START) begin
              st     <= NST'(1) << RESET;
              mode_q <= pend ? pend_mode : MODE;
              az_q   <= pend ? pend_az : AZ;
              zero_q <= pend ? pend_az : AZ;
              pend   <= 1'b0;
              BUSY   <= 1'b1;
            end else begin
              st <= NST'(1) << IDLE;
            end
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        st[RESET]: begin
          if (cnt == 12'(RESET_CYCLES - 1)) begin
            cnt <= '0;
            st  <= NST'(1) << (az_q ? PED : INTEG);
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        // P + 1 cycles, S_PED closed for the P whole cycles between their middles
        st[PED]: begin
          if (cnt == p_len) begin
            cnt <= '0;
            st  <= NST'(1) << INTEG;
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        // an input half counts up from minus the zero's count, so it ends on N(VIN) - N(VCM)
        st[INTEG]: begin
          if (cnt == t_int - 12'd1) begin
            cnt <= (az_q && !zero_q) ? -{4'd0, n_zero} : '0;
            st  <= NST'(1) << DEINT;
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        st[DEINT]: begin
          if (finish) begin
            cnt <= '0;
            if (az_q && zero_q && zero_ok) begin
              st     <= NST'(1) << RESET;
              zero_q <= 1'b0;
            end else begin
              st     <= NST'(1) << DONE_S;
              zero_q <= 1'b0;
              DONE   <= 1'b1;
            end
          end else begin
            cnt <= cnt + 12'd1;
          end
        end
        // a START in the DONE cycle runs next, BUSY kept high
        st[DONE_S]: begin
          cnt <= '0;
          if (pend || START) begin
            st     <= NST'(1) << RESET;
            mode_q <= pend ? pend_mode : MODE;
            az_q   <= pend ? pend_az : AZ;
            zero_q <= pend ? pend_az : AZ;
            pend   <= 1'b0;
            BUSY   <= 1'b1;
          end else begin
            st   <= NST'(1) << IDLE;
            BUSY <= 1'b0;
          end
        end
        default: st <= NST'(1) << IDLE;
      endcase
    end
  end

  // RESULT REGISTERS
  // They take a clock of their own only at the end of a run-down, to save their clock power over
  // the other 99% of the cycles. The gate runs from gclk, so it is idle in standby too.
  logic rclk;
  sky130_fd_sc_hd__dlclkp_1 result_gate (.CLK(gclk), .GATE(finish), .GCLK(rclk));

  logic [11:0] code_raw;
  assign code_raw = az_q ? cnt : cnt - d_fix;

  // Flags: under D (or an AZ difference below 0) is under-range, 2^N or more over-range, a
  // time-out over-range; a zero half out of its bounds sets both with code 0.
  always_ff @(posedge rclk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      n_zero <= '0;
      CODE   <= '0;
      OVR    <= 1'b0;
      UNR    <= 1'b0;
    end else if (az_q && zero_q) begin
      if (zero_ok) begin
        n_zero <= cnt[7:0];
      end else begin
        CODE <= '0;
        OVR  <= 1'b1;
        UNR  <= 1'b1;
      end
    end else if (!trip || (!code_raw[11] && code_raw >= t_int)) begin
      CODE <= 10'(t_int - 12'd1);
      OVR  <= 1'b1;
      UNR  <= 1'b0;
    end else if (code_raw[11] || (!az_q && cnt < d_fix)) begin
      CODE <= '0;
      OVR  <= 1'b0;
      UNR  <= 1'b1;
    end else begin
      CODE <= code_raw[9:0];
      OVR  <= 1'b0;
      UNR  <= 1'b0;
    end
  end

  // S_REF and S_PED close on the falling edge inside their states.
  always_ff @(negedge gclk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      ref_neg <= 1'b0;
      ped_neg <= 1'b0;
    end else begin
      ref_neg <= st[DEINT] & ~st[INTEG];
      ped_neg <= st[PED] & (cnt < p_len);
    end
  end

  // PHASE DECODE
  // Exclusive by construction from any register contents: each phase takes its own state bit and
  // the absence of the others', and S_IN and S_Z of a half by zero_q. EN low opens all but S_RST
  // at once.
  logic ph_in, ph_ref, ph_ped, ph_vin, ph_zero;
  assign ph_in   = EN & st[INTEG] & ~st[DEINT] & ~st[PED];
  assign ph_ref  = EN & st[DEINT] & ~st[INTEG] & ~st[PED] & ref_neg;
  assign ph_ped  = EN & st[PED] & ~st[INTEG] & ~st[DEINT] & ped_neg;
  assign ph_vin  = ph_in & ~(az_q & zero_q);
  assign ph_zero = ph_in & az_q & zero_q;
  assign S_IN8   = ph_vin  & ~mode_q;
  assign S_IN10  = ph_vin  &  mode_q;
  assign S_Z8    = ph_zero & ~mode_q;
  assign S_Z10   = ph_zero &  mode_q;
  assign S_INR8  = ph_in   & ~mode_q;
  assign S_INR10 = ph_in   &  mode_q;
  assign S_REF8  = ph_ref  & ~mode_q;
  assign S_REF10 = ph_ref  &  mode_q;
  assign S_PED8  = ph_ped  & ~mode_q;
  assign S_PED10 = ph_ped  &  mode_q;
  assign S_RST   = ~EN | ~rst_n_i | ~(st[PED] | st[INTEG] | st[DEINT]);
endmodule

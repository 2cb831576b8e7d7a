`timescale 1ns / 1ps

// Sequencer of the Whalock MDLL, clocked by the 50 MHz reference. After enable
// we preset vctrl, search the band with the pump off, pull the loop in, search
// the trim code and then track, counting one detector decision per reference
// cycle. The detectors are sampled on the falling edge of ref_clk, park also
// changes on the falling edge, and every other output is a flop on the rising edge.
module whalock_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fast,
    input  logic       inwin,
    input  logic       early,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [3:0] n,
    output logic       bias_en,
    output logic       pump_en,
    output logic       preset,
    output logic       park,
    output logic       lock,
    output logic       cal_fail,
    output logic       band_fail,
    output logic [2:0] state
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    START   = 3'd1,
    BAND    = 3'd2,
    PULL    = 3'd3,
    TRIM    = 3'd4,
    TRACK   = 3'd5,
    STANDBY = 3'd6,
    WAKE    = 3'd7
  } state_t;

  localparam int START_CYCLES   = 16;
  localparam int PARK_CYCLES    = 2;
  localparam int BAND_SETTLE    = 2;
  localparam int BAND_VOTES     = 3;
  localparam int PULL_HITS      = 8;
  localparam int PULL_CYCLES    = 64;
  localparam int PULL_TRIES     = 3;
  localparam int TRIM_SETTLE    = 20;
  localparam int TRIM_VOTES     = 8;
  localparam int LOCK_HITS      = 8;
  localparam int LOCK_MISSES    = 4;
  localparam int RESTART_CYCLES = 256;
  localparam int TRACK_VOTES    = 32;
  localparam int TRACK_MAJORITY = 24;

  // registers
  logic       enable, standby;
  logic       band_override, trim_override;
  logic       band_load, trim_load;
  logic [3:0] band_value;
  logic [4:0] trim_value;

  whalock_regs registers (
      .clk          (ref_clk),
      .rst_n        (rst_n),
      .reg_we       (reg_we),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_rdata    (reg_rdata),
      .band_load    (band_load),
      .band_value   (band_value),
      .trim_load    (trim_load),
      .trim_value   (trim_value),
      .lock         (lock),
      .cal_fail     (cal_fail),
      .band_fail    (band_fail),
      .state        (state),
      .enable       (enable),
      .standby      (standby),
      .n            (n),
      .band_override(band_override),
      .band         (band),
      .trim_override(trim_override),
      .trim         (trim)
  );

  // detector samples
  logic fast_q, inwin_q, early_q;

  state_t     state_q, state_d;
  logic [5:0] step_q, step_d;
  logic [2:0] bit_q, bit_d;
  logic [5:0] votes_q, votes_d;
  logic [3:0] hits_q, hits_d;
  logic [2:0] misses_q, misses_d;
  logic [1:0] timeouts_q, timeouts_d;
  logic [8:0] unlocked_q, unlocked_d;
  logic [2:0] recent_q, recent_d;
  logic       calibrated_q, calibrated_d;
  logic       lock_d, cal_fail_d, band_fail_d;

  logic       codes_valid;
  logic       park_hold;
  logic       recent_fast;
  logic [2:0] recent_shift;
  logic [4:0] track_slot;
  logic [5:0] tally;
  logic [3:0] band_kept;
  logic [4:0] trim_kept;

  assign state        = state_q;
  assign codes_valid  = calibrated_q || (band_override && trim_override);
  assign recent_shift = {recent_q[1:0], fast_q};
  assign recent_fast  = (recent_q[0] & recent_q[1]) | (recent_q[0] & recent_q[2]) |
                        (recent_q[1] & recent_q[2]);
  assign track_slot   = step_q[4:0];

  // The detectors have held their decision since the rising edge, so the
  // falling edge sees it settled. park moves here too, so the rising edge
  // that follows a release is the one that launches the ring.
  assign park_hold = state_q == OFF || state_q == STANDBY ||
                     ((state_q == START || state_q == WAKE) && step_q < PARK_CYCLES);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_q  <= 1'b0;
      inwin_q <= 1'b0;
      early_q <= 1'b0;
      park    <= 1'b1;
    end else begin
      fast_q  <= fast;
      inwin_q <= inwin;
      early_q <= early;
      park    <= park_hold;
    end
  end

  // sequencer
  always_comb begin
    state_d      = state_q;
    step_d       = (step_q == 6'h3f) ? step_q : step_q + 6'd1;
    bit_d        = bit_q;
    votes_d      = votes_q;
    hits_d       = inwin_q ? ((hits_q == 4'hf) ? hits_q : hits_q + 4'd1) : 4'd0;
    misses_d     = inwin_q ? 3'd0 : ((misses_q == 3'h7) ? misses_q : misses_q + 3'd1);
    timeouts_d   = timeouts_q;
    unlocked_d   = 9'd0;
    recent_d     = recent_shift;
    calibrated_d = calibrated_q;
    lock_d       = 1'b0;
    cal_fail_d   = cal_fail;
    band_fail_d  = band_fail;
    band_load    = 1'b0;
    band_value   = band;
    trim_load    = 1'b0;
    trim_value   = trim;
    tally        = votes_q + {5'd0, (state_q == BAND) ? fast_q : early_q};
    band_kept    = band;
    trim_kept    = trim;

    case (state_q)
      OFF: begin
        if (enable && standby && codes_valid) begin
          state_d = STANDBY;
        end else if (enable) begin
          state_d      = START;
          step_d       = '0;
          calibrated_d = 1'b0;
          cal_fail_d   = 1'b0;
          band_fail_d  = 1'b0;
        end
      end

      START: begin
        if (step_q == START_CYCLES - 1) begin
          step_d     = '0;
          votes_d    = '0;
          hits_d     = '0;
          timeouts_d = '0;
          if (band_override) begin
            state_d = PULL;
          end else begin
            // We search the complement, so the result is the lowest
            // (fastest) code that is not fast, and 15 when all are fast.
            state_d    = BAND;
            bit_d      = 3'd3;
            band_load  = 1'b1;
            band_value = 4'b0111;
          end
        end
      end

      BAND: begin
        if (step_q >= BAND_SETTLE)
          votes_d = tally;
        if (step_q == BAND_SETTLE + BAND_VOTES - 1) begin
          band_kept = (2 * tally > BAND_VOTES) ? band | (4'd1 << bit_q) : band;
          band_load = 1'b1;
          step_d    = '0;
          votes_d   = '0;
          if (bit_q == 0) begin
            band_value = band_kept;
            state_d    = PULL;
            hits_d     = '0;
          end else begin
            band_value = band_kept & ~(4'd1 << (bit_q - 3'd1));
            bit_d      = bit_q - 3'd1;
          end
        end
      end

      PULL: begin
        if (inwin_q && hits_q == PULL_HITS - 1) begin
          step_d  = '0;
          votes_d = '0;
          hits_d  = '0;
          if (trim_override) begin
            state_d      = TRACK;
            misses_d     = '0;
            calibrated_d = !band_fail;
          end else begin
            state_d    = TRIM;
            bit_d      = 3'd4;
            trim_load  = 1'b1;
            trim_value = 5'b10000;
          end
        end else if (step_q == PULL_CYCLES - 1) begin
          step_d     = '0;
          timeouts_d = timeouts_q + 2'd1;
          if (timeouts_q == PULL_TRIES - 1) begin
            band_fail_d = 1'b1;
            votes_d     = '0;
            hits_d      = '0;
            if (trim_override) begin
              state_d  = TRACK;
              misses_d = '0;
            end else begin
              state_d    = TRIM;
              bit_d      = 3'd4;
              trim_load  = 1'b1;
              trim_value = 5'b10000;
            end
          end else begin
            // step the band toward the last three fast decisions
            band_load = 1'b1;
            if (recent_fast)
              band_value = (band == 4'd15) ? band : band + 4'd1;
            else
              band_value = (band == 4'd0) ? band : band - 4'd1;
          end
        end
      end

      TRIM: begin
        if (step_q >= TRIM_SETTLE)
          votes_d = tally;
        if (step_q == TRIM_SETTLE + TRIM_VOTES - 1) begin
          // A tie keeps the bit, since early must win outright to lower the code.
          trim_kept = (2 * tally > TRIM_VOTES) ? trim & ~(5'd1 << bit_q) : trim;
          trim_load = 1'b1;
          step_d    = '0;
          votes_d   = '0;
          if (bit_q == 0) begin
            trim_value   = trim_kept;
            state_d      = TRACK;
            hits_d       = '0;
            misses_d     = '0;
            cal_fail_d   = trim_kept == 5'd0 || trim_kept == 5'd31;
            calibrated_d = !(trim_kept == 5'd0 || trim_kept == 5'd31) && !band_fail;
          end else begin
            trim_value = trim_kept | (5'd1 << (bit_q - 3'd1));
            bit_d      = bit_q - 3'd1;
          end
        end
      end

      TRACK: begin
        if (standby) begin
          state_d = STANDBY;
        end else begin
          if (lock)
            lock_d = !(!inwin_q && misses_q == LOCK_MISSES - 1);
          else
            lock_d = inwin_q && hits_q >= LOCK_HITS - 1 && !cal_fail && !band_fail;

          // trim tracking, one LSB after a clear majority
          votes_d = tally;
          step_d  = {1'b0, track_slot + 5'd1};
          if (track_slot == TRACK_VOTES - 1) begin
            votes_d = '0;
            if (tally >= TRACK_MAJORITY && trim != 5'd0) begin
              trim_load  = 1'b1;
              trim_value = trim - 5'd1;
            end else if (tally <= TRACK_VOTES - TRACK_MAJORITY && trim != 5'd31) begin
              trim_load  = 1'b1;
              trim_value = trim + 5'd1;
            end
          end

          // restart after a long time without lock
          if (!lock_d)
            unlocked_d = unlocked_q + 9'd1;
          if (!lock_d && unlocked_q == RESTART_CYCLES - 1) begin
            state_d      = START;
            step_d       = '0;
            calibrated_d = 1'b0;
            cal_fail_d   = 1'b0;
            band_fail_d  = 1'b0;
            trim_load    = 1'b0;
          end
        end
      end

      STANDBY: begin
        if (!standby) begin
          state_d = WAKE;
          step_d  = '0;
        end
      end

      WAKE: begin
        if (step_q == PARK_CYCLES) begin
          state_d  = TRACK;
          step_d   = '0;
          votes_d  = '0;
          hits_d   = '0;
          misses_d = '0;
        end
      end

      default: state_d = OFF;
    endcase

    if (!enable) begin
      state_d = OFF;
      lock_d  = 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= OFF;
      step_q       <= '0;
      bit_q        <= '0;
      votes_q      <= '0;
      hits_q       <= '0;
      misses_q     <= '0;
      timeouts_q   <= '0;
      unlocked_q   <= '0;
      recent_q     <= '0;
      calibrated_q <= 1'b0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      band_fail    <= 1'b0;
      bias_en      <= 1'b0;
      pump_en      <= 1'b0;
      preset       <= 1'b0;
    end else begin
      state_q      <= state_d;
      step_q       <= step_d;
      bit_q        <= bit_d;
      votes_q      <= votes_d;
      hits_q       <= hits_d;
      misses_q     <= misses_d;
      timeouts_q   <= timeouts_d;
      unlocked_q   <= unlocked_d;
      recent_q     <= recent_d;
      calibrated_q <= calibrated_d;
      lock         <= lock_d;
      cal_fail     <= cal_fail_d;
      band_fail    <= band_fail_d;
      bias_en      <= state_d != OFF && state_d != STANDBY;
      pump_en      <= state_d == PULL || state_d == TRIM || state_d == TRACK;
      preset       <= state_d == START || state_d == BAND;
    end
  end

endmodule

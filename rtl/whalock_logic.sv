`timescale 1ns / 1ps

// Sequencer of the Whalock MDLL, clocked by the 50 MHz reference. After enable
// we preset vctrl, search the band with the pump off, pull the loop in, search
// the trim code, set the pump gain from the frames a trim step takes to settle
// and then track, counting one detector decision per reference cycle. Standby
// parks the loop and wakes it every refresh interval with the output gated, and
// a part whose vctrl is stale pulls in again before any wake.
module whalock_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fast,
    input  logic       inwin,
    input  logic       early,
    input  logic       pairwin,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [3:0] gain,
    output logic [3:0] n,
    output logic       bias_en,
    output logic       pump_en,
    output logic       preset,
    output logic       park,
    output logic       out_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       band_fail,
    output logic [3:0] state
);

  // GAIN takes the code after WAKE, so the first eight keep their numbers
  typedef enum logic [3:0] {
    OFF     = 4'd0,
    START   = 4'd1,
    BAND    = 4'd2,
    PULL    = 4'd3,
    TRIM    = 4'd4,
    TRACK   = 4'd5,
    STANDBY = 4'd6,
    WAKE    = 4'd7,
    GAIN    = 4'd8
  } state_t;

  localparam int START_CYCLES    = 16;
  localparam int PARK_CYCLES     = 2;
  localparam int BAND_SETTLE     = 2;
  localparam int BAND_VOTES      = 3;
  localparam int PULL_HITS       = 8;
  localparam int PULL_CYCLES     = 64;
  localparam int PULL_TRIES      = 3;
  localparam int TRIM_SETTLE     = 20;
  localparam int TRIM_VOTES      = 8;
  localparam int GAIN_SETTLE     = 16;
  localparam int GAIN_FRAMES     = 6;
  localparam int GAIN_FEWEST     = 4;
  localparam int GAIN_MOST       = 5;
  localparam int GAIN_FAR        = 10;
  localparam int GAIN_NEAR       = 4;
  localparam logic [3:0] GAIN_RESET = 4'd3;
  localparam int LOCK_HITS       = 8;
  localparam int LOCK_MISSES     = 4;
  localparam int RESTART_CYCLES  = 256;
  localparam int TRACK_VOTES     = 32;
  localparam int TRACK_MAJORITY  = 24;
  localparam int REFRESH_HITS    = 4;
  localparam int REFRESH_CYCLES  = 64;
  localparam int SHUTDOWN_CYCLES = 2;

  // registers
  logic       enable, standby, restore, charged, n_change;
  logic       band_override, trim_override, gain_override;
  logic       band_load, trim_load, gain_load;
  logic [3:0] band_value;
  logic [4:0] trim_value;
  logic [3:0] gain_value;
  logic [7:0] refresh;
  logic       valid_q, ready_q;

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
      .gain_load    (gain_load),
      .gain_value   (gain_value),
      .lock         (lock),
      .cal_fail     (cal_fail),
      .band_fail    (band_fail),
      .state        (state),
      .valid        (valid_q),
      .ready        (ready_q),
      .enable       (enable),
      .standby      (standby),
      .restore      (restore),
      .charged      (charged),
      .n            (n),
      .n_change     (n_change),
      .band_override(band_override),
      .band         (band),
      .trim_override(trim_override),
      .trim         (trim),
      .gain_override(gain_override),
      .gain         (gain),
      .refresh      (refresh)
  );

  // detector samples
  logic fast_q, inwin_q, early_q, pairwin_q;

  state_t      state_q, state_d;
  logic [5:0]  step_q, step_d;
  logic [2:0]  bit_q, bit_d;
  logic        end_trial_q, end_trial_d;
  logic [5:0]  votes_q, votes_d;
  logic [3:0]  hits_q, hits_d;
  logic [2:0]  misses_q, misses_d;
  logic [1:0]  timeouts_q, timeouts_d;
  logic [8:0]  unlocked_q, unlocked_d;
  logic [2:0]  recent_q, recent_d;
  logic [15:0] idle_q, idle_d;
  logic        counting_q, counting_d;
  logic        mirror_q, mirror_d;
  logic [4:0]  null_q, null_d;
  logic [2:0]  frames_q, frames_d;
  logic        flipped_q, flipped_d;
  logic        valid_d, ready_d;
  logic        lock_d, cal_fail_d, band_fail_d;

  logic        window;
  logic        idle_now, idle_next;
  logic        interval_over;
  logic        trim_done;
  logic        park_hold;
  logic        recent_fast;
  logic [2:0]  recent_shift;
  logic [4:0]  track_slot;
  logic [5:0]  tally;
  logic [3:0]  band_kept;
  logic [4:0]  trim_kept;
  logic [3:0]  gain_kept;
  logic        gain_room, gain_mirror, gain_flip;
  logic [4:0]  gain_far, gain_near;

  assign state        = state_q;
  assign trim_done    = valid_q || trim_override;
  assign recent_shift = {recent_q[1:0], fast_q};
  assign recent_fast  = (recent_q[0] & recent_q[1]) | (recent_q[0] & recent_q[2]) |
                        (recent_q[1] & recent_q[2]);
  assign track_slot   = step_q[4:0];
  assign idle_now     = state_q == OFF || state_q == STANDBY;
  assign idle_next    = state_d == OFF || state_d == STANDBY;
  assign interval_over = idle_q >= {refresh, 8'd0};

  // The gain trial steps the trim from GAIN_FAR codes on one side of the null
  // to GAIN_NEAR on the other, downward unless the far code would pass 31.
  // A null too near either end leaves no room, and the gain is then kept.
  assign gain_mirror = trim_kept > 5'd31 - GAIN_FAR;
  assign gain_room   = trim_kept >= GAIN_NEAR && trim_kept <= 5'd31 - GAIN_NEAR;
  assign gain_far    = mirror_q ? null_q - GAIN_FAR : null_q + GAIN_FAR;
  assign gain_near   = mirror_q ? null_q + GAIN_NEAR : null_q - GAIN_NEAR;
  assign gain_flip   = early_q == mirror_q;

  // TRACK judges a frame on the mux pair alone. The pump may balance the PFD
  // pair outside inwin, as it did at ff_cold, and a missed injection drops
  // pairwin while the PFD pair still looks clean.
  assign window = (state_q == TRACK) ? pairwin_q : inwin_q;

  // The detectors have held their decision since the rising edge, so the
  // falling edge sees it settled. park and pump_en move here too, half a
  // frame away from any comparison.
  always_comb begin
    case (state_q)
      OFF, STANDBY: park_hold = park || idle_q != 0;
      START, WAKE:  park_hold = step_q < PARK_CYCLES;
      default:      park_hold = 1'b0;
    endcase
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_q    <= 1'b0;
      inwin_q   <= 1'b0;
      early_q   <= 1'b0;
      pairwin_q <= 1'b0;
      park      <= 1'b1;
      pump_en   <= 1'b0;
    end else begin
      fast_q    <= fast;
      inwin_q   <= inwin;
      early_q   <= early;
      pairwin_q <= pairwin;
      park      <= park_hold;
      pump_en   <= state_q == PULL || state_q == TRIM || state_q == GAIN || state_q == TRACK;
    end
  end

  // sequencer
  always_comb begin
    state_d     = state_q;
    step_d      = (step_q == 6'h3f) ? step_q : step_q + 6'd1;
    bit_d       = bit_q;
    end_trial_d = end_trial_q;
    votes_d     = votes_q;
    hits_d      = window ? ((hits_q == 4'hf) ? hits_q : hits_q + 4'd1) : 4'd0;
    misses_d    = window ? 3'd0 : ((misses_q == 3'h7) ? misses_q : misses_q + 3'd1);
    timeouts_d  = timeouts_q;
    unlocked_d  = 9'd0;
    recent_d    = recent_shift;
    valid_d     = valid_q;
    ready_d     = ready_q;
    lock_d      = 1'b0;
    cal_fail_d  = cal_fail;
    band_fail_d = band_fail;
    band_load   = 1'b0;
    band_value  = band;
    trim_load   = 1'b0;
    trim_value  = trim;
    tally       = votes_q + {5'd0, (state_q == BAND) ? fast_q : early_q};
    band_kept   = band;
    trim_kept   = trim;
    gain_load   = 1'b0;
    gain_value  = gain;
    gain_kept   = gain;
    counting_d  = counting_q;
    mirror_d    = mirror_q;
    null_d      = null_q;
    frames_d    = frames_q;
    flipped_d   = flipped_q;

    case (state_q)
      OFF: begin
        // vctrl leaks while the loop is off, so it is stale after an interval
        if (interval_over)
          ready_d = 1'b0;
        if (enable && valid_q) begin
          state_d = STANDBY;
        end else if (enable) begin
          state_d = START;
          step_d  = '0;
        end
      end

      START: begin
        ready_d = 1'b0;
        if (step_q == START_CYCLES - 1) begin
          step_d     = '0;
          votes_d    = '0;
          hits_d     = '0;
          timeouts_d = '0;
          // every calibration pulls in and trims at x1
          if (!valid_q) begin
            gain_load  = 1'b1;
            gain_value = GAIN_RESET;
          end
          if (band_override || valid_q) begin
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
          if (trim_override || valid_q) begin
            state_d  = TRACK;
            misses_d = '0;
          end else begin
            state_d     = TRIM;
            bit_d       = 3'd4;
            end_trial_d = 1'b0;
            trim_load   = 1'b1;
            trim_value  = 5'b10000;
          end
        end else if (step_q == PULL_CYCLES - 1) begin
          step_d     = '0;
          timeouts_d = timeouts_q + 2'd1;
          if (valid_q && !band_override) begin
            // A restored band that does not pull in is searched again.
            valid_d = 1'b0;
            state_d = START;
          end else if (timeouts_q == PULL_TRIES - 1) begin
            band_fail_d = 1'b1;
            votes_d     = '0;
            hits_d      = '0;
            if (trim_override) begin
              state_d  = TRACK;
              misses_d = '0;
            end else begin
              state_d     = TRIM;
              bit_d       = 3'd4;
              end_trial_d = 1'b0;
              trim_load   = 1'b1;
              trim_value  = 5'b10000;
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
          step_d  = '0;
          votes_d = '0;
          if (end_trial_q) begin
            // An end code fails only when its own trial points out of range
            // by a clear majority, early at 0 or late at 31.
            state_d     = TRACK;
            hits_d      = '0;
            misses_d    = '0;
            end_trial_d = 1'b0;
            cal_fail_d  = (trim == 5'd0) ? 2 * tally > TRIM_VOTES : 2 * tally < TRIM_VOTES;
            valid_d     = !cal_fail_d && !band_fail;
          end else begin
            // A tie keeps the bit, since early must win outright to lower the code.
            trim_kept = (2 * tally > TRIM_VOTES) ? trim & ~(5'd1 << bit_q) : trim;
            trim_load = 1'b1;
            if (bit_q != 0) begin
              trim_value = trim_kept | (5'd1 << (bit_q - 3'd1));
              bit_d      = bit_q - 3'd1;
            end else if (trim_kept == 5'd0 || trim_kept == 5'd31) begin
              trim_value  = trim_kept;
              end_trial_d = 1'b1;
            end else if (gain_room && !gain_override && !band_fail) begin
              // first gain trial at 8, from the far side of the null
              state_d    = GAIN;
              trim_value = gain_mirror ? trim_kept - GAIN_FAR : trim_kept + GAIN_FAR;
              null_d     = trim_kept;
              mirror_d   = gain_mirror;
              counting_d = 1'b0;
              bit_d      = 3'd3;
              gain_load  = 1'b1;
              gain_value = 4'b1000;
              cal_fail_d = 1'b0;
            end else begin
              trim_value = trim_kept;
              state_d    = TRACK;
              hits_d     = '0;
              misses_d   = '0;
              cal_fail_d = 1'b0;
              valid_d    = !band_fail;
            end
          end
        end
      end

      // Each trial settles the loop on the far code, steps to the near one and
      // counts the frames before early flips, which is about ln 3.5 / -ln(1 - g).
      // We keep the highest gain code that still counts GAIN_FEWEST frames.
      GAIN: begin
        if (!counting_q) begin
          if (step_q == GAIN_SETTLE - 1) begin
            step_d     = '0;
            counting_d = 1'b1;
            frames_d   = '0;
            flipped_d  = 1'b0;
            trim_load  = 1'b1;
            trim_value = gain_near;
          end
        end else begin
          // frame k of the step is decided while step_q is k + 1
          if (step_q != 0 && !flipped_q) begin
            if (gain_flip)
              flipped_d = 1'b1;
            else
              frames_d = frames_q + 3'd1;
          end
          if (step_q == GAIN_FRAMES) begin
            step_d     = '0;
            counting_d = 1'b0;
            trim_load  = 1'b1;
            trim_value = gain_far;
            gain_kept  = (frames_d >= GAIN_FEWEST) ? gain : gain & ~(4'd1 << bit_q);
            gain_load  = 1'b1;
            gain_value = gain_kept;
            if (end_trial_q) begin
              // even the smallest multiplier settles too fast
              state_d    = TRACK;
              cal_fail_d = frames_d < GAIN_FEWEST;
            end else if (bit_q != 0) begin
              gain_value = gain_kept | (4'd1 << (bit_q - 3'd1));
              bit_d      = bit_q - 3'd1;
            end else if (gain_kept == 4'd0) begin
              end_trial_d = 1'b1;
            end else begin
              // code 15 was the trial just run, and it may still settle too slowly
              state_d    = TRACK;
              cal_fail_d = gain_kept == 4'd15 && frames_d > GAIN_MOST;
            end
            if (state_d == TRACK) begin
              trim_value  = null_q;
              hits_d      = '0;
              misses_d    = '0;
              votes_d     = '0;
              end_trial_d = 1'b0;
              valid_d     = !cal_fail_d && !band_fail;
            end
          end
        end
      end

      TRACK: begin
        if (standby) begin
          // Refresh, or entry from lock: park once the loop is in window.
          if (window && hits_q >= REFRESH_HITS - 1) begin
            state_d = STANDBY;
            ready_d = 1'b1;
          end else if (unlocked_q == REFRESH_CYCLES - 1) begin
            state_d = START;
            step_d  = '0;
          end
        end else if (lock) begin
          lock_d = !(!window && misses_q == LOCK_MISSES - 1);
        end else begin
          lock_d = window && hits_q >= LOCK_HITS - 1 && trim_done && !cal_fail && !band_fail;
        end

        // trim tracking, one LSB after a clear majority
        votes_d = tally;
        step_d  = (state_d == TRACK) ? {1'b0, track_slot + 5'd1} : step_d;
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
        if (!standby && !lock_d && unlocked_q == RESTART_CYCLES - 1) begin
          state_d   = START;
          step_d    = '0;
          valid_d   = 1'b0;
          trim_load = 1'b0;
        end
      end

      STANDBY: begin
        if (!ready_q) begin
          state_d = START;
          step_d  = '0;
        end else if (!standby || (refresh != 8'd0 && interval_over)) begin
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

    // restore marks the codes valid, but vctrl is unknown
    if (restore) begin
      valid_d = 1'b1;
      ready_d = charged;
    end

    // A new N needs a new band and trim, so a running loop starts again.
    if (n_change) begin
      valid_d = 1'b0;
      ready_d = 1'b0;
      if (!idle_now) begin
        state_d = START;
        step_d  = '0;
      end
    end

    if (!enable)
      state_d = OFF;

    if (state_d != TRACK)
      lock_d = 1'b0;

    // every calibration starts with clear flags
    if (state_d == START && state_q != START) begin
      cal_fail_d  = 1'b0;
      band_fail_d = 1'b0;
      trim_load   = 1'b0;
      gain_load   = 1'b0;
    end

    // time since the loop last ran
    if (!idle_next)
      idle_d = '0;
    else if (!idle_now)
      idle_d = '0;
    else
      idle_d = (idle_q == 16'hffff) ? idle_q : idle_q + 16'd1;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= OFF;
      step_q      <= '0;
      bit_q       <= '0;
      end_trial_q <= 1'b0;
      votes_q     <= '0;
      hits_q      <= '0;
      misses_q    <= '0;
      timeouts_q  <= '0;
      unlocked_q  <= '0;
      recent_q    <= '0;
      idle_q      <= '0;
      counting_q  <= 1'b0;
      mirror_q    <= 1'b0;
      null_q      <= '0;
      frames_q    <= '0;
      flipped_q   <= 1'b0;
      valid_q     <= 1'b0;
      ready_q     <= 1'b0;
      lock        <= 1'b0;
      cal_fail    <= 1'b0;
      band_fail   <= 1'b0;
      bias_en     <= 1'b0;
      preset      <= 1'b0;
      out_en      <= 1'b0;
    end else begin
      state_q     <= state_d;
      step_q      <= step_d;
      bit_q       <= bit_d;
      end_trial_q <= end_trial_d;
      votes_q     <= votes_d;
      hits_q      <= hits_d;
      misses_q    <= misses_d;
      timeouts_q  <= timeouts_d;
      unlocked_q  <= unlocked_d;
      recent_q    <= recent_d;
      idle_q      <= idle_d;
      counting_q  <= counting_d;
      mirror_q    <= mirror_d;
      null_q      <= null_d;
      frames_q    <= frames_d;
      flipped_q   <= flipped_d;
      valid_q     <= valid_d;
      ready_q     <= ready_d;
      lock        <= lock_d;
      cal_fail    <= cal_fail_d;
      band_fail   <= band_fail_d;
      // The bias stays up for two cycles after the loop stops, while the
      // pump turns off and the ring parks.
      bias_en     <= !idle_next || (bias_en && idle_d < SHUTDOWN_CYCLES);
      preset      <= state_d == START || state_d == BAND;
      // The output opens on the edge that enters TRACK, which after a wake is
      // the edge that launches the ring from park, and closes on the edge that
      // leaves it, so clk_out never carries a parked or searching ring.
      out_en      <= state_d == TRACK && !standby;
    end
  end

endmodule

`timescale 1ns / 1ps

// Whalock sequencer testbench with a behavioural ring and detectors
module whalock_logic_tb;

  localparam real PERIOD = 20.0;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] DIVIDE  = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] REFRESH = 3'd5;
  localparam logic [2:0] GAIN    = 3'd6;

  localparam logic [3:0] S_OFF     = 4'd0;
  localparam logic [3:0] S_START   = 4'd1;
  localparam logic [3:0] S_BAND    = 4'd2;
  localparam logic [3:0] S_PULL    = 4'd3;
  localparam logic [3:0] S_TRIM    = 4'd4;
  localparam logic [3:0] S_TRACK   = 4'd5;
  localparam logic [3:0] S_STANDBY = 4'd6;
  localparam logic [3:0] S_WAKE    = 4'd7;
  localparam logic [3:0] S_GAIN    = 4'd8;

  // one gain trial: 16 frames on the far code and 7 counting
  localparam int GAIN_TRIAL = 23;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fast    = 1'b0;
  logic       inwin   = 1'b0;
  logic       early   = 1'b0;
  logic       pairwin = 1'b0;
  logic       reg_we  = 1'b0;
  logic [2:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [3:0] gain;
  logic [3:0] n;
  logic       bias_en, pump_en, preset, park, out_en;
  logic       lock, cal_fail, band_fail;
  logic [3:0] state;

  whalock_logic dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // Behavioural ring and detectors. The ring can lock on its own band
  // and the two codes above it, inwin comes pull_frames comparisons after
  // the pump is enabled, and early is decided by the trim code against
  // trim_target (alternating at exactly the target unless crisp is set).
  // force_slip stands for a ring that misses the injection, which leaves
  // the PFD pair in window but drops pairwin. force_offset stands for a
  // pump that balances the PFD pair outside inwin while the mux pair stays
  // within 50 ps, so it drops inwin alone. In GAIN the ring's last cycle
  // lags the trim code as the loop settles, ring_trim moving by g times the
  // difference each frame, with g = loop_g at gain code 3 and proportional
  // to the pump multiplier. Everywhere else it sits on the code at once.
  int   plant_band   = 5;
  int   trim_target  = 21;
  int   pull_frames  = 12;
  logic force_miss   = 1'b0;
  logic force_slip   = 1'b0;
  logic force_offset = 1'b0;
  logic early_stuck  = 1'b0;
  logic crisp        = 1'b0;
  real  loop_g       = 0.25;
  real  ring_trim    = 16.0;
  int   pumping      = 0;
  logic toggle       = 1'b0;

  function automatic real loop_gain(input logic [3:0] code);
    real g;
    g = loop_g * (2 + code) / 5.0;
    return (g > 1.0) ? 1.0 : g;
  endfunction

  always @(posedge ref_clk) begin
    logic lockable;
    lockable = band >= plant_band && band <= plant_band + 2;
    pumping  = (pump_en && lockable) ? pumping + 1 : 0;
    toggle   = ~toggle;
    if (park) begin
      fast    <= 1'b0;
      inwin   <= 1'b0;
      pairwin <= 1'b0;
    end else if (preset || !pump_en) begin
      fast    <= band < plant_band;
      inwin   <= 1'b0;
      pairwin <= 1'b0;
    end else begin
      fast    <= band < plant_band || (lockable && pumping < pull_frames && toggle);
      inwin   <= lockable && pumping >= pull_frames && !force_miss && !force_offset;
      pairwin <= lockable && pumping >= pull_frames && !force_miss && !force_slip;
    end
    if (state != S_GAIN)
      ring_trim = trim;
    if (early_stuck)
      early <= 1'b1;
    else if (ring_trim > trim_target - 0.5 && ring_trim < trim_target + 0.5 && !crisp)
      early <= toggle;
    else
      early <= ring_trim > trim_target + 0.5;
    if (state == S_GAIN)
      ring_trim = ring_trim + loop_gain(gain) * (trim - ring_trim);
  end

  // cycles spent in GAIN since the last reset
  int gain_cycles = 0;
  always @(posedge ref_clk)
    if (state == S_GAIN)
      gain_cycles++;

  // checks
  int errors = 0;
  int reset_unknowns = 0;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      errors++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data  = reg_rdata;
  endtask

  task automatic wait_state(input logic [3:0] target, input int cycles, output int waited);
    waited = 0;
    while (state !== target) begin
      @(posedge ref_clk);
      #1;
      waited++;
      if (waited > cycles)
        $fatal(1, "state %0d not reached within %0d cycles (state %0d)", target, cycles, state);
    end
  endtask

  task automatic wait_lock(input int cycles, output int waited);
    waited = 0;
    while (!lock && waited < cycles) begin
      @(posedge ref_clk);
      #1 waited++;
    end
  endtask

  function automatic int unknown_outputs;
    logic [36:0] outputs;
    int count;
    outputs = {reg_rdata, band, trim, gain, n, bias_en, pump_en, preset, park, out_en,
               lock, cal_fail, band_fail, state};
    count = 0;
    foreach (outputs[index])
      if ($isunknown(outputs[index]))
        count++;
    return count;
  endfunction

  // Reset from whatever state the last case left, and count the output
  // bits that are still unknown once reset has been applied.
  task automatic reset_dut;
    rst_n       = 1'b0;
    force_miss  = 1'b0;
    force_slip  = 1'b0;
    force_offset = 1'b0;
    early_stuck = 1'b0;
    crisp       = 1'b0;
    plant_band  = 5;
    trim_target = 21;
    loop_g      = 0.25;
    gain_cycles = 0;
    #1 reset_unknowns += unknown_outputs();
    #(3 * PERIOD);
    @(negedge ref_clk);
    rst_n = 1'b1;
    #1 reset_unknowns += unknown_outputs();
  endtask

  // edge times for the standby and wake checks
  realtime bias_rise, bias_fall, park_rise, park_fall, pump_rise, pump_fall, out_rise, out_fall;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(posedge park) park_rise = $realtime;
  always @(negedge park) park_fall = $realtime;
  always @(posedge pump_en) pump_rise = $realtime;
  always @(negedge pump_en) pump_fall = $realtime;
  always @(posedge out_en) out_rise = $realtime;
  always @(negedge out_en) out_fall = $realtime;

  // park and pump_en never overlap, and both move only on falling edges
  always @(park) begin
    if (rst_n) begin
      check(ref_clk == 1'b0, "park changed away from a falling edge of ref_clk");
      check(!(park && pump_en), "park asserted with the pump enabled");
    end
  end

  always @(pump_en) begin
    if (rst_n) begin
      check(ref_clk == 1'b0, "pump_en changed away from a falling edge of ref_clk");
      check(!(park && pump_en), "pump enabled while parked");
    end
  end

  // clk_out runs in TRACK alone, and is gated from the edge after standby is
  // requested; standby_seen is the standby bit that the last edge saw
  logic standby_seen = 1'b0;
  always @(posedge ref_clk) begin
    #2;
    if (rst_n)
      check(out_en == (state == S_TRACK && !standby_seen),
            $sformatf("out_en %0b in state %0d with standby %0b", out_en, state, standby_seen));
    standby_seen = dut.standby;
  end

  always @(out_en or park)
    if (rst_n)
      check(!(out_en && park), "out_en high while parked");

  int      waited, cycles, lock_cycles, refresh_start;
  logic [4:0] null_code;
  logic [7:0] data;
  realtime enabled;

  initial begin
    $timeformat(-9, 1, "", 8);

    // reset values
    rst_n = 1'b0;
    #(PERIOD / 4);
    reset_unknowns += unknown_outputs();
    reset_dut();
    $display("reset_unknowns = %0d", reset_unknowns);
    check(reset_unknowns == 0, "unknown output after reset");
    check(state == S_OFF && park && !bias_en && !pump_en && !preset && !lock && !out_en,
          "OFF outputs after reset");
    check(band == 4'd8 && trim == 5'd16 && gain == 4'd3 && n == 4'd12, "reset codes");
    read_reg(GAIN, data);
    check(data == 8'h03, $sformatf("GAIN reads %02h after reset, not 03", data));
    read_reg(DIVIDE, data);
    check(data == 8'd12, "DIVIDE reads back 12");
    read_reg(REFRESH, data);
    check(data == 8'd8, "REFRESH reads back 8");
    write_reg(DIVIDE, 8'd3);
    read_reg(DIVIDE, data);
    check(data == 8'd10 && n == 4'd10, "DIVIDE below 10 is raised to 10");
    write_reg(DIVIDE, 8'd12);

    // cold start, on the lowest null that mirrors the gain step
    trim_target = 22;
    write_reg(CONTROL, 8'h01);
    enabled = $realtime;
    wait_state(S_START, 2, waited);
    check(bias_en && preset && !pump_en && !out_en, "START outputs");
    @(negedge ref_clk);
    #1 check(park, "park held for the first START cycles");
    wait_state(S_BAND, 16, waited);
    check(!park && preset && !pump_en, "BAND runs parked off with the pump off and vctrl preset");
    wait_state(S_PULL, 20, waited);
    check(waited == 20, $sformatf("band search took %0d cycles, not 20", waited));
    check(band == plant_band, $sformatf("band search found %0d, not %0d", band, plant_band));
    check(!preset, "PULL drops the preset");
    @(negedge ref_clk);
    #1 check(pump_en, "PULL enables the pump on the falling edge");
    wait_state(S_TRIM, 28, waited);
    check(!band_fail, "band_fail after a clean pull-in");
    wait_state(S_GAIN, 140, waited);
    check(waited == 140, $sformatf("trim search took %0d cycles, not 140", waited));
    // a null above 21 leaves no room 10 codes up, so the first step is 10 codes down
    null_code = trim + 5'd10;
    check(null_code == trim_target, $sformatf("trim search found %0d, not %0d", null_code, trim_target));
    check(gain == 4'd8 && pump_en && !preset,
          "GAIN did not start its first trial at code 8 with the pump on");
    read_reg(STATUS, data);
    check(data == {1'b0, S_GAIN, 3'b000}, $sformatf("STATUS reads %02h in GAIN", data));
    wait_state(S_TRACK, 5 * GAIN_TRIAL, waited);
    check(waited == 4 * GAIN_TRIAL, $sformatf("gain search took %0d cycles, not %0d", waited,
                                              4 * GAIN_TRIAL));
    check(trim == null_code, $sformatf("trim %0d after GAIN, not the null %0d", trim, null_code));
    check(out_en && out_rise == $realtime - 1, "out_en did not open on the edge into TRACK");
    $display("gain code %0d, g = %0.3f", gain, loop_gain(gain));
    // early flips half a code past the null, so a rising step keeps g up to 0.37
    check(loop_gain(gain) > 0.22 && loop_gain(gain) < 0.38,
          $sformatf("gain code %0d gives g = %0.3f", gain, loop_gain(gain)));
    check(loop_gain(gain + 4'd1) > 0.31, "a higher gain code would have settled in window too");
    check(!cal_fail, "cal_fail after a clean calibration");
    check(!lock, "lock before the tracking hits");
    wait_lock(20, cycles);
    check(lock, "no lock in TRACK");
    lock_cycles = int'(($realtime - enabled) / PERIOD);
    $display("cold lock after %0d reference cycles", lock_cycles);
    check(lock_cycles <= 212 + 4 * GAIN_TRIAL, "cold lock over the 304-cycle budget");
    read_reg(STATUS, data);
    check(data == {1'b0, S_TRACK, 1'b0, 1'b0, 1'b1}, $sformatf("STATUS reads %02h", data));
    read_reg(CONTROL, data);
    check(data == 8'h05, $sformatf("CONTROL reads %02h, not enabled with valid codes", data));
    read_reg(GAIN, data);
    check(data == {4'd0, gain}, "GAIN reads back the calibrated code");
    read_reg(BAND, data);
    check(data == {4'd0, band}, "BAND reads back the searched code");

    // trim tracking follows a drift of the target
    trim_target = 23;
    repeat (120) @(posedge ref_clk);
    #1 check(trim == 5'd23, $sformatf("trim tracked to %0d, not 23", trim));
    check(lock, "lock lost while tracking the trim");

    // lock loss after four misses, and lock again
    @(negedge ref_clk);
    force_miss = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 check(lock, "lock lost after three misses");
    @(posedge ref_clk);
    #1 check(!lock, "lock held after four misses");
    @(negedge ref_clk);
    force_miss = 1'b0;
    repeat (12) @(posedge ref_clk);
    #1 check(lock, "lock not regained");

    // a missed injection drops pairwin alone, and lock must fall all the same
    @(negedge ref_clk);
    force_slip = 1'b1;
    repeat (5) @(posedge ref_clk);
    #1 check(!lock, "lock held with the PFD pair in window and pairwin low");
    @(negedge ref_clk);
    force_slip = 1'b0;
    repeat (12) @(posedge ref_clk);
    #1 check(lock, "lock not regained after the missed injections");

    // a PFD pair balanced outside inwin neither drops lock nor keeps it from rising
    @(negedge ref_clk);
    force_offset = 1'b1;
    repeat (40) @(posedge ref_clk);
    #1 check(lock, "lock fell with the mux pair in window and inwin low");
    @(negedge ref_clk);
    force_miss = 1'b1;
    repeat (5) @(posedge ref_clk);
    #1 check(!lock, "lock held after four misses off centre");
    @(negedge ref_clk);
    force_miss = 1'b0;
    repeat (9) @(posedge ref_clk);
    #1 check(lock, "no lock with the PFD pair outside inwin");
    cycles = 0;
    repeat (300) begin
      @(posedge ref_clk);
      #1 cycles += !lock || state != S_TRACK;
    end
    check(cycles == 0, $sformatf("lock low for %0d cycles off centre", cycles));
    @(negedge ref_clk);
    force_offset = 1'b0;

    // standby entry: pump off mid-frame, park a cycle later, then bias off
    write_reg(CONTROL, 8'h03);
    wait_state(S_STANDBY, 2, waited);
    repeat (3) @(posedge ref_clk);
    #1 check(!bias_en && !pump_en && !preset && !lock && park && !out_en, "STANDBY outputs");
    check(park_rise - pump_fall == PERIOD,
          $sformatf("park rose %0.1f ns after pump_en fell, not 20 ns", park_rise - pump_fall));
    check(bias_fall - park_rise == PERIOD / 2,
          $sformatf("bias_en fell %0.1f ns after park rose, not 10 ns", bias_fall - park_rise));
    check(band == plant_band && trim == 5'd23, "codes lost in STANDBY");
    read_reg(CONTROL, data);
    check(data[3:2] == 2'b11, "STANDBY entered from lock is not ready with valid codes");

    // wake: bias for two cycles parked, release on a falling edge, pump a cycle later
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 6, waited);
    check(out_en, "out_en low after WAKE");
    check(out_rise - park_fall == PERIOD / 2,
          $sformatf("out_en rose %0.1f ns after the release, not on the launching edge",
                    out_rise - park_fall));
    @(negedge ref_clk);
    #1 check(pump_en, "pump off after WAKE");
    check(park_fall - bias_rise == 2.5 * PERIOD,
          $sformatf("park released %0.1f ns after bias_en, not 50 ns", park_fall - bias_rise));
    check(pump_rise - park_fall == PERIOD,
          $sformatf("pump_en rose %0.1f ns after the release, not 20 ns", pump_rise - park_fall));
    wait_lock(40, cycles);
    check(lock, "no lock after WAKE");

    // refresh every 256 cycles with the output gated
    write_reg(REFRESH, 8'd1);
    write_reg(CONTROL, 8'h03);
    wait_state(S_STANDBY, 2, waited);
    wait_state(S_WAKE, 300, waited);
    check(waited >= 250 && waited <= 257, $sformatf("refresh after %0d cycles, not 256", waited));
    check(bias_en && !out_en, "refresh runs without bias or with the output open");
    wait_state(S_TRACK, 4, waited);
    refresh_start = 0;
    while (state == S_TRACK && refresh_start < 70) begin
      @(posedge ref_clk);
      #1 refresh_start++;
    end
    check(state == S_STANDBY, "refresh did not park again");
    check(refresh_start == pull_frames + 4,
          $sformatf("refresh parked after %0d cycles in TRACK, not %0d", refresh_start,
                    pull_frames + 4));

    // a wake during a refresh stays awake and opens the output
    wait_state(S_TRACK, 300, waited);
    repeat (3) @(posedge ref_clk);
    write_reg(CONTROL, 8'h01);
    repeat (2) @(posedge ref_clk);
    #1 check(out_en && state == S_TRACK, "wake during a refresh did not open out_en");
    wait_lock(40, cycles);
    check(lock && state == S_TRACK, "no lock after a wake during a refresh");
    write_reg(REFRESH, 8'd8);

    // disable
    write_reg(CONTROL, 8'h00);
    wait_state(S_OFF, 2, waited);
    repeat (3) @(posedge ref_clk);
    #1 check(!bias_en && !pump_en && !lock && !out_en && park, "OFF outputs after disable");

    // calibration that cannot succeed: early stays high, and code 0 gets one more trial
    reset_dut();
    early_stuck = 1'b1;
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 16 + 20 + 28 + 140 + 28 + 4, waited);
    check(cal_fail, "cal_fail not set with early stuck high");
    check(trim == 5'd0, $sformatf("trim ended at %0d, not 0", trim));
    cycles = 0;
    while (state == S_TRACK && cycles < 300) begin
      check(!lock, "lock reported after a failed calibration");
      @(posedge ref_clk);
      #1 cycles++;
    end
    check(state == S_START, $sformatf("no restart from TRACK after %0d cycles", cycles));
    check(!out_en && out_fall == $realtime - 1, "out_en did not close on the restart");
    check(cycles == 256, $sformatf("restart after %0d cycles, not 256", cycles));
    check(!cal_fail, "cal_fail not cleared by the restart");

    // trim crossing between codes 0 and 1
    reset_dut();
    crisp       = 1'b1;
    trim_target = 0;
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 16 + 20 + 28 + 140 + 28 + 4, waited);
    check(waited > 140 + 20, "no extra trial at code 0");
    check(trim == 5'd0 && !cal_fail, $sformatf("crossing at code 0 gave trim %0d, cal_fail %0b",
                                               trim, cal_fail));
    check(gain_cycles == 0 && gain == 4'd3, "GAIN ran with no room for its trim steps");
    wait_lock(20, cycles);
    check(lock, "no lock with the crossing at code 0");

    // crossing above code 31
    reset_dut();
    crisp       = 1'b1;
    trim_target = 40;
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 16 + 20 + 28 + 140 + 28 + 4, waited);
    check(trim == 5'd31 && cal_fail, $sformatf("crossing above 31 gave trim %0d, cal_fail %0b",
                                               trim, cal_fail));
    check(gain_cycles == 0, "GAIN ran after a failed trim search");

    // gain far too low: the search ends on 15, in window at g = 0.08 and out of it at
    // 0.04, where cal_fail keeps lock low; the null at 12 steps the trim up first
    for (int low = 0; low < 2; low++) begin
      reset_dut();
      trim_target = 12;
      loop_g      = low ? 0.04 : 0.08;
      write_reg(CONTROL, 8'h01);
      wait_state(S_GAIN, 16 + 20 + 28 + 140 + 4, waited);
      check(trim == 5'd22, $sformatf("far code %0d, not 10 above the null 12", trim));
      wait_state(S_TRACK, 5 * GAIN_TRIAL, waited);
      check(waited == 4 * GAIN_TRIAL, $sformatf("search to code 15 took %0d cycles", waited));
      check(gain == 4'd15 && trim == 5'd12, $sformatf("g = %0.2f at code 3 ended on gain %0d, trim %0d",
                                                      loop_g, gain, trim));
      check(cal_fail == low, $sformatf("g = %0.2f at code 3 gave cal_fail %0b", loop_g, cal_fail));
      wait_lock(40, cycles);
      check(lock != low, $sformatf("g = %0.2f at code 3 gave lock %0b", loop_g, lock));
    end

    // gain far too high: code 0 gets one more trial, in window at g = 0.75 and out of it at 1.25
    for (int high = 0; high < 2; high++) begin
      reset_dut();
      loop_g = high ? 1.25 : 0.75;
      write_reg(CONTROL, 8'h01);
      wait_state(S_GAIN, 16 + 20 + 28 + 140 + 4, waited);
      check(trim == 5'd31, $sformatf("far code %0d, not 10 above the null 21", trim));
      wait_state(S_TRACK, 6 * GAIN_TRIAL, waited);
      check(waited == 5 * GAIN_TRIAL, $sformatf("search to code 0 took %0d cycles", waited));
      check(gain == 4'd0 && trim == 5'd21, $sformatf("g = %0.2f at code 3 ended on gain %0d, trim %0d",
                                                     loop_g, gain, trim));
      check(cal_fail == high, $sformatf("g = %0.2f at code 3 gave cal_fail %0b", loop_g, cal_fail));
      if (high) begin
        cycles = 0;
        while (state == S_TRACK && cycles < 300) begin
          check(!lock, "lock reported after a failed gain calibration");
          @(posedge ref_clk);
          #1 cycles++;
        end
        check(state == S_START && cycles == 256, "no restart 256 cycles after a failed gain calibration");
        wait_state(S_BAND, 17, waited);
        check(gain == 4'd3 && !cal_fail, "a new calibration did not start at gain code 3");
      end else begin
        wait_lock(20, cycles);
        check(lock, "no lock on gain code 0");
      end
    end

    // the gain override freezes the code and skips the calibration
    reset_dut();
    write_reg(GAIN, 8'h10 | 8'd7);
    read_reg(GAIN, data);
    check(data == 8'h17, $sformatf("GAIN reads %02h under its override", data));
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 16 + 20 + 28 + 140 + 4, waited);
    check(gain_cycles == 0 && gain == 4'd7, "gain calibrated or moved under its override");
    wait_lock(20, cycles);
    check(lock, "no lock under the gain override");
    write_reg(DIVIDE, 8'd11);
    wait_state(S_START, 2, waited);
    check(gain == 4'd7, "a new N moved the gain under its override");

    // pull-in that cannot succeed: every band is fast
    reset_dut();
    plant_band = 16;
    write_reg(CONTROL, 8'h01);
    wait_state(S_PULL, 40, waited);
    check(band == 4'd15, "band search with every band fast did not end at 15");
    wait_state(S_TRIM, 3 * 64 + 2, waited);
    check(waited == 192, $sformatf("band_fail after %0d cycles of PULL, not 192", waited));
    check(band_fail, "band_fail not set after three timeouts");

    // restore: the part pulls in parked before a wake, then tracks its trim
    reset_dut();
    write_reg(BAND, 8'd6);
    write_reg(TRIM, 8'd19);
    write_reg(GAIN, 8'd11);
    write_reg(CONTROL, 8'h07);
    read_reg(CONTROL, data);
    check(data[2], "restore did not mark the codes valid");
    wait_state(S_START, 4, waited);
    check(!out_en, "pull-in after a restore opened the output");
    wait_state(S_PULL, 17, waited);
    wait_state(S_TRACK, 30, waited);
    check(band == 4'd6 && trim == 5'd19, "restored codes searched again");
    wait_state(S_STANDBY, 20, waited);
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 6, waited);
    wait_lock(40, cycles);
    check(lock && band == 4'd6, "restored part does not lock on its band");
    repeat (100) @(posedge ref_clk);
    #1 check(trim == 5'd21, $sformatf("restored trim tracked to %0d, not 21", trim));
    check(gain == 4'd11 && gain_cycles == 0, "restored gain code calibrated again");
    write_reg(CONTROL, 8'h03);
    wait_state(S_STANDBY, 8, waited);
    check(gain == 4'd11, "gain code lost in STANDBY");

    // test start in lock: a restore with vctrl taken as charged wakes straight into TRACK
    reset_dut();
    plant_band = 6;
    write_reg(BAND, 8'd6);
    write_reg(TRIM, 8'd19);
    write_reg(CONTROL, 8'h0D);
    read_reg(CONTROL, data);
    check(data[3:2] == 2'b11, "charged restore did not mark the codes valid and vctrl ready");
    wait_state(S_TRACK, 8, waited);
    check(band == 4'd6 && trim == 5'd19 && !preset, "charged restore searched or preset");
    wait_lock(20, cycles);
    check(lock, "no lock after a charged restore");

    // a restored band that cannot pull in is searched again
    reset_dut();
    plant_band = 9;
    write_reg(BAND, 8'd5);
    write_reg(TRIM, 8'd19);
    write_reg(CONTROL, 8'h07);
    wait_state(S_PULL, 20, waited);
    wait_state(S_START, 64, waited);
    read_reg(CONTROL, data);
    check(!data[2], "valid codes kept after a restored band timed out");
    wait_state(S_BAND, 17, waited);
    wait_state(S_STANDBY, 20 + 28 + 140 + 5 * GAIN_TRIAL + 40, waited);
    check(band == 4'd9 && trim == 5'd21, $sformatf("search after restore gave band %0d trim %0d",
                                                   band, trim));
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 6, waited);
    wait_lock(40, cycles);
    check(lock, "no lock after the band was searched again");

    // the test override freezes the trim
    write_reg(TRIM, 8'h20 | 8'd17);
    repeat (100) @(posedge ref_clk);
    #1 check(trim == 5'd17, "trim moved under its override");
    write_reg(TRIM, 8'd17);
    repeat (200) @(posedge ref_clk);
    #1 check(trim == 5'd21, $sformatf("trim tracked to %0d after the override cleared", trim));

    // a change of N clears the codes, and a rewrite of the same N keeps them
    write_reg(CONTROL, 8'h00);
    write_reg(DIVIDE, 8'd12);
    read_reg(CONTROL, data);
    check(data[2], "rewriting the same N cleared the codes");
    check(gain != 4'd3, "no calibrated gain code to clear");
    write_reg(DIVIDE, 8'd15);
    read_reg(CONTROL, data);
    check(!data[2], "a new N kept the codes valid");
    read_reg(GAIN, data);
    check(data == 8'h03 && gain == 4'd3, $sformatf("GAIN reads %02h after a new N, not 03", data));
    write_reg(CONTROL, 8'h03);
    wait_state(S_START, 2, waited);
    wait_state(S_BAND, 17, waited);
    wait_state(S_STANDBY, 20 + 28 + 140 + 5 * GAIN_TRIAL + 40, waited);
    read_reg(CONTROL, data);
    check(data[3:2] == 2'b11, "calibration for the new N left no valid codes");

    // enable cleared for longer than an interval makes vctrl stale
    write_reg(REFRESH, 8'd1);
    write_reg(CONTROL, 8'h00);
    repeat (300) @(posedge ref_clk);
    read_reg(CONTROL, data);
    check(data[3:2] == 2'b01, "vctrl still ready after an interval off");
    write_reg(CONTROL, 8'h01);
    wait_state(S_START, 3, waited);
    wait_state(S_PULL, 17, waited);
    wait_state(S_TRACK, 30, waited);
    wait_lock(40, cycles);
    check(lock, "no lock after a stale restart");

    // a change of N while running starts again
    write_reg(DIVIDE, 8'd10);
    wait_state(S_START, 2, waited);
    check(!lock, "lock held across a change of N");
    check(!out_en, "out_en held across a change of N");

    $display("testbench_failures = %0d", errors);
    if (errors != 0)
      $fatal(1, "%0d checks failed", errors);
    $display("PASS");
    $finish;
  end

  initial begin
    #(40000 * PERIOD);
    $fatal(1, "testbench timeout");
  end

endmodule

`timescale 1ns / 1ps

// Whalock sequencer testbench with a behavioural ring and detectors
module whalock_logic_tb;

  localparam real PERIOD = 20.0;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] DIVIDE  = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;

  localparam logic [2:0] S_OFF     = 3'd0;
  localparam logic [2:0] S_START   = 3'd1;
  localparam logic [2:0] S_BAND    = 3'd2;
  localparam logic [2:0] S_PULL    = 3'd3;
  localparam logic [2:0] S_TRIM    = 3'd4;
  localparam logic [2:0] S_TRACK   = 3'd5;
  localparam logic [2:0] S_STANDBY = 3'd6;
  localparam logic [2:0] S_WAKE    = 3'd7;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fast    = 1'b0;
  logic       inwin   = 1'b0;
  logic       early   = 1'b0;
  logic       reg_we  = 1'b0;
  logic [2:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [3:0] n;
  logic       bias_en, pump_en, preset, park;
  logic       lock, cal_fail, band_fail;
  logic [2:0] state;

  whalock_logic dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  // Behavioural ring and detectors. The ring can lock on its own band
  // and the two codes above it, inwin comes pull_frames comparisons after
  // the pump is enabled, and early is decided by the trim code against
  // trim_target (alternating at exactly the target).
  int   plant_band   = 5;
  int   trim_target  = 21;
  int   pull_frames  = 12;
  logic force_miss   = 1'b0;
  logic early_stuck  = 1'b0;
  int   pumping      = 0;
  logic toggle       = 1'b0;

  always @(posedge ref_clk) begin
    logic lockable;
    lockable = band >= plant_band && band <= plant_band + 2;
    pumping  = (pump_en && lockable) ? pumping + 1 : 0;
    toggle   = ~toggle;
    if (park) begin
      fast  <= 1'b0;
      inwin <= 1'b0;
    end else if (preset || !pump_en) begin
      fast  <= band < plant_band;
      inwin <= 1'b0;
    end else begin
      fast  <= band < plant_band || (lockable && pumping < pull_frames && toggle);
      inwin <= lockable && pumping >= pull_frames && !force_miss;
    end
    if (early_stuck)
      early <= 1'b1;
    else if (trim == trim_target)
      early <= toggle;
    else
      early <= trim > trim_target;
  end

  // checks
  int errors = 0;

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

  task automatic wait_state(input logic [2:0] target, input int cycles, output int waited);
    waited = 0;
    while (state !== target) begin
      @(posedge ref_clk);
      #1;
      waited++;
      if (waited > cycles)
        $fatal(1, "state %0d not reached within %0d cycles (state %0d)", target, cycles, state);
    end
  endtask

  task automatic reset_dut;
    rst_n       = 1'b0;
    force_miss  = 1'b0;
    early_stuck = 1'b0;
    #(3 * PERIOD);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  function automatic logic outputs_known;
    return !$isunknown({reg_rdata, band, trim, n, bias_en, pump_en, preset, park,
                        lock, cal_fail, band_fail, state});
  endfunction

  // edge times for the standby and wake checks
  realtime bias_rise, bias_fall, park_rise, park_fall, pump_rise, pump_fall;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(posedge park) park_rise = $realtime;
  always @(negedge park) park_fall = $realtime;
  always @(posedge pump_en) pump_rise = $realtime;
  always @(negedge pump_en) pump_fall = $realtime;

  // park and pump_en never overlap, and park moves only on falling edges
  always @(park) begin
    if (rst_n) begin
      check(ref_clk == 1'b0, "park changed away from a falling edge of ref_clk");
      check(!(park && pump_en), "park asserted with the pump enabled");
    end
  end

  int      waited, cycles, lock_cycles;
  logic [7:0] data;
  realtime enabled;

  initial begin
    $timeformat(-9, 1, "", 8);

    // reset values
    rst_n = 1'b0;
    #(PERIOD / 4);
    check(outputs_known(), "unknown output during reset");
    reset_dut();
    #1;
    check(outputs_known(), "unknown output after reset");
    check(state == S_OFF && park && !bias_en && !pump_en && !preset && !lock,
          "OFF outputs after reset");
    check(band == 4'd8 && trim == 5'd16 && n == 4'd12, "reset codes");
    read_reg(DIVIDE, data);
    check(data == 8'd12, "DIVIDE reads back 12");
    write_reg(DIVIDE, 8'd3);
    read_reg(DIVIDE, data);
    check(data == 8'd10 && n == 4'd10, "DIVIDE below 10 is raised to 10");
    write_reg(DIVIDE, 8'd12);

    // cold start
    write_reg(CONTROL, 8'h01);
    enabled = $realtime;
    wait_state(S_START, 2, waited);
    check(bias_en && preset && !pump_en, "START outputs");
    @(negedge ref_clk);
    #1 check(park, "park held for the first START cycles");
    wait_state(S_BAND, 16, waited);
    check(!park && preset && !pump_en, "BAND runs parked off with the pump off and vctrl preset");
    wait_state(S_PULL, 20, waited);
    check(waited == 20, $sformatf("band search took %0d cycles, not 20", waited));
    check(band == plant_band, $sformatf("band search found %0d, not %0d", band, plant_band));
    check(pump_en && !preset, "PULL enables the pump and drops the preset");
    wait_state(S_TRIM, 28, waited);
    check(!band_fail, "band_fail after a clean pull-in");
    wait_state(S_TRACK, 140, waited);
    check(waited == 140, $sformatf("trim search took %0d cycles, not 140", waited));
    check(trim == trim_target, $sformatf("trim search found %0d, not %0d", trim, trim_target));
    check(!cal_fail, "cal_fail after a clean trim search");
    check(!lock, "lock before the tracking hits");
    cycles = 0;
    while (!lock && cycles < 20) begin
      @(posedge ref_clk);
      #1 cycles++;
    end
    check(lock, "no lock in TRACK");
    lock_cycles = int'(($realtime - enabled) / PERIOD);
    $display("cold lock after %0d reference cycles", lock_cycles);
    check(lock_cycles <= 212, "cold lock over the 212-cycle budget");
    read_reg(STATUS, data);
    check(data == {2'b00, S_TRACK, 1'b0, 1'b0, 1'b1}, $sformatf("STATUS reads %02h", data));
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

    // standby
    write_reg(CONTROL, 8'h03);
    wait_state(S_STANDBY, 2, waited);
    check(!bias_en && !pump_en && !preset && !lock, "STANDBY outputs");
    @(negedge ref_clk);
    #1 check(park, "park not asserted on the falling edge after STANDBY");
    check(park_rise - pump_fall == PERIOD / 2, "park rose other than half a cycle after pump_en fell");
    check(band == plant_band && trim == 5'd23, "codes lost in STANDBY");
    repeat (10) @(posedge ref_clk);

    // wake: bias for two cycles parked, release on a falling edge, pump on the launch edge
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 6, waited);
    check(pump_en, "pump off after WAKE");
    check(park_fall - bias_rise == 2.5 * PERIOD,
          $sformatf("park released %0.1f ns after bias_en, not 50 ns", park_fall - bias_rise));
    check(pump_rise - park_fall == PERIOD / 2,
          $sformatf("pump_en rose %0.1f ns after the release, not 10 ns", pump_rise - park_fall));
    cycles = 0;
    while (!lock && cycles < 40) begin
      @(posedge ref_clk);
      #1 cycles++;
    end
    check(lock, "no lock after WAKE");

    // disable
    write_reg(CONTROL, 8'h00);
    wait_state(S_OFF, 2, waited);
    check(!bias_en && !pump_en && !lock, "OFF outputs after disable");

    // calibration that cannot succeed: early stays high
    reset_dut();
    early_stuck = 1'b1;
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 16 + 20 + 28 + 140 + 4, waited);
    check(cal_fail, "cal_fail not set with early stuck high");
    check(trim == 5'd0, $sformatf("trim ended at %0d, not 0", trim));
    cycles = 0;
    while (state == S_TRACK && cycles < 300) begin
      check(!lock, "lock reported after a failed calibration");
      @(posedge ref_clk);
      #1 cycles++;
    end
    check(inwin && state == S_START, $sformatf("no restart from TRACK after %0d cycles", cycles));
    check(cycles == 256, $sformatf("restart after %0d cycles, not 256", cycles));
    check(!cal_fail, "cal_fail not cleared by the restart");

    // pull-in that cannot succeed: every band is fast
    reset_dut();
    plant_band = 16;
    write_reg(CONTROL, 8'h01);
    wait_state(S_PULL, 40, waited);
    check(band == 4'd15, "band search with every band fast did not end at 15");
    wait_state(S_TRIM, 3 * 64 + 2, waited);
    check(waited == 192, $sformatf("band_fail after %0d cycles of PULL, not 192", waited));
    check(band_fail, "band_fail not set after three timeouts");
    plant_band = 5;

    // restored codes: straight to STANDBY, then wake into TRACK
    reset_dut();
    write_reg(BAND, 8'h10 | 8'd6);
    write_reg(TRIM, 8'h20 | 8'd19);
    trim_target = 19;
    write_reg(CONTROL, 8'h03);
    wait_state(S_STANDBY, 2, waited);
    check(park && !bias_en && !pump_en, "restored part not parked in STANDBY");
    write_reg(CONTROL, 8'h01);
    wait_state(S_TRACK, 6, waited);
    cycles = 0;
    while (!lock && cycles < 40) begin
      @(posedge ref_clk);
      #1 cycles++;
    end
    check(lock && band == 4'd6 && trim == 5'd19, "restored part does not lock on its codes");

    if (errors != 0)
      $fatal(1, "%0d checks failed", errors);
    $display("PASS");
    $finish;
  end

  initial begin
    #(20000 * PERIOD);
    $fatal(1, "testbench timeout");
  end

endmodule

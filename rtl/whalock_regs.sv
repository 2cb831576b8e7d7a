`timescale 1ns / 1ps

// Whalock register block
module whalock_regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       band_load,
    input  logic [3:0] band_value,
    input  logic       trim_load,
    input  logic [4:0] trim_value,
    input  logic       gain_load,
    input  logic [3:0] gain_value,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       band_fail,
    input  logic [3:0] state,
    input  logic       valid,
    input  logic       ready,

    output logic       enable,
    output logic       standby,
    output logic       restore,
    output logic       charged,
    output logic [3:0] n,
    output logic       n_change,
    output logic       band_override,
    output logic [3:0] band,
    output logic       trim_override,
    output logic [4:0] trim,
    output logic       gain_override,
    output logic [3:0] gain,
    output logic [7:0] refresh
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] DIVIDE  = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] REFRESH = 3'd5;
  localparam logic [2:0] GAIN    = 3'd6;

  localparam logic [3:0] N_MIN         = 4'd10;
  localparam logic [7:0] REFRESH_RESET = 8'd8;
  localparam logic [3:0] GAIN_RESET    = 4'd3;

  logic       write_control, write_divide, write_band, write_trim, write_refresh, write_gain;
  logic [3:0] n_written;

  assign write_control = reg_we && reg_addr == CONTROL;
  assign write_divide  = reg_we && reg_addr == DIVIDE;
  assign write_band    = reg_we && reg_addr == BAND;
  assign write_trim    = reg_we && reg_addr == TRIM;
  assign write_refresh = reg_we && reg_addr == REFRESH;
  assign write_gain    = reg_we && reg_addr == GAIN;

  // The counter has no preload below 10, so smaller ratios are raised to 10.
  assign n_written = (reg_wdata[3:0] < N_MIN) ? N_MIN : reg_wdata[3:0];

  // restore and n_change are single-cycle strobes to the sequencer
  assign restore  = write_control && reg_wdata[2];

  // Test only: a restore that also takes vctrl as charged, so a bench can start a loop in lock.
  assign charged  = write_control && reg_wdata[2] && reg_wdata[3];
  assign n_change = write_divide && n_written != n;

  // control, divide and refresh interval
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable  <= 1'b0;
      standby <= 1'b0;
      n       <= 4'd12;
      refresh <= REFRESH_RESET;
    end else begin
      if (write_control) begin
        enable  <= reg_wdata[0];
        standby <= reg_wdata[1];
      end
      if (write_divide)
        n <= n_written;
      if (write_refresh)
        refresh <= reg_wdata;
    end
  end

  // Each code has one register shared by the port and the sequencer. A
  // register write wins over a sequencer load in the same cycle, and the
  // sequencer never loads a code whose override is set.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override <= 1'b0;
      band          <= 4'd8;
    end else if (write_band) begin
      band_override <= reg_wdata[4];
      band          <= reg_wdata[3:0];
    end else if (band_load && !band_override) begin
      band <= band_value;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_override <= 1'b0;
      trim          <= 5'd16;
    end else if (write_trim) begin
      trim_override <= reg_wdata[5];
      trim          <= reg_wdata[4:0];
    end else if (trim_load && !trim_override) begin
      trim <= trim_value;
    end
  end

  // A new N returns the pump gain to x1, so the next pull-in never runs at a
  // multiplier calibrated for another ratio.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_override <= 1'b0;
      gain          <= GAIN_RESET;
    end else if (write_gain) begin
      gain_override <= reg_wdata[4];
      gain          <= reg_wdata[3:0];
    end else if (!gain_override && n_change) begin
      gain <= GAIN_RESET;
    end else if (gain_load && !gain_override) begin
      gain <= gain_value;
    end
  end

  // read back, with the codes' valid and vctrl's ready flags where restore and charged are written
  always_comb begin
    case (reg_addr)
      CONTROL: reg_rdata = {4'd0, ready, valid, standby, enable};
      DIVIDE:  reg_rdata = {4'd0, n};
      BAND:    reg_rdata = {3'd0, band_override, band};
      TRIM:    reg_rdata = {2'd0, trim_override, trim};
      STATUS:  reg_rdata = {1'b0, state, band_fail, cal_fail, lock};
      REFRESH: reg_rdata = refresh;
      GAIN:    reg_rdata = {3'd0, gain_override, gain};
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule

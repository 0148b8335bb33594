// SHRAM controller: conversion sequencer, 11-bit trip counter, trim register, comparator strobe.
//
// Frame (architecture section 2), in clocks of clk (25 MHz), start held high:
//   10-bit: track 112 | hold 8 | ramp 1026 (= 2^10 + 2) | end 6   = 1152
//    8-bit: track  28 | hold 2 | ramp  258 (= 2^8  + 2) | end 0   =  288
// Edges are numbered from ramp edge 0, the first rising edge of the ramp phase.
//   - The ramp's reset opens on the falling edge half a clock before edge 0 (rst_ramp comes from a
//     falling-edge flip-flop), so the ramp has run half an LSB at edge 0 and a comparator lag of d
//     clocks reads as d - 1/2 (review F2).  It closes on the falling edge after edge 2^N + 1: open
//     2^N + 2 clocks, so the last strobe (edge 2^N + 1) is taken before it closes (review D6).
//   - The comparator latch strobes on sclk, the controller's clock gated by kit clock-gate cells
//     (shram_sclk): rising edges 0, 1, 2, ... of a converting frame, until the trip has been read or
//     edge 2^N + 1 has strobed; never while off, waiting, idle, tracking or holding, or in a discarded
//     frame (review F3).  The capture flip-flop of the comparator output is clocked by the falling
//     edge of the same strobe, half a clock after it (the latch decides within that half clock), so
//     the sequencer reads the strobe of edge k at edge k + 1 (LAT = 1).  A falling-edge strobe
//     (sclk_fall, for the calibration's half-count reading) at k + 1/2 is captured at edge k + 1 and
//     must be read at edge k + 2.
//   - trip = first strobe edge k with cmp = 1:  k = 0 -> code 0 and unr (at edge 0 the ramp has
//     moved half an LSB less the comparator's lag of about half a clock: the input lies below
//     0.1 V);  k = 1 .. 2^N -> code k - 1;  k = 2^N + 1 -> code 2^N - 1 with no flag (the input lies
//     within about one LSB of 0.6 V, on either side, so that ovr flags only an input above 0.6 V);
//     no trip by edge 2^N + 1 -> code 2^N - 1 and ovr (D7).
//     The trip counter is 11 bits and saturates, so a late trip never wraps into a small code.
// After en rises the controller waits 512 clocks for the analog bias, then runs one discarded frame;
// a mode8 change also costs one discarded frame (PG settles after the M0 units switch, D15).
// A trim write (trim_we) goes into the trim register at once and reaches the analog trim lines at
// the next frame's start, never mid-ramp (review F11).
// The calibration search (cal, cal_done, cal_err, selfs) is not built yet: cal is ignored, selfs,
// cal_done and cal_err stay low and sclk_fall stays 0.  When it is built it must keep these rules
// (docs/review.md):
//   R1  calibration and tracking frames hold rst_ramp open for 1030 clocks (four of the six end
//       clocks) and strobe to the window's end, so that a code one trim step past the target (about
//       3 counts at ss_cold) still trips;
//   R2  after the final frames, keep the nearer of the two codes if its mean crossing of VFS lies
//       within 2 counts of edge 1024, else raise cal_err and keep the previous trim;
//   R3  tracking steps the trim only when the half-count crossing lies more than half a trim step
//       plus a quarter count from edge 1024 (a dead band);
//   R4  the half-count reading uses the one latch, strobed in half the final frames on rising and
//       in the other half on falling edges (sclk_fall).
`timescale 1ns / 1ps
module shram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,          // macro enable
    input  logic       start,       // convert: while high, frames follow each other
    input  logic       cal,         // calibration request (search not built yet)
    input  logic       mode8,       // 1: 8-bit range
    input  logic       trim_we,     // write trim_wdata into the trim register
    input  logic [7:0] trim_wdata,
    input  logic [6:0] track_n,     // track clocks; 0 = the range's default (112 or 28)
    input  logic       cmp,         // comparator latch output: 1 when VRAMP > VH at the last strobe
    output logic       en_a,        // analog enable
    output logic       smp,         // T/H track (1) / hold (0)
    output logic       selfs,       // T/H input: 1 = full-scale reference VFS
    output logic       rst_ramp,    // ramp reset (1 = held at VZ), from a falling-edge flip-flop
    output logic       mode8_a,     // analog range select, changed only between frames
    output logic [7:0] trim,        // trim code on the capacitor array, updated at frame starts
    output logic       sclk,        // gated comparator strobe
    output logic       busy,
    output logic       done,        // one-clock pulse: code, ovr, unr valid
    output logic [9:0] code,
    output logic       ovr,
    output logic       unr,
    output logic       cal_done,
    output logic       cal_err
);
  localparam logic [9:0] WAIT_EN = 10'd511;  // 512 clocks after en

  typedef enum logic [2:0] {S_OFF, S_WAIT, S_IDLE, S_TRACK, S_HOLD, S_RAMP, S_END} state_t;
  state_t state;

  logic [10:0] cnt;        // clocks within a phase
  logic [10:0] trip;       // trip edge, saturating
  logic        tripped;
  logic        discard;    // the frame running now is discarded
  logic        mode8_req;
  logic [7:0]  trim_reg;   // written by trim_we; applied at the next frame start
  logic        rst_d;      // rst_ramp as decided on the rising edge; applied on the falling edge
  logic        sclk_rise, sclk_fall;
  logic        cmp_cap;    // comparator output captured by the strobe

  // phase lengths of the range now in use
  logic [10:0] n_track, n_hold, n_ramp, n_end, full;
  always_comb begin
    n_track = (track_n != 7'd0) ? {4'd0, track_n} : (mode8_a ? 11'd28 : 11'd112);
    n_hold  = mode8_a ? 11'd2   : 11'd8;
    n_ramp  = mode8_a ? 11'd258 : 11'd1026;
    n_end   = mode8_a ? 11'd0   : 11'd6;
    full    = mode8_a ? 11'd256 : 11'd1024;
  end

  assign cal_done  = 1'b0;
  assign cal_err   = 1'b0;
  assign selfs     = 1'b0;
  assign sclk_fall = 1'b0;
  assign busy      = (state != S_IDLE) && (state != S_OFF);

  // strobe and its capture flip-flop
  shram_sclk u_sclk (.clk(clk), .en_rise(sclk_rise), .en_fall(sclk_fall), .sclk(sclk));
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) cmp_cap <= 1'b0;
    else        cmp_cap <= cmp;

  // the ramp's reset opens and closes on falling edges
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_ramp <= 1'b1;
    else        rst_ramp <= rst_d;

  // trim register with its write port; reset and uncalibrated value 128
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       trim_reg <= 8'd128;
    else if (trim_we) trim_reg <= trim_wdata;

  // code from the trip edge
  function automatic logic [9:0] code_of(input logic [10:0] t, input logic m8);
    logic [10:0] c;
    c = t - 11'd1;
    return m8 ? {2'b00, c[7:0]} : c[9:0];
  endfunction

  // the edge that ends a frame: results out, then the next frame, a discarded one, or idle
  task automatic end_frame();
    if (!discard) begin
      done <= 1'b1;
      if (!tripped) begin
        code <= mode8_a ? 10'd255 : 10'd1023;
        ovr  <= 1'b1;
        unr  <= 1'b0;
      end else if (trip > full) begin          // trip at edge 2^N + 1: full scale, no flag
        code <= mode8_a ? 10'd255 : 10'd1023;
        ovr  <= 1'b0;
        unr  <= 1'b0;
      end else if (trip == 11'd0) begin
        code <= '0;
        ovr  <= 1'b0;
        unr  <= 1'b1;
      end else begin
        code <= code_of(trip, mode8_a);
        ovr  <= 1'b0;
        unr  <= 1'b0;
      end
    end
    cnt <= '0;
    if (mode8_req != mode8_a) begin         // range change: one discarded frame
      mode8_a <= mode8_req;
      discard <= 1'b1;
      smp     <= 1'b1;
      trim    <= trim_reg;
      state   <= S_TRACK;
    end else if (start) begin
      discard <= 1'b0;
      smp     <= 1'b1;
      trim    <= trim_reg;
      state   <= S_TRACK;
    end else begin
      state   <= S_IDLE;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_OFF;
      cnt       <= '0;
      trip      <= '0;
      tripped   <= 1'b0;
      discard   <= 1'b1;
      en_a      <= 1'b0;
      smp       <= 1'b0;
      rst_d     <= 1'b1;
      sclk_rise <= 1'b0;
      mode8_a   <= 1'b0;
      mode8_req <= 1'b0;
      trim      <= 8'd128;
      done      <= 1'b0;
      code      <= '0;
      ovr       <= 1'b0;
      unr       <= 1'b0;
    end else begin
      done      <= 1'b0;
      mode8_req <= mode8;
      if (!en) begin
        state     <= S_OFF;
        en_a      <= 1'b0;
        smp       <= 1'b0;
        rst_d     <= 1'b1;
        sclk_rise <= 1'b0;
        discard   <= 1'b1;
        cnt       <= '0;
      end else begin
        case (state)
          S_OFF: begin
            en_a  <= 1'b1;
            cnt   <= '0;
            state <= S_WAIT;
          end
          S_WAIT: begin                       // bias start-up, then a discarded frame
            cnt <= cnt + 11'd1;
            if (cnt[9:0] == WAIT_EN) begin
              cnt     <= '0;
              mode8_a <= mode8_req;
              discard <= 1'b1;
              smp     <= 1'b1;
              trim    <= trim_reg;
              state   <= S_TRACK;
            end
          end
          S_IDLE: begin
            if (mode8_req != mode8_a || start) end_frame();
          end
          S_TRACK: begin
            cnt <= cnt + 11'd1;
            if (cnt == n_track - 11'd1) begin
              cnt   <= '0;
              smp   <= 1'b0;
              state <= S_HOLD;
            end
          end
          S_HOLD: begin
            cnt <= cnt + 11'd1;
            if (cnt == n_hold - 11'd2) begin  // edge -1: reset opens on the next falling edge
              rst_d     <= 1'b0;
              sclk_rise <= !discard;          // first strobe at edge 0
            end
            if (cnt == n_hold - 11'd1) begin  // edge 0
              cnt     <= '0;
              trip    <= '0;
              tripped <= 1'b0;
              state   <= S_RAMP;
            end
          end
          S_RAMP: begin
            // at ramp edge m, cnt = m - 1 and cmp_cap holds the strobe of edge m - 1 = cnt
            cnt <= cnt + 11'd1;
            if (!discard && !tripped && cmp_cap && cnt <= full + 11'd1) begin
              tripped   <= 1'b1;
              trip      <= cnt;               // strobe edge of the first cmp = 1
              sclk_rise <= 1'b0;              // the trip is read: no more strobes
            end
            if (cnt == full) begin            // edge 2^N + 1 is the last strobe
              sclk_rise <= 1'b0;
              rst_d     <= 1'b1;              // reset closes on the falling edge after it
            end
            if (cnt == n_ramp - 11'd1) begin  // edge 2^N + 2: the strobe of edge 2^N + 1 is read
              cnt   <= '0;
              state <= S_END;
              if (n_end == 11'd0) end_frame();
            end
          end
          S_END: begin
            cnt <= cnt + 11'd1;
            if (cnt == n_end - 11'd1) end_frame();
          end
          default: state <= S_OFF;
        endcase
      end
    end
  end
endmodule

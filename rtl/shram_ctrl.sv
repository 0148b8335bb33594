// SHRAM controller: conversion sequencer, 11-bit trip counter, trim register.
//
// Frame (architecture section 2), in clocks of clk (25 MHz):
//   10-bit: track 112 | hold 8 | ramp 1026 (= 2^10 + 2) | end 6   = 1152
//    8-bit: track  28 | hold 2 | ramp  258 (= 2^8  + 2) | end 0   =  288
// As built, the end state lasts one clock more than the end clocks (one in the 8-bit range) and idle
// takes one clock before the next frame: frames of 1154 and 290 clocks (listed in signoff/pending).
// The ramp's reset opens on rising edge 0 of the ramp phase; the comparator latch strobes on every
// rising edge, so the strobe at edge k sees the ramp at 0.1 V + k LSB.  The latch output settles
// within the clock after its strobe and is registered here at the next edge (cmp_q), so the
// sequencer reads at edge m the strobe of edge m - LAT, LAT = 2.
//   trip = first strobe edge k >= 0 with cmp = 1
//   code = trip - 1;  trip = 0 (cmp high at the last hold strobe) -> code 0, unr;
//   no trip by edge 2^N -> code 2^N - 1, ovr.
// The trip counter is 11 bits and saturates, so a late trip never wraps into a small code.
// After en rises the controller waits 512 clocks for the analog bias, then runs one discarded frame;
// a mode8 change also costs one discarded frame (PG settles after the M0 units switch).
// The calibration search (cal, cmpf, cal_done, cal_err) is not built yet: cal is ignored and
// cal_done and cal_err stay low.  When it is built it must keep these rules (docs/review.md):
//   R1  calibration and tracking frames hold rst_ramp open for 1030 clocks (four of the six end
//       clocks), so that a code one trim step past the target (about 3 counts at ss_cold) still trips;
//   R2  after the final frames, keep the nearer of the two codes if its mean crossing of VFS lies
//       within 2 counts of edge 1024, else raise cal_err and keep the previous trim (no bracketing test);
//   R3  tracking steps the trim only when the half-count crossing lies more than half a trim step
//       plus a quarter count from edge 1024 (a dead band), never on every full-scale frame;
//   R4  the half-count reading must not average two latches with different offsets (cmp and cmpf):
//       one latch strobed on either edge, or the cmpf offset measured against cmp and removed.
`timescale 1ns / 1ps
module shram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,          // macro enable
    input  logic       start,       // convert: sampled while idle, a frame starts on the next edge
    input  logic       cal,         // calibration request (search not built yet)
    input  logic       mode8,       // 1: 8-bit range
    input  logic       trim_we,     // write trim_wdata into the trim register (idle or busy)
    input  logic [7:0] trim_wdata,
    input  logic [6:0] track_n,     // track clocks; 0 = the range's default (112 or 28)
    input  logic       cmp,         // comparator, rising-edge latch: 1 when VRAMP > VH
    input  logic       cmpf,        // comparator, falling-edge latch (calibration only)
    output logic       en_a,        // analog enable
    output logic       smp,         // T/H track (1) / hold (0)
    output logic       selfs,       // T/H input: 1 = full-scale reference VFS
    output logic       rst_ramp,    // ramp reset (1 = held at VZ)
    output logic       mode8_a,     // analog range select, changed only between frames
    output logic [7:0] trim,        // trim code to the capacitor array
    output logic       busy,
    output logic       done,        // one-clock pulse: code, ovr, unr valid
    output logic [9:0] code,
    output logic       ovr,
    output logic       unr,
    output logic       cal_done,
    output logic       cal_err
);
  localparam int LAT = 2;              // clocks from a strobe edge to its use in the sequencer
  localparam logic [9:0] WAIT_EN = 10'd511;  // 512 clocks after en

  typedef enum logic [2:0] {S_OFF, S_WAIT, S_IDLE, S_TRACK, S_HOLD, S_RAMP, S_END} state_t;
  state_t state;

  logic [10:0] cnt;        // clocks within a phase
  logic [10:0] trip;       // trip edge, saturating
  logic        tripped;
  logic        discard;    // the frame running now is discarded
  logic        cmp_q;      // cmp registered: the strobe of the previous edge
  logic        mode8_req;

  // phase lengths of the range now in use
  logic [10:0] n_track, n_hold, n_ramp, n_end, full;
  always_comb begin
    n_track = (track_n != 7'd0) ? {4'd0, track_n} : (mode8_a ? 11'd28 : 11'd112);
    n_hold  = mode8_a ? 11'd2   : 11'd8;
    n_ramp  = mode8_a ? 11'd258 : 11'd1026;
    n_end   = mode8_a ? 11'd0   : 11'd6;
    full    = mode8_a ? 11'd256 : 11'd1024;
  end

  assign cal_done = 1'b0;
  assign cal_err  = 1'b0;
  assign selfs    = 1'b0;
  assign busy     = (state != S_IDLE) && (state != S_OFF);

  // trim register with its write port; reset and uncalibrated value 128
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       trim <= 8'd128;
    else if (trim_we) trim <= trim_wdata;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cmp_q <= 1'b0;
    else        cmp_q <= cmp;

  // code from the trip edge
  function automatic logic [9:0] code_of(input logic [10:0] t, input logic m8);
    logic [10:0] c;
    c = t - 11'd1;
    return m8 ? {2'b00, c[7:0]} : c[9:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_OFF;
      cnt       <= '0;
      trip      <= '0;
      tripped   <= 1'b0;
      discard   <= 1'b1;
      en_a      <= 1'b0;
      smp       <= 1'b0;
      rst_ramp  <= 1'b1;
      mode8_a   <= 1'b0;
      mode8_req <= 1'b0;
      done      <= 1'b0;
      code      <= '0;
      ovr       <= 1'b0;
      unr       <= 1'b0;
    end else begin
      done      <= 1'b0;
      mode8_req <= mode8;
      if (!en) begin
        state    <= S_OFF;
        en_a     <= 1'b0;
        smp      <= 1'b0;
        rst_ramp <= 1'b1;
        discard  <= 1'b1;
        cnt      <= '0;
      end else begin
        case (state)
          S_OFF: begin
            en_a  <= 1'b1;
            cnt   <= '0;
            state <= S_WAIT;
          end
          S_WAIT: begin                       // bias start-up
            cnt <= cnt + 11'd1;
            if (cnt[9:0] == WAIT_EN) begin
              cnt     <= '0;
              mode8_a <= mode8_req;
              discard <= 1'b1;
              smp     <= 1'b1;
              state   <= S_TRACK;
            end
          end
          S_IDLE: begin
            if (mode8_req != mode8_a) begin   // range change: one discarded frame
              mode8_a <= mode8_req;
              discard <= 1'b1;
              cnt     <= '0;
              smp     <= 1'b1;
              state   <= S_TRACK;
            end else if (start) begin
              discard <= 1'b0;
              cnt     <= '0;
              smp     <= 1'b1;
              state   <= S_TRACK;
            end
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
            if (cnt == n_hold - 11'd1) begin  // this edge is ramp edge 0: reset opens
              cnt      <= '0;
              rst_ramp <= 1'b0;
              trip     <= '0;
              tripped  <= 1'b0;
              state    <= S_RAMP;
            end
          end
          S_RAMP: begin
            // cnt = m - 1 at ramp edge m; cmp_q holds the strobe of edge m - LAT = cnt - (LAT - 1)
            cnt <= cnt + 11'd1;
            if (!tripped && cmp_q && cnt >= 11'(LAT - 1)) begin
              tripped <= 1'b1;
              trip    <= cnt - 11'(LAT - 1);  // strobe edge of the first cmp = 1
            end
            // edge 2^N + 2: reset closes; the strobe of edge 2^N was read on this very edge
            if (cnt == n_ramp - 11'd1) begin
              rst_ramp <= 1'b1;
              cnt      <= '0;
              state    <= S_END;
            end
          end
          S_END: begin
            cnt <= cnt + 11'd1;
            if (cnt >= n_end) begin
              if (!discard) begin
                done <= 1'b1;
                if (!tripped || trip > full) begin
                  code <= mode8_a ? 10'd255 : 10'd1023;
                  ovr  <= 1'b1;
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
              discard <= 1'b0;
              cnt     <= '0;
              state   <= S_IDLE;
            end
          end
          default: state <= S_OFF;
        endcase
      end
    end
  end
endmodule

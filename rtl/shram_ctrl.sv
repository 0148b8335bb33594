// SHRAM controller: conversion sequencer, 11-bit trip counter, trim register, comparator strobe,
// ramp-slope calibration search and optional trim tracking.
//
// Frame (architecture section 2), in clocks of clk (25 MHz; ramp = the counting phase, in which a
// conversion's reset closes once its trip has been read):
//   10-bit conversion:           track 112 | hold 8 | ramp 1026 (= 2^10 + 2) | end 6 = 1152
//   10-bit full-scale frame:     track 112 | hold 8 | ramp 1030              | end 2 = 1152
//    8-bit conversion:           track  28 | hold 2 | ramp  258 (= 2^8  + 2) | end 0 =  288
// Edges are numbered from ramp edge 0, the first rising edge of the ramp phase.
//   - The ramp's reset opens on the falling edge half a clock before edge 0 (rst_ramp comes from a
//     falling-edge flip-flop), so the ramp has run half an LSB at edge 0 and a comparator lag of d
//     clocks reads as d - 1/2 (review F2).  In a conversion it closes on the falling edge after
//     the edge that reads the trip k (edge k + 1, whose own strobe is the last), or after edge
//     2^N + 1 with no trip: open at most 2^N + 2 clocks, so the last strobe is taken before it
//     closes (review D6).  Closing at the trip gives VRAMP the rest of the frame to settle back to
//     VZ (the 8-bit frame's end, track and hold phases are only 30 clocks, 1.2 us, after a ramp
//     that ran to 0.6 V).  In a full-scale frame (calibration or tracking) it stays open 1030
//     clocks, to the falling edge after edge 1029, taking four of the six end clocks (review R1).
//   - The comparator latch strobes on sclk, the controller's clock gated by kit clock-gate cells
//     (shram_sclk).  A conversion strobes once at edge -1, the last hold edge, with the ramp still
//     held at VZ (the hold strobe of review D7), then on rising edges 0, 1, 2, ... until its trip k
//     has been read (edge k + 1 still strobes: its gate enable was latched before the read), or
//     through edge 2^N + 1; when the hold strobe already reads cmp = 1 the strobes stop after
//     edge 0.  A full-scale frame strobes over its whole window, either on rising edges
//     0 .. 1029 or on falling edges 1/2 .. 1028 1/2 (sclk_fall; one latch, one edge a frame,
//     review R4; a falling strobe at 1029 1/2 would race the closing reset).  No strobe while off,
//     waiting or idle, in the T/H's track phase, in the hold phase but for a conversion's hold
//     strobe, or in a discarded frame (review F3).
//     The capture flip-flop of the comparator output is clocked by the falling edge of the strobe:
//     the strobe of rising edge k is read at edge k + 1 (LAT = 1); a falling strobe at k + 1/2 is
//     captured at edge k + 1, just after the sequencer has sampled, and is read at edge k + 2.
//   - trip = first strobe with cmp = 1, kept in 11 bits (it never passes edge 1029, so a late trip
//     never wraps into a small code).  In a conversion: cmp = 1 at the hold strobe -> code 0 and
//     unr (the input lies below the ramp's start, VZ = 0.1 V, by more than the comparator's offset;
//     review D7);  k = 0 -> code 0 with no flag (at edge 0 the ramp has run half a clock, which
//     the comparator's lag has not yet taken out: an input within about half an LSB above 0.1 V);
//     k = 1 .. 2^N -> code k - 1;  k = 2^N + 1 -> code 2^N - 1 with no flag (the
//     input lies within about one LSB of 0.6 V, on either side, so that ovr flags only an input
//     above 0.6 V);  no trip by edge 2^N + 1 -> code 2^N - 1 and ovr (D7).
// After en rises the controller waits 512 clocks for the analog bias, then runs one discarded frame;
// a mode8 change also costs one discarded frame (PG settles after the M0 units switch, D15).  A
// frame in progress when en falls is dropped without done.  start and mode8 are registered together
// (start_req, mode8_req) and every decision reads both from that one sample: from idle a frame
// begins at the second rising edge that sees start, and a range asked at the same clock as start
// is in force before the first conversion (its discarded frame comes first).
// A trim write (trim_we) goes into the trim register at once and reaches the analog trim lines at
// the next frame's start, never mid-ramp (review F11); the lines change only at frame boundaries.
//
// Calibration (cal, selfs, cal_done, cal_err).  A rising edge of cal requests one (ignored while a
// calibration runs; dropped while en is low).  It starts after the frame in progress; from the
// 8-bit range the controller first switches to 10-bit and runs one discarded frame, and after the
// calibration it switches back with one discarded frame before the next conversion.  16 full-scale
// frames follow (selfs = 1: the T/H holds VFS, 0.6 V; 10-bit timing; 0.74 ms):
//   1. 8 trial frames, MSB first, rising strobes: trial code = c | bit; the bit is kept (more
//      capacitance, slower ramp) when the trip strobe k <= 1024, i.e. the ramp reached VFS within
//      the last count.  Noise-free, c is the largest code whose crossing x(c) <= 1024.
//   2. 4 frames at each of lo = c and hi = c + 1 (254 and 255 when c = 255), in the order
//      lo rise, lo fall, lo rise, lo fall, hi rise, hi fall, hi rise, hi fall.
//   Mean crossing, in eighth counts.  A rising trip r says r - 1 < x <= r (midpoint r - 1/2); a
//   falling trip f, the strobe at f + 1/2, says f - 1/2 < x <= f + 1/2 (midpoint f).  The mean of the
//   four midpoints is (r1 + r2 + f1 + f2)/4 - 1/4: the -1/4 count takes out the quantiser's bias
//   (a rising and a falling reading together are a half-count quantiser whose raw reading
//   (r + f)/2 lies 1/4 count above the middle of its half-count cell):
//        M = 2 (r1 + r2 + f1 + f2) - 2          (eighth counts; edge 1024 is 8192)
//   The nearer code (|M - 8192| smaller; lo on a tie) is kept if |M - 8192| <= 16, within 2 counts
//   of edge 1024 (review R2).  cal_err instead when the search ended pinned at c = 0 or c = 255, when
//   any of the 8 final frames did not trip by its last strobe, or when R2 fails (review D8); then
//   the trim register keeps its previous value.  On success the trim register and the trim lines
//   take the kept code at the calibration's last edge (a frame boundary), and the trim step
//   step8 = M(hi) - M(lo) (eighth counts, held in 0..255) is stored for tracking.
//   cal_done: a one-clock pulse at that last edge; cal_err: set or cleared at the same edge, a
//   level valid until the next cal_done.  busy is high from the request to the end (and through
//   the discarded frame back to the 8-bit range).  A calibration cut by en low ends without
//   cal_done; the trim register and cal_err stay as they were.
//
// Tracking (track_n).  Every track_n 10-bit conversions (track_n = 0: off) one tracking reading runs
// before the next conversion, whether start is high or not: two full-scale frames at the trim in
// use, the first with rising strobes (trip r), the second with falling ones (trip f), since the one
// latch strobes one edge a frame.  Its crossing T = 4 (r + f) - 2 eighth counts (the same
// midpoint rule as above).  The trim steps by one only when |T - 8192| > step8/2 + 2, more than half
// a trim step plus a quarter count from edge 1024 (dead band, review R3): down (faster ramp) when T
// is late, up when early, never past 0 or 255; the new code goes into the trim register and
// reaches the lines at the next frame's start.  A frame of the reading with no trip puts the
// crossing past the window, more than 4 1/2 counts late (a die that warmed fast, D9): the trim steps
// down by one (a comparator stuck low walks it down one code a reading).  A rising trip at strobe 0
// (comparator high at the ramp's start) is no reading and leaves the trim as it is.
// Tracking does nothing before a calibration has succeeded (no step8), and runs in the 10-bit range
// only: 8-bit conversions are not counted and no reading runs while the 8-bit range is in use or
// asked for (a reading is a pair of 10-bit full-scale frames; from the 8-bit range it would cost two
// range changes, each with a discarded frame).  The count of conversions restarts at each reading,
// at each calibration and when en is low.
`timescale 1ns / 1ps
module shram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,          // macro enable
    input  logic       start,       // convert: while high, frames follow each other
    input  logic       cal,         // rising edge: calibration request
    input  logic       mode8,       // 1: 8-bit range
    input  logic       trim_we,     // write trim_wdata into the trim register
    input  logic [7:0] trim_wdata,
    input  logic [7:0] track_n,     // one tracking reading every track_n 10-bit conversions; 0 = off
    input  logic       cmp,         // comparator latch output: 1 when VRAMP > VH at the last strobe
    output logic       en_a,        // analog enable
    output logic       smp,         // T/H track (1) / hold (0)
    output logic       selfs,       // T/H input: 1 = full-scale reference VFS
    output logic       rst_ramp,    // ramp reset (1 = held at VZ), from a falling-edge flip-flop
    output logic       mode8_a,     // analog range select, changed only between frames
    output logic [7:0] trim,        // trim code on the capacitor array, changed only between frames
    output logic       sclk,        // gated comparator strobe
    output logic       busy,
    output logic       done,        // one-clock pulse: code, ovr, unr valid
    output logic [9:0] code,
    output logic       ovr,
    output logic       unr,
    output logic       cal_done,    // one-clock pulse: a calibration has ended
    output logic       cal_err      // result of the last calibration: 1 = failed, trim kept
);
  localparam logic [9:0]  WAIT_EN  = 10'd511;     // 512 clocks after en
  localparam logic [10:0] LAST_FS  = 11'd1029;    // last rising strobe of a full-scale frame (R1)
  localparam logic [10:0] KEEP_MAX = 11'd1024;    // trial: keep the bit when the trip k <= 1024
  localparam logic signed [15:0] TARGET8  = 16'sd8192;  // edge 1024 in eighth counts
  localparam logic signed [15:0] R2_MAX8  = 16'sd16;    // 2 counts
  localparam logic signed [15:0] QUARTER8 = 16'sd2;     // a quarter count

  typedef enum logic [2:0] {S_OFF, S_WAIT, S_IDLE, S_TRACK, S_HOLD, S_RAMP, S_END} state_t;
  // frame kinds: discarded, conversion, calibration, tracking
  typedef enum logic [1:0] {K_DISC, K_CONV, K_CAL, K_TRK} kind_t;
  state_t state;
  kind_t  kind;            // the frame running now (or the last one)
  logic   fall;            // this frame strobes on falling edges (full-scale frames only)

  logic [10:0] cnt;        // clocks within a phase
  logic [10:0] trip;       // strobe of the first cmp = 1 (falling: the k of k + 1/2)
  logic        tripped;
  logic        below;      // the hold strobe read cmp = 1: the input lies below the ramp's start
  logic        mode8_req;  // mode8 and start as sampled at the last rising edge: every decision
  logic        start_req;  // takes both from the same sample
  logic [7:0]  trim_reg;   // written by trim_we, the calibration and tracking; applied at frame starts
  logic        rst_d;      // rst_ramp as decided on the rising edge; applied on the falling edge
  logic        sclk_rise, sclk_fall;
  logic        cmp_cap;    // comparator output captured by the strobe

  // calibration and tracking
  logic        cal_q, cal_req, cal_on;
  logic [3:0]  cal_idx;    // frame of the calibration: 0..7 trials, 8..15 final frames
  logic [7:0]  cal_res;    // search result c (bits kept so far)
  logic [12:0] sum_lo, sum_hi;  // sums of the four trips at each final code
  logic        cal_miss;   // a final frame without a trip
  logic [7:0]  step8;      // trim step in eighth counts, stored by the last good calibration
  logic        step_ok;
  logic [7:0]  conv_n;     // 10-bit conversions since the last reading or calibration
  logic [10:0] trk_r;      // rising trip of the tracking reading's first frame
  logic        trk_rok;

  // phase lengths of the frame running now
  logic        fs;         // full-scale frame: calibration or tracking
  logic [10:0] n_track, n_hold, n_ramp, n_end, full, last;
  always_comb begin
    fs      = (kind == K_CAL) || (kind == K_TRK);
    n_track = mode8_a ? 11'd28  : 11'd112;
    n_hold  = mode8_a ? 11'd2   : 11'd8;
    n_ramp  = mode8_a ? 11'd258 : (fs ? 11'd1030 : 11'd1026);
    n_end   = mode8_a ? 11'd0   : (fs ? 11'd2 : 11'd6);
    full    = mode8_a ? 11'd256 : 11'd1024;
    last    = fs ? LAST_FS : full + 11'd1;      // last rising strobe edge
  end

  // edge -2, the rising edge before the hold strobe: the last track edge when the hold is two
  // clocks (8-bit), else inside the hold
  logic at_m2;
  assign at_m2 = (n_hold == 11'd2) ? (state == S_TRACK && cnt == n_track - 11'd1)
                                   : (state == S_HOLD && cnt == n_hold - 11'd3);

  // the strobe that cmp_cap holds at this ramp edge m (cnt = m - 1)
  logic [10:0] k_now;
  logic        k_ok;
  always_comb begin
    if (fall) begin                             // strobe (m - 2) + 1/2, for m >= 2
      k_now = cnt - 11'd1;
      k_ok  = (cnt != 11'd0) && (cnt <= LAST_FS);
    end else begin                              // strobe m - 1
      k_now = cnt;
      k_ok  = (cnt <= last);
    end
  end

  // calibration result, from the sums once the last final frame has been summed
  logic [7:0]         code_lo, code_hi, cal_best;
  logic signed [15:0] m_lo, m_hi, dev_lo, dev_hi, dev_best, step_m;
  logic               cal_ok;
  always_comb begin
    code_lo  = (cal_res == 8'd255) ? 8'd254 : cal_res;
    code_hi  = code_lo + 8'd1;
    m_lo     = $signed({2'b00, sum_lo, 1'b0}) - 16'sd2;
    m_hi     = $signed({2'b00, sum_hi, 1'b0}) - 16'sd2;
    dev_lo   = (m_lo >= TARGET8) ? m_lo - TARGET8 : TARGET8 - m_lo;
    dev_hi   = (m_hi >= TARGET8) ? m_hi - TARGET8 : TARGET8 - m_hi;
    cal_best = (dev_hi < dev_lo) ? code_hi : code_lo;
    dev_best = (dev_hi < dev_lo) ? dev_hi : dev_lo;
    cal_ok   = (cal_res != 8'd0) && (cal_res != 8'd255) && !cal_miss && (dev_best <= R2_MAX8);
    step_m   = m_hi - m_lo;
  end

  // tracking decision, at the end of the reading's falling frame (trip holds its f)
  logic signed [15:0] t8, dev_t, band2;
  logic               trk_valid, trk_late, trk_up, trk_dn;
  always_comb begin
    t8        = $signed({3'b000, trk_r, 2'b00}) + $signed({3'b000, trip, 2'b00}) - 16'sd2;
    dev_t     = t8 - TARGET8;
    band2     = $signed({8'd0, step8}) + 16'sd2 * QUARTER8;   // twice the dead band
    trk_valid = trk_rok && tripped && (trk_r != 11'd0);
    // a frame with no trip: the crossing lies past the window, over 4 1/2 counts late
    trk_late  = !trk_rok || ((trk_r != 11'd0) && !tripped);
    trk_up    = trk_valid && (dev_t < 0) && (-16'sd2 * dev_t > band2) && (trim != 8'd255);
    trk_dn    = ((trk_valid && (dev_t > 0) && (16'sd2 * dev_t > band2)) || trk_late) && (trim != 8'd0);
  end

  // the trim register after the frame now ending (before a host write on the same edge)
  logic [7:0] trim_after;
  always_comb begin
    trim_after = trim_reg;
    if (kind == K_CAL && cal_idx == 4'd15 && cal_ok) trim_after = cal_best;
    if (kind == K_TRK && fall && trk_up)             trim_after = trim + 8'd1;
    if (kind == K_TRK && fall && trk_dn)             trim_after = trim - 8'd1;
  end

  // the code of calibration frame i: trials c | bit, MSB first; then lo, lo, lo, lo, hi, hi, hi, hi
  function automatic logic [7:0] cal_code(input logic [3:0] i, input logic [7:0] res,
                                          input logic [7:0] lo, input logic [7:0] hi);
    if (!i[3]) return res | (8'h80 >> i[2:0]);
    return i[2] ? hi : lo;
  endfunction

  logic [3:0] cal_nidx;    // the calibration frame that follows
  assign cal_nidx = (kind == K_CAL) ? cal_idx + 4'd1 : 4'd0;

  // the count of 10-bit conversions with the frame now ending, and whether a reading is due
  logic [7:0] conv_after;
  logic       trk_due;
  assign conv_after = (kind == K_CONV && !mode8_a && conv_n != 8'd255) ? conv_n + 8'd1 : conv_n;
  assign trk_due    = step_ok && (track_n != 8'd0) && (conv_after >= track_n) && !mode8_a && !mode8_req;

  assign busy = ((state != S_IDLE) && (state != S_OFF)) || cal_req;

  // strobe and its capture flip-flop
  shram_sclk u_sclk (.clk(clk), .en_rise(sclk_rise), .en_fall(sclk_fall), .sclk(sclk));
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) cmp_cap <= 1'b0;
    else        cmp_cap <= cmp;

  // the ramp's reset opens and closes on falling edges
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_ramp <= 1'b1;
    else        rst_ramp <= rst_d;

  // code from the trip edge
  function automatic logic [9:0] code_of(input logic [10:0] t, input logic m8);
    logic [10:0] c;
    c = t - 11'd1;
    return m8 ? {2'b00, c[7:0]} : c[9:0];
  endfunction

  // a frame starts: its kind, strobe edge, range and trim code
  task automatic begin_frame(input kind_t k, input logic f, input logic m8, input logic [7:0] t);
    kind    <= k;
    fall    <= f;
    mode8_a <= m8;
    trim    <= t;
    selfs   <= (k == K_CAL) || (k == K_TRK);
    smp     <= 1'b1;
    cnt     <= '0;
    state   <= S_TRACK;
  endtask

  // what follows a frame (or leaves idle); tn: the trim register's value after this edge
  task automatic next_frame(input logic [7:0] tn);
    if (cal_on && !(kind == K_CAL && cal_idx == 4'd15)) begin       // the calibration goes on
      cal_idx <= cal_nidx;
      begin_frame(K_CAL, cal_nidx[3] & cal_nidx[0], 1'b0, cal_code(cal_nidx, cal_res, code_lo, code_hi));
    end else if (kind == K_TRK && !fall) begin                        // tracking: its falling frame
      begin_frame(K_TRK, 1'b1, 1'b0, trim);
    end else if (cal_req) begin                                       // a calibration starts
      cal_req  <= 1'b0;
      cal_on   <= 1'b1;
      cal_idx  <= '0;
      cal_res  <= '0;
      sum_lo   <= '0;
      sum_hi   <= '0;
      cal_miss <= 1'b0;
      conv_n   <= '0;
      if (mode8_a) begin_frame(K_DISC, 1'b0, 1'b0, tn);              // to 10-bit first
      else         begin_frame(K_CAL, 1'b0, 1'b0, 8'h80);
    end else if (trk_due) begin                                       // tracking: its rising frame
      conv_n <= '0;
      begin_frame(K_TRK, 1'b0, 1'b0, tn);
    end else if (mode8_req != mode8_a) begin                          // range change: discarded
      begin_frame(K_DISC, 1'b0, mode8_req, tn);
    end else if (start_req) begin
      begin_frame(K_CONV, 1'b0, mode8_a, tn);
    end else begin
      kind  <= K_DISC;
      selfs <= 1'b0;
      trim  <= tn;
      cnt   <= '0;
      state <= S_IDLE;
    end
  endtask

  // the edge that ends a frame: its results, then what follows
  task automatic end_frame();
    case (kind)
      K_CONV: begin
        done <= 1'b1;
        if (!tripped) begin
          code <= mode8_a ? 10'd255 : 10'd1023;
          ovr  <= 1'b1;
          unr  <= 1'b0;
        end else if (trip > full) begin        // trip at edge 2^N + 1: full scale, no flag
          code <= mode8_a ? 10'd255 : 10'd1023;
          ovr  <= 1'b0;
          unr  <= 1'b0;
        end else if (below) begin              // cmp = 1 at the hold strobe (D7)
          code <= '0;
          ovr  <= 1'b0;
          unr  <= 1'b1;
        end else if (trip == 11'd0) begin      // a trip at edge 0: code 0, in range
          code <= '0;
          ovr  <= 1'b0;
          unr  <= 1'b0;
        end else begin
          code <= code_of(trip, mode8_a);
          ovr  <= 1'b0;
          unr  <= 1'b0;
        end
        conv_n <= conv_after;
      end
      K_CAL: begin
        if (cal_idx == 4'd15) begin
          cal_on   <= 1'b0;
          cal_done <= 1'b1;
          cal_err  <= !cal_ok;
          if (cal_ok) begin
            step8   <= step_m[15] ? 8'd0 : (step_m > 16'sd255 ? 8'd255 : step_m[7:0]);
            step_ok <= 1'b1;
          end
        end
      end
      K_TRK: begin
        if (!fall) begin
          trk_r   <= trip;
          trk_rok <= tripped;
        end
      end
      default: ;
    endcase
    trim_reg <= trim_after;
    next_frame(trim_after);
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_OFF;
      kind      <= K_DISC;
      fall      <= 1'b0;
      cnt       <= '0;
      trip      <= '0;
      tripped   <= 1'b0;
      below     <= 1'b0;
      en_a      <= 1'b0;
      smp       <= 1'b0;
      selfs     <= 1'b0;
      rst_d     <= 1'b1;
      sclk_rise <= 1'b0;
      sclk_fall <= 1'b0;
      mode8_a   <= 1'b0;
      mode8_req <= 1'b0;
      start_req <= 1'b0;
      trim_reg  <= 8'd128;                  // reset and uncalibrated value
      trim      <= 8'd128;
      done      <= 1'b0;
      code      <= '0;
      ovr       <= 1'b0;
      unr       <= 1'b0;
      cal_q     <= 1'b0;
      cal_req   <= 1'b0;
      cal_on    <= 1'b0;
      cal_idx   <= '0;
      cal_res   <= '0;
      sum_lo    <= '0;
      sum_hi    <= '0;
      cal_miss  <= 1'b0;
      cal_done  <= 1'b0;
      cal_err   <= 1'b0;
      step8     <= '0;
      step_ok   <= 1'b0;
      conv_n    <= '0;
      trk_r     <= '0;
      trk_rok   <= 1'b0;
    end else begin
      done      <= 1'b0;
      cal_done  <= 1'b0;
      mode8_req <= mode8;
      start_req <= start;
      cal_q     <= cal;
      if (!en) begin
        state     <= S_OFF;
        kind      <= K_DISC;
        fall      <= 1'b0;
        en_a      <= 1'b0;
        smp       <= 1'b0;
        selfs     <= 1'b0;
        rst_d     <= 1'b1;
        sclk_rise <= 1'b0;
        sclk_fall <= 1'b0;
        cal_req   <= 1'b0;
        cal_on    <= 1'b0;
        conv_n    <= '0;
        cnt       <= '0;
      end else begin
        if (cal && !cal_q && !cal_on) cal_req <= 1'b1;
        case (state)
          S_OFF: begin
            en_a  <= 1'b1;
            cnt   <= '0;
            state <= S_WAIT;
          end
          S_WAIT: begin                       // bias start-up, then a discarded frame
            cnt <= cnt + 11'd1;
            if (cnt[9:0] == WAIT_EN)          // (in 10-bit when a calibration is waiting)
              begin_frame(K_DISC, 1'b0, mode8_req && !cal_req, trim_reg);
          end
          S_IDLE: begin
            if (cal_req || trk_due || mode8_req != mode8_a || start_req) next_frame(trim_reg);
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
              sclk_rise <= (kind != K_DISC) && !fall;   // first rising strobe at edge 0
            end
            if (cnt == n_hold - 11'd1) begin  // edge 0: cmp_cap holds the hold strobe's reading
              cnt       <= '0;
              trip      <= '0;
              tripped   <= 1'b0;
              below     <= 1'b0;
              if (kind == K_CONV && cmp_cap) begin      // below the ramp's start: code 0, unr
                below     <= 1'b1;
                tripped   <= 1'b1;
                sclk_rise <= 1'b0;                      // edge 0 still strobes, none after it
                rst_d     <= 1'b1;                      // reset closes after edge 0
              end
              sclk_fall <= (kind != K_DISC) && fall;    // first falling strobe at edge 0 + 1/2
              state     <= S_RAMP;
            end
          end
          S_RAMP: begin
            cnt <= cnt + 11'd1;
            if (kind != K_DISC && !tripped && cmp_cap && k_ok) begin
              tripped <= 1'b1;
              trip    <= k_now;
              if (!fs) begin                  // a conversion's trip is read: no more strobes,
                sclk_rise <= 1'b0;            // and the reset closes on the next falling edge
                rst_d     <= 1'b1;
              end
            end
            if (cnt == last - 11'd1) begin    // edge `last`: its strobe is the last one
              sclk_rise <= 1'b0;
              sclk_fall <= 1'b0;              // (a falling frame's last strobe was last - 1/2)
              rst_d     <= 1'b1;              // reset closes on the falling edge after it
            end
            if (cnt == n_ramp - 11'd1) begin  // the last strobe is read
              cnt   <= '0;
              state <= S_END;
              if (n_end == 11'd0) end_frame();
            end
          end
          S_END: begin
            cnt <= cnt + 11'd1;
            if (cnt == 11'd0 && kind == K_CAL) begin   // sum the calibration frame's trip
              if (!cal_idx[3]) begin
                if (tripped && trip <= KEEP_MAX) cal_res <= trim;   // trial c | bit: keep the bit
              end else begin
                if (!tripped) cal_miss <= 1'b1;
                if (cal_idx[2]) sum_hi <= sum_hi + {2'b00, trip};
                else            sum_lo <= sum_lo + {2'b00, trip};
              end
            end
            if (cnt == n_end - 11'd1) end_frame();
          end
          default: state <= S_OFF;
        endcase
      end
      if (en && at_m2 && kind == K_CONV) sclk_rise <= 1'b1;   // the hold strobe at edge -1 (D7)
      if (trim_we) trim_reg <= trim_wdata;   // the host's write wins over the controller's
    end
  end
endmodule

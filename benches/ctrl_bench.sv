// SHRAM controller bench: rtl/shram_ctrl.sv (with shram_sclk's kit clock gates) against the
// behavioural model, one case a run (benches/ctrl_bench.py writes the case file and compiles this
// with the kit's Verilog cell models; +case=FILE names it).
//
// The comparator.  At each strobe edge of the real sclk the bench takes the edge position from the
// time since rst_ramp fell (the reset opens half a clock before edge 0): p = k on rising edge k,
// k + 1/2 on a falling one.  It answers cmp = 1 when p >= x + n, 2 ns after the strobe (the latch's
// delay); while rst_ramp is high (the ramp held at VZ) it answers the case's `below` (the model's
// threshold for the input lies below VZ), which a conversion's hold strobe at edge -1 reads
// (review D7); x is the model's crossing at the trim code in use, taken
// from the case's tables when the ramp opens: x(trim) of VFS in a full-scale frame (selfs = 1), of
// the case's input otherwise (the 10-bit or 8-bit table by mode8_a); n = draw * (counts per volt at
// that code), the next of the case's noise draws (volts), one per full-scale frame in order, as
// model/shram_cal.py takes them.  Stuck cases hold cmp at 1 or 0 (stuck 1, 2), or at 0 from the
// 13th full-scale frame on (stuck 3: the comparator lost in the upper code's final frames).  The
// tables switch to their
// second set at the first cal_done (a drift for the tracking cases).
//
// The scenario drives the host side; a monitor records every frame (at the ramp's close) as a
// letter: D/d discarded 10/8-bit, C/c conversion 10/8-bit, R/F full-scale frame with rising/falling
// strobes, a aborted by en low; the code and strobe edge of each full-scale frame; each conversion
// with the trim code its frame used.  Checks, each printed as
//     CHECK <case>.<check> PASS|FAIL saw ... expected ...
// and the run closes with "END <case> checks N".  A run that passes the case's clock-count limit
// prints LIMIT and stops with $fatal (no END line).
`timescale 1ns / 1ps
module ctrl_bench;
  localparam real TCLK = 40.0;

  // ---- the case ------------------------------------------------------------------------------
  string cname, scen, exp_seq;
  integer c_mode8, c_trim0, c_stuck, c_track_n, c_nconv, c_param, c_limit, c_below;
  real    xin10 [0:1][0:255];
  real    xin8  [0:1][0:255];
  real    xfs   [0:1][0:255];
  real    cpv   [0:1][0:255];
  real    noise [0:255];
  integer n_noise;
  integer exp_cal_trim, exp_cal_err;
  integer n_exp_fs, exp_fs_code [0:63], exp_fs_fall [0:63];
  integer n_exp_conv, exp_code [0:31], exp_ovr [0:31], exp_unr [0:31], exp_ctrim [0:31];

  // ---- the controller ------------------------------------------------------------------------
  logic clk = 0, rst_n = 0, en = 0, start = 0, cal = 0, mode8 = 0, trim_we = 0, cmp = 0;
  logic [7:0] trim_wdata = 0, track_n = 0;
  logic en_a, smp, selfs, rst_ramp, mode8_a, sclk, busy, done, ovr, unr, cal_done, cal_err;
  logic [7:0] trim;
  logic [9:0] code;

  shram_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .start(start), .cal(cal), .mode8(mode8),
      .trim_we(trim_we), .trim_wdata(trim_wdata), .track_n(track_n), .cmp(cmp), .en_a(en_a),
      .smp(smp), .selfs(selfs), .rst_ramp(rst_ramp), .mode8_a(mode8_a), .trim(trim), .sclk(sclk),
      .busy(busy), .done(done), .code(code), .ovr(ovr), .unr(unr), .cal_done(cal_done),
      .cal_err(cal_err));

  always #(TCLK / 2) clk = ~clk;
  integer cyc = 0;
  always @(posedge clk) begin
    cyc = cyc + 1;
    if (cyc > c_limit) begin
      $display("LIMIT %s: clock-count limit %0d reached", cname, c_limit);
      $fatal(1, "ctrl_bench: case %s did not finish", cname);
    end
  end

  // ---- the comparator --------------------------------------------------------------------------
  integer phase = 0;         // table set: 0, then 1 from the first cal_done
  integer i_noise = 0;       // next noise draw
  real    t_open, thr;
  always @(posedge clk) if (cal_done) phase = 1;

  function automatic integer half_pos(input real t);   // 2 p, p the strobe's edge position
    return $rtoi((t - t_open) / (TCLK / 2) + 0.5) - 1;
  endfunction

  // ---- the monitor ------------------------------------------------------------------------------
  string  seq = "";
  integer f_selfs, f_m8, f_trim, f_rise, f_fall, f_hit, f_last, f_fsidx;
  // strobes while the ramp is held and the T/H holds the input (smp low, selfs low): a conversion's
  // hold strobe, counted before its ramp opens; any other strobe in reset is out of the window
  integer h_n = 0, h_v = 0, f_hold = 0, f_below = 0;
  real    h_t = 0.0;
  integer n_fs = 0, fs_code [0:63], fs_fall [0:63];
  integer last_conv_trim = -1, pending = 0;
  integer n_conv = 0, conv_code [0:31], conv_ovr [0:31], conv_unr [0:31], conv_trim [0:31];
  integer v_steady = 0, v_window = 0, v_edges = 0, v_len = 0, v_fs = 0, v_conv = 0;
  integer v_spurious = 0, v_missing = 0, v_pulse = 0;
  integer n_done = 0, n_cal_done = 0, cal_trim_seen = -1, cal_err_seen = -1;

  always @(negedge rst_ramp) if (rst_n) begin            // the ramp opens
    if (pending > 0) begin v_missing = v_missing + pending; pending = 0; end
    t_open  = $realtime;
    // one hold strobe, on the rising edge half a clock before the reset opens (edge -1)
    f_hold  = (h_n == 0) ? 0 : ((h_n == 1 && $realtime - h_t > 0.45 * TCLK
                                 && $realtime - h_t < 0.55 * TCLK) ? 1 : -1);
    f_below = h_v;
    h_n     = 0;
    h_v     = 0;
    f_selfs = selfs;
    f_m8    = mode8_a;
    f_trim  = trim;
    f_rise  = 0;
    f_fall  = 0;
    f_hit   = -1;
    f_last  = -1;
    f_fsidx = selfs ? i_noise : -1;
    if (selfs) begin
      thr = xfs[phase][trim] + ((i_noise < n_noise) ? noise[i_noise] : 0.0) * cpv[phase][trim];
      i_noise = i_noise + 1;
    end else begin
      thr = mode8_a ? xin8[phase][trim] : xin10[phase][trim];
    end
  end

  always @(posedge sclk) begin                            // a strobe
    integer h;
    logic   v;
    h = half_pos($realtime);
    if (c_stuck == 1)      v = 1'b1;
    else if (c_stuck == 2) v = 1'b0;
    else if (c_stuck == 3 && f_fsidx >= 12) v = 1'b0;
    else if (rst_ramp)     v = c_below;
    else                   v = (h >= 2.0 * thr);
    if (rst_ramp) begin                                   // the ramp held at VZ
      if (!smp && !selfs && clk) begin h_n = h_n + 1; h_t = $realtime; h_v = v; end
      else v_window = v_window + 1;
    end else begin
      if (clk) f_rise = f_rise + 1; else f_fall = f_fall + 1;
      f_last = h;
      if (v && f_hit < 0) f_hit = h;
    end
    cmp <= #2 v;
  end

  always @(posedge rst_ramp) if (rst_n) begin              // the ramp closes
    integer len, want, last_s;
    len = $rtoi(($realtime - t_open) / TCLK + 0.5);
    if (f_rise > 0 && f_fall > 0) v_edges = v_edges + 1;
    if (!en) begin
      seq = {seq, "a"};
    end else begin
      // full-scale 1030; a conversion 2^N + 2, or up to the falling edge after the edge that reads
      // its trip k (k + 2 clocks from the opening), after edge 0 when the hold strobe read cmp = 1
      want = f_selfs ? 1030 : (f_m8 ? 258 : 1026);
      if (!f_selfs && f_below) want = 1;
      else if (!f_selfs && f_hit >= 0 && f_hit / 2 + 2 < want) want = f_hit / 2 + 2;
      if (len != want) v_len = v_len + 1;
      if (f_selfs || (f_rise == 0 && f_fall == 0)) begin   // no hold strobe but in a conversion
        if (f_hold != 0) v_window = v_window + 1;
      end else if (f_hold != 1) v_window = v_window + 1;
      if (f_selfs) begin
        seq = {seq, (f_fall > 0) ? "F" : "R"};
        if (n_fs < 64) begin fs_code[n_fs] = f_trim; fs_fall[n_fs] = (f_fall > 0); end
        n_fs = n_fs + 1;
        // R1: rising strobes 0 .. 1029, or falling 1/2 .. 1028 1/2, the whole window
        if (f_fall > 0 ? (f_fall != 1029 || f_last != 2057) : (f_rise != 1030 || f_last != 2058))
          v_fs = v_fs + 1;
      end else if (f_rise == 0 && f_fall == 0) begin
        seq = {seq, f_m8 ? "d" : "D"};
      end else begin
        seq = {seq, f_m8 ? "c" : "C"};
        pending = pending + 1;
        last_conv_trim = f_trim;
        // F3: rising strobes 0 .. trip + 1, or to the window's last edge 2^N + 1; edge 0 alone when
        // the hold strobe read cmp = 1 (D7)
        last_s = f_m8 ? 257 : 1025;
        if (f_hit >= 0 && f_hit / 2 + 1 < last_s) last_s = f_hit / 2 + 1;
        if (f_below) last_s = 0;
        if (f_fall != 0 || f_rise != last_s + 1) v_conv = v_conv + 1;
      end
    end
  end

  // F11 and D15: the lines to the macro hold still while the ramp runs
  always @(trim or mode8_a or selfs or smp) if (rst_n && rst_ramp === 1'b0) v_steady = v_steady + 1;
  always @(negedge en) pending = 0;

  logic done_q = 0, cal_done_q = 0;
  always @(negedge clk) begin
    if (done && done_q) v_pulse = v_pulse + 1;
    if (cal_done && cal_done_q) v_pulse = v_pulse + 1;
    done_q = done;
    cal_done_q = cal_done;
    if (done) begin
      if (pending == 0) v_spurious = v_spurious + 1;
      else pending = pending - 1;
      if (n_conv < 32) begin
        conv_code[n_conv] = code;
        conv_ovr[n_conv]  = ovr;
        conv_unr[n_conv]  = unr;
        conv_trim[n_conv] = last_conv_trim;
      end
      n_conv = n_conv + 1;
      n_done = n_done + 1;
    end
    if (cal_done) begin
      n_cal_done = n_cal_done + 1;
      cal_trim_seen = trim;
      cal_err_seen = cal_err;
    end
  end

  // ---- checks --------------------------------------------------------------------------------
  integer n_checks = 0;
  task automatic check(input string name, input logic ok, input string saw, input string want);
    n_checks = n_checks + 1;
    $display("CHECK %s.%s %s saw %s expected %s", cname, name, ok ? "PASS" : "FAIL", saw, want);
  endtask

  function automatic string fs_list(input integer n, input integer is_exp);
    string s;
    integer i;
    if (n == 0) return "none";
    s = "";
    for (i = 0; i < n && i < 64; i = i + 1) begin
      if (i > 0) s = {s, ","};
      s = {s, $sformatf("%0d", is_exp ? exp_fs_code[i] : fs_code[i])};
      s = {s, (is_exp ? exp_fs_fall[i] : fs_fall[i]) ? "f" : "r"};
    end
    return s;
  endfunction

  function automatic string conv_str(input integer i, input integer is_exp);
    if (is_exp) return $sformatf("%0d/%0d/%0d@%0d", exp_code[i], exp_ovr[i], exp_unr[i], exp_ctrim[i]);
    return $sformatf("%0d/%0d/%0d@%0d", conv_code[i], conv_ovr[i], conv_unr[i], conv_trim[i]);
  endfunction

  task automatic final_checks();
    integer i, bad;
    string saw, want;
    check("frame_order", seq == exp_seq, seq, exp_seq);
    if (scen == "cal" || scen == "cal8" || scen == "track") begin
      bad = (n_fs != n_exp_fs);
      for (i = 0; i < n_fs && i < n_exp_fs && i < 64; i = i + 1)
        if (fs_code[i] != exp_fs_code[i] || fs_fall[i] != exp_fs_fall[i]) bad = 1;
      check("fs_frames", !bad, fs_list(n_fs, 0), fs_list(n_exp_fs, 1));
      check("cal_result", n_cal_done == 1 && cal_trim_seen == exp_cal_trim && cal_err_seen == exp_cal_err,
            $sformatf("trim %0d cal_err %0d (%0d cal_done)", cal_trim_seen, cal_err_seen, n_cal_done),
            $sformatf("trim %0d cal_err %0d (1 cal_done)", exp_cal_trim, exp_cal_err));
    end
    if (n_exp_conv > 0) begin
      bad = (n_conv != n_exp_conv);
      saw = "";
      want = "";
      for (i = 0; i < n_conv && i < 32; i = i + 1) saw = {saw, conv_str(i, 0), " "};
      for (i = 0; i < n_exp_conv; i = i + 1) begin
        want = {want, conv_str(i, 1), " "};
        if (i < n_conv && conv_str(i, 0) != conv_str(i, 1)) bad = 1;
      end
      check("conversions", !bad, saw, want);
    end
    check("lines_steady_in_ramp", v_steady == 0, $sformatf("%0d changes", v_steady), "0 (F11, D15)");
    check("strobes_in_window", v_window == 0, $sformatf("%0d strobes in reset", v_window),
          "0 (F3), one hold strobe at edge -1 in each conversion (D7)");
    check("one_edge_a_frame", v_edges == 0, $sformatf("%0d mixed frames", v_edges), "0 (R4)");
    check("ramp_windows", v_len == 0, $sformatf("%0d wrong lengths", v_len),
          "0 (1030 clocks full-scale; a conversion 1026 or 258, or k + 2 for a trip k, R1 and D6)");
    check("fs_strobes_whole_window", v_fs == 0, $sformatf("%0d frames short", v_fs), "0 (R1)");
    check("conv_strobes_end_at_trip", v_conv == 0, $sformatf("%0d frames", v_conv), "0 (F3)");
    check("done_pulses", v_spurious == 0 && v_missing == 0 && v_pulse == 0,
          $sformatf("%0d spurious, %0d missing, %0d longer than a clock", v_spurious, v_missing, v_pulse),
          "0, 0, 0");
  endtask

  // ---- reading the case file -----------------------------------------------------------------
  integer fd;
  task automatic want_key(input string k);
    string got;
    integer r;
    r = $fscanf(fd, "%s", got);
    if (r != 1 || got != k) $fatal(1, "ctrl_bench: case file: expected '%s', read '%s'", k, got);
  endtask

  task automatic read_int(input string k, output integer v);
    integer r;
    want_key(k);
    r = $fscanf(fd, "%d", v);
    if (r != 1) $fatal(1, "ctrl_bench: case file: no number after '%s'", k);
  endtask

  task automatic read_case(input string path);
    integer i, j, r, n, a, b, c, d;
    real    ra, rb, rc, rd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ctrl_bench: cannot open case file %s", path);
    want_key("case");
    r = $fscanf(fd, "%s", cname);
    want_key("scenario");
    r = $fscanf(fd, "%s", scen);
    read_int("mode8", c_mode8);
    read_int("trim0", c_trim0);
    read_int("stuck", c_stuck);
    read_int("track_n", c_track_n);
    read_int("nconv", c_nconv);
    read_int("param", c_param);
    read_int("limit", c_limit);
    read_int("below", c_below);
    for (j = 0; j < 2; j = j + 1) begin
      read_int("table", n);
      if (n != j) $fatal(1, "ctrl_bench: case file: table %0d out of order", n);
      for (i = 0; i < 256; i = i + 1) begin
        r = $fscanf(fd, "%f %f %f %f", ra, rb, rc, rd);
        if (r != 4) $fatal(1, "ctrl_bench: case file: table %0d row %0d", j, i);
        xin10[j][i] = ra;
        xin8[j][i]  = rb;
        xfs[j][i]   = rc;
        cpv[j][i]   = rd;
      end
    end
    read_int("noise", n_noise);
    for (i = 0; i < n_noise; i = i + 1) begin
      r = $fscanf(fd, "%f", ra);
      noise[i] = ra;
    end
    read_int("exp_cal", exp_cal_trim);
    r = $fscanf(fd, "%d", exp_cal_err);
    want_key("exp_seq");
    r = $fscanf(fd, "%s", exp_seq);
    read_int("exp_fs", n_exp_fs);
    for (i = 0; i < n_exp_fs; i = i + 1) begin
      r = $fscanf(fd, "%d %d", a, b);
      exp_fs_code[i] = a;
      exp_fs_fall[i] = b;
    end
    read_int("exp_conv", n_exp_conv);
    for (i = 0; i < n_exp_conv; i = i + 1) begin
      r = $fscanf(fd, "%d %d %d %d", a, b, c, d);
      exp_code[i]  = a;
      exp_ovr[i]   = b;
      exp_unr[i]   = c;
      exp_ctrim[i] = d;
    end
    want_key("end");
    $fclose(fd);
  endtask

  // ---- host side --------------------------------------------------------------------------------
  task automatic clocks(input integer n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_done(input integer n);
    while (n_done < n) @(negedge clk);
  endtask

  task automatic pulse_cal();
    @(negedge clk) cal = 1;
    @(negedge clk) cal = 0;
  endtask

  task automatic wait_cal_done();
    integer not_busy;
    not_busy = 0;
    @(negedge clk);                                   // request registered at the next edge
    while (cal_done !== 1'b1) begin                 // busy may fall with cal_done (idle next)
      if (!busy) not_busy = not_busy + 1;
      @(negedge clk);
    end
    check("busy_through_cal", not_busy == 0, $sformatf("%0d clocks not busy", not_busy), "0");
  endtask

  initial begin : run
    string path;
    integer e0, wait_clk;
    logic mid;
    if (!$value$plusargs("case=%s", path)) $fatal(1, "ctrl_bench: no +case=FILE");
    c_limit = 1000;
    read_case(path);
    mode8 = c_mode8;
    clocks(4);
    rst_n = 1;
    clocks(2);
    trim_we = 1;                                      // the host writes the previous trim
    trim_wdata = c_trim0;
    clocks(1);
    trim_we = 0;
    clocks(2);
    en = 1;
    if (scen == "conv") begin
      track_n = c_track_n;                            // (no calibration: no step to track with)
      start = 1;
      wait_done(c_nconv);
    end else if (scen == "cal" || scen == "track") begin
      @(posedge busy);                                // the wait after en, then a discarded frame
      @(negedge busy);
      pulse_cal();
      wait_cal_done();
      track_n = c_track_n;
      start = 1;
      if (c_param == 8) begin                         // to the 8-bit range in the second conversion
        wait_done(1);
        clocks(600);
        mode8 = 1;
      end
      wait_done(c_nconv);
    end else if (scen == "cal8") begin
      start = 1;
      wait_done(1);
      clocks(100);                                    // inside the second conversion frame
      pulse_cal();
      wait_cal_done();
      wait_done(c_nconv);
    end else if (scen == "trimwrite") begin
      start = 1;
      wait_done(1);
      clocks(600);                                    // inside the second frame's ramp
      mid = (rst_ramp === 1'b0);
      trim_we = 1;
      trim_wdata = c_param;
      clocks(1);
      trim_we = 0;
      check("write_lands_mid_ramp", mid, mid ? "ramp running" : "ramp in reset", "ramp running");
      wait_done(c_nconv);
    end else if (scen == "idle") begin
      start = 1;
      wait_done(1);
      start = 0;                                      // the frame begun goes on, then idle
      wait_done(2);
      clocks(300);
      start = 1;
      wait_done(c_nconv);
    end else if (scen == "mode") begin
      start = 1;
      wait_done(1);
      clocks(600);
      mode8 = 1;                                      // mid-ramp of the second frame
      wait_done(c_nconv);
    end else if (scen == "idle_mode") begin
      @(posedge busy);                                // the wait after en, then a discarded frame
      @(negedge busy);                                // idle in the case's first range
      clocks(100);
      mode8 = !c_mode8;                               // the other range and start, both taken at
      start = 1;                                      // the same rising edge
      wait_done(c_nconv);
    end else if (scen == "en") begin
      start = 1;
      wait_done(1);
      clocks(600);
      en = 0;                                         // mid-ramp of the second frame
      clocks(3);
      en = 1;
      @(posedge clk);                                 // first edge that sees en again
      #1 e0 = cyc;
      @(posedge smp);
      #1 wait_clk = cyc - e0;
      check("wait_after_en", wait_clk == 512, $sformatf("%0d clocks to the first frame", wait_clk), "512");
      wait_done(c_nconv);
    end else begin
      $fatal(1, "ctrl_bench: unknown scenario %s", scen);
    end
    clocks(4);
    final_checks();
    $display("END %s checks %0d", cname, n_checks);
    $finish;
  end
endmodule

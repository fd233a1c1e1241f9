// Self-checking testbench of vga_cal around a model of the amplifier and comparator.

`timescale 1ns / 1ps

module tb_vga_cal;

  localparam real CLOCK_NS  = 100.0;
  localparam real STEP_MV   = 0.5;    // trim DAC step at the OTA input
  localparam int  CAL_CLOCKS  = 49;
  localparam int  SYNC_CLOCKS = 2;

  // Tracking clocks count from the first edge that sees track_sync high
  // (clock 1). cmp_clk rises on clocks 13, 29, 45 and so on, cmp is sampled
  // one clock later and the decision is committed two clocks after that.
  localparam int TRACK_RISE      = 13;
  localparam int TRACK_SAMPLE    = 14;
  localparam int TRACK_COMMIT    = 16;
  localparam int DECISION_CLOCKS = 16;

  // The main instance tracks with a short count, so that every case reaches
  // a rail or a toggle quickly. The second instance has the product count
  // and runs the convergence case alone.
  localparam int TRACK_COUNT   = 4;
  localparam int PRODUCT_COUNT = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       track = 1'b0;
  logic       product_track = 1'b0;
  logic [1:0] gain = 2'b11;
  real        offset_mv = 0.0;

  logic       cmp;
  logic [3:0] g_sel;
  logic       cal;
  logic [5:0] trim;
  logic       trim_half;
  logic       cmp_clk;
  logic       done;

  logic       product_cmp;
  logic [3:0] product_g_sel;
  logic       product_cal;
  logic [5:0] product_trim;
  logic       product_trim_half;
  logic       product_cmp_clk;
  logic       product_done;

  vga_cal #(.TRACK_COUNT(TRACK_COUNT)) dut (
    .clk, .rst_n, .en, .track, .gain, .cmp,
    .g_sel, .cal, .trim, .trim_half, .cmp_clk, .done
  );

  amplifier_model model (
    .trim, .trim_half, .cal, .cmp_clk, .offset_mv, .cmp
  );

  vga_cal #(.TRACK_COUNT(PRODUCT_COUNT)) product (
    .clk, .rst_n, .en, .track (product_track), .gain, .cmp (product_cmp),
    .g_sel     (product_g_sel),
    .cal       (product_cal),
    .trim      (product_trim),
    .trim_half (product_trim_half),
    .cmp_clk   (product_cmp_clk),
    .done      (product_done)
  );

  amplifier_model product_model (
    .trim      (product_trim),
    .trim_half (product_trim_half),
    .cal       (product_cal),
    .cmp_clk   (product_cmp_clk),
    .offset_mv,
    .cmp       (product_cmp)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  int  failures = 0;
  int  seed = 17;
  int  cal_clocks = -1;
  real track_step_us = -1.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s", $realtime, message);
  endtask

  // REFERENCE COUNTERS
  logic en_meta_ref, en_sync_ref;
  logic track_meta_ref, track_sync_ref;
  logic track_mode_ref = 1'b0;   // cal and 18 dB expected once done
  int   sequence_clocks;
  int   track_clocks = 0;        // clocks of tracking, restarted by every stop
  int   edges = 0;
  int   edges_at_start = 0;
  int   cmp_pulses = 0;
  int   cmp_rises = 0;
  int   gain_stable = 0;
  real  last_edge_ns = 0.0;
  real  last_trim_ns = 0.0;
  real  done_ns = 0.0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta_ref    <= 1'b0;
      en_sync_ref    <= 1'b0;
      track_meta_ref <= 1'b0;
      track_sync_ref <= 1'b0;
    end else begin
      en_meta_ref    <= en;
      en_sync_ref    <= en_meta_ref;
      track_meta_ref <= track;
      track_sync_ref <= track_meta_ref;
    end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      sequence_clocks <= 0;
    else if (!done)
      sequence_clocks <= en_sync_ref ? sequence_clocks + 1 : 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track_mode_ref <= 1'b0;
      track_clocks   <= 0;
    end else begin
      track_mode_ref <= en_sync_ref && track_sync_ref;
      track_clocks   <= (done && en_sync_ref && track_sync_ref) ? track_clocks + 1 : 0;
    end

  always @(posedge clk) begin
    edges++;
    gain_stable++;
    last_edge_ns = $realtime;
  end

  always @(gain) gain_stable = 0;

  // The later of en rising and rst_n releasing starts the count.
  always @(posedge en or posedge rst_n) begin
    edges_at_start = edges;
    cmp_pulses = 0;
  end

  function automatic bit on_beat(input int clocks, input int first);
    return clocks >= first && (clocks - first) % DECISION_CLOCKS == 0;
  endfunction

  // TRACKING REFERENCE
  // The tally and code expected from the decisions that the comparator
  // model gave, updated on the edges where vga_cal must sample and commit.
  int         tally_ref = 0;
  logic [6:0] code_ref = 7'd0;
  logic       decision_ref = 1'b0;

  always @(posedge done) begin
    #1;
    tally_ref = 0;
    code_ref  = {trim, trim_half};
  end

  always @(posedge clk)
    if (rst_n === 1'b1 && done === 1'b1 && en_sync_ref && track_sync_ref) begin
      if (on_beat(track_clocks + 1, TRACK_SAMPLE))
        decision_ref = cmp;
      if (on_beat(track_clocks + 1, TRACK_COMMIT)) begin
        tally_ref += decision_ref ? 1 : -1;
        if (tally_ref == TRACK_COUNT) begin
          tally_ref = 0;
          if (code_ref != 7'd0)
            code_ref--;
        end else if (tally_ref == -TRACK_COUNT) begin
          tally_ref = 0;
          if (code_ref != 7'd127)
            code_ref++;
        end
      end
    end

  // DONE TIMING
  always @(posedge done) begin
    done_ns = $realtime;
    #1;
    cal_clocks = sequence_clocks;
    if (sequence_clocks != CAL_CLOCKS)
      fail($sformatf("done after %0d sequence clocks", sequence_clocks));
    if (dut.count != 6'(CAL_CLOCKS))
      fail($sformatf("count reads %0d at done", dut.count));
    if (edges - edges_at_start != CAL_CLOCKS + SYNC_CLOCKS)
      fail($sformatf("done %0d clocks after enable", edges - edges_at_start));
    if (cmp_pulses != 6)
      fail($sformatf("%0d comparator clocks in the search", cmp_pulses));
    if (trim_half !== 1'b1)
      fail("trim_half low at done");
  end

  // COMPARATOR CLOCK
  always @(posedge cmp_clk) begin
    cmp_pulses++;
    cmp_rises++;
    if (done !== 1'b1 && $realtime - last_trim_ns < 4 * CLOCK_NS - 1.0)
      fail("trim not settled for four clocks at cmp_clk rise");
    if (done === 1'b1 && $realtime - last_trim_ns < 12 * CLOCK_NS - 1.0)
      fail("code not settled for twelve clocks at a tracking cmp_clk rise");
    #1;
    if (done !== 1'b1 && (sequence_clocks < 13 || (sequence_clocks - 12) % 6 != 5))
      fail($sformatf("cmp_clk rose on sequence clock %0d", sequence_clocks));
    if (done === 1'b1 && !on_beat(track_clocks, TRACK_RISE))
      fail($sformatf("cmp_clk rose on tracking clock %0d", track_clocks));
  end

  always @(negedge cmp_clk)
    if (rst_n === 1'b1) begin
      #1;
      if (done !== 1'b1 && sequence_clocks != 0 && (sequence_clocks - 12) % 6 != 0)
        fail($sformatf("cmp_clk fell on sequence clock %0d", sequence_clocks));
      if (done === 1'b1 && track_clocks != 0 && !on_beat(track_clocks, TRACK_SAMPLE))
        fail($sformatf("cmp_clk fell on tracking clock %0d", track_clocks));
    end

  // NO CODE CHANGE WHILE THE COMPARATOR EVALUATES
  always @(trim or trim_half) begin
    last_trim_ns = $realtime;
    if (rst_n === 1'b1) begin
      #1;
      if (cmp_clk !== 1'b0)
        fail("code changed with cmp_clk high");
      if (done === 1'b1 && done_ns < $realtime - 1.5 && !on_beat(track_clocks, TRACK_COMMIT))
        fail($sformatf("code changed on tracking clock %0d", track_clocks));
    end
  end

  // OUTPUTS MOVE ONLY ON CLOCK EDGES
  always @(g_sel or cal or trim or trim_half or cmp_clk or done)
    if (rst_n === 1'b1 && $realtime != last_edge_ns)
      fail("output changed between clock edges");

  // PER-CLOCK CHECKS
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (!$onehot(g_sel))
        fail($sformatf("g_sel %b not one-hot", g_sel));
      if (cal && g_sel !== 4'b1000)
        fail($sformatf("g_sel %b during calibration", g_sel));
      if (!done && (cal !== 1'b1 || trim_half !== 1'b0))
        fail("cal low or trim_half high before done");
      if (done && cal !== track_mode_ref)
        fail($sformatf("cal %b after done, %b expected", cal, track_mode_ref));
      if (done && !track_mode_ref && gain_stable >= 2 && g_sel !== 4'b0001 << gain)
        fail($sformatf("g_sel %b for gain %0d", g_sel, gain));
      if (done && cmp_clk !== on_beat(track_clocks, TRACK_RISE))
        fail($sformatf("cmp_clk %b on tracking clock %0d", cmp_clk, track_clocks));
      if (done && ({trim, trim_half} !== code_ref || int'(dut.tally) != tally_ref))
        fail($sformatf("code %0d tally %0d, reference %0d and %0d",
                       {trim, trim_half}, dut.tally, code_ref, tally_ref));
      if (!done && sequence_clocks == 0 &&
          (trim !== 6'b100000 || trim_half !== 1'b0 || cmp_clk !== 1'b0 || cal !== 1'b1))
        fail("outputs not idle while waiting for en");
    end

  // STIMULUS HELPERS
  task automatic restart();
    rst_n = 1'b0;
    en = 1'b0;
    track = 1'b0;
    product_track = 1'b0;
    #1;
    if (trim !== 6'b100000 || trim_half !== 1'b0 || cal !== 1'b1 || g_sel !== 4'b1000 ||
        cmp_clk !== 1'b0 || done !== 1'b0)
      fail("outputs not at reset values in reset");
    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;
  endtask

  task automatic raise_en(input int delay_ns);
    #(delay_ns) en = 1'b1;
  endtask

  task automatic wait_done();
    fork : watch
      @(posedge done) disable watch;
      begin
        repeat (CAL_CLOCKS + 20) @(posedge clk);
        fail("done never rose");
        disable watch;
      end
    join
    @(negedge clk);
  endtask

  function automatic int ideal_code(input real offset);
    int code;
    code = $rtoi(31.25 - offset / STEP_MV + 100.5) - 100;
    return code < 0 ? 0 : code > 63 ? 63 : code;
  endfunction

  // The search runs with the half cell low, so its code is {trim, 0}.
  task automatic check_code(input real offset);
    real residual_mv;
    int  ideal;
    residual_mv = offset + model.dac_mv({trim, 1'b0});
    ideal = ideal_code(offset);
    if (offset + model.dac_mv(7'd0) > 0.0) begin
      if (trim !== 6'd0)
        fail($sformatf("offset %.3f mV gave code %0d, not 0", offset, trim));
    end else if (offset + model.dac_mv(7'd126) <= 0.0) begin
      if (trim !== 6'd63)
        fail($sformatf("offset %.3f mV gave code %0d, not 63", offset, trim));
    end else if (residual_mv > 0.0 || residual_mv <= -STEP_MV) begin
      fail($sformatf("offset %.3f mV code %0d residual %.3f mV", offset, trim, residual_mv));
    end
    if (trim > ideal + 1 || trim + 1 < ideal)
      fail($sformatf("offset %.3f mV code %0d, ideal %0d", offset, trim, ideal));
  endtask

  task automatic step_gain();
    for (int setting = 0; setting < 4; setting++) begin
      #(7) gain = 2'(setting);
      repeat (3) @(negedge clk);
      if (g_sel !== 4'b0001 << setting)
        fail($sformatf("g_sel %b after done for gain %0d", g_sel, setting));
    end
  endtask

  task automatic calibrate(input real offset, input int delay_ns);
    offset_mv = offset;
    gain = 2'($unsigned($random(seed)));
    restart();
    raise_en(delay_ns);
    wait_done();
    check_code(offset);
    step_gain();
  endtask

  task automatic calibrate_quietly(input real offset);
    offset_mv = offset;
    restart();
    raise_en(250);
    wait_done();
    check_code(offset);
  endtask

  // Waits for a tracking clock, counted as track_clocks after an edge.
  task automatic wait_track_clock(input int clock);
    fork : watch
      begin
        do @(negedge clk); while (track_clocks != clock);
        disable watch;
      end
      begin
        repeat (clock + 100) @(posedge clk);
        fail($sformatf("tracking clock %0d never came", clock));
        disable watch;
      end
    join
  endtask

  function automatic int tally_now();
    return int'(dut.tally);
  endfunction

  // Steps the offset after a search and follows the tracked code of one
  // instance. Every move must head for the null of a sign-sign model of the
  // amplifier, exactly count decisions after the one before.
  task automatic check_convergence(input bit product_instance, input real start_mv,
                                   input real step_mv, input int moves);
    int         count;
    int         clocks;
    int         first_move;
    int         last_move;
    int         moved;
    int         last_rise;
    int         toggles;
    logic       clock_now, clock_before;
    logic [6:0] code_now, code_before, code_expected;
    real        null_code;

    count = product_instance ? PRODUCT_COUNT : TRACK_COUNT;
    calibrate_quietly(start_mv);
    code_before = product_instance ? {product_trim, product_trim_half} : {trim, trim_half};
    offset_mv = start_mv + step_mv;
    null_code = 63.5 - offset_mv / (STEP_MV / 2);
    if (product_instance)
      product_track = 1'b1;
    else
      track = 1'b1;

    clocks = 0;
    first_move = 0;
    last_move = 0;
    last_rise = -1;
    moved = 0;
    toggles = 0;
    clock_before = 1'b0;
    while (moved < moves && clocks < (moves + 2) * DECISION_CLOCKS * count + 40) begin
      @(negedge clk);
      clocks++;
      code_now  = product_instance ? {product_trim, product_trim_half} : {trim, trim_half};
      clock_now = product_instance ? product_cmp_clk : cmp_clk;

      if (clock_now && !clock_before) begin
        if (last_rise < 0 && clocks != SYNC_CLOCKS + TRACK_RISE)
          fail($sformatf("first tracking cmp_clk %0d clocks after track", clocks));
        if (last_rise >= 0 && clocks - last_rise != DECISION_CLOCKS)
          fail($sformatf("tracking decisions %0d clocks apart", clocks - last_rise));
        last_rise = clocks;
      end
      if (clock_before && clock_now)
        fail("cmp_clk high for more than one clock while tracking");
      clock_before = clock_now;

      if (code_now != code_before) begin
        code_expected = real'(code_before) > null_code ? code_before - 7'd1 : code_before + 7'd1;
        if (code_now != code_expected)
          fail($sformatf("tracked code went from %0d to %0d, null at %.2f",
                         code_before, code_now, null_code));
        if (moved == 0 && clocks != SYNC_CLOCKS + DECISION_CLOCKS * count)
          fail($sformatf("first move %0d clocks after track", clocks));
        if (moved == 0)
          first_move = clocks;
        if (moved > 0 && clocks - last_move != DECISION_CLOCKS * count)
          fail($sformatf("moves %0d clocks apart", clocks - last_move));
        if (code_now > code_before && real'(code_now) > null_code)
          toggles++;
        moved++;
        last_move = clocks;
        code_before = code_now;
      end
    end

    if (moved < moves)
      fail($sformatf("tracked code moved %0d times in %0d clocks", moved, clocks));
    if (toggles < 2)
      fail($sformatf("tracked code came back over the null %0d times", toggles));
    if (real'(code_before) < null_code - 1.0 || real'(code_before) > null_code + 1.0)
      fail($sformatf("tracked code ends at %0d, null at %.2f", code_before, null_code));
    if (product_instance && moved > 1)
      track_step_us = (last_move - first_move) * CLOCK_NS / 1000.0 / (moved - 1);
    track = 1'b0;
    product_track = 1'b0;
  endtask

  // CASES
  real offset_list [8] = '{15.0, -15.0, 15.8, -15.6, 20.0, -20.0, 40.0, -40.0};
  int  drop_clock [10] = '{1, 3, 12, 13, 14, 17, 18, 30, 45, 46};  // 46 is the last clock that can abort

  // Tracking clocks on which vga_cal first sees track_sync low: a clock
  // between decisions, the rise of cmp_clk, the sampling edge, the clock
  // after it, the commit edge and the clock after the commit.
  int  track_drop [6] = '{21, 29, 30, 31, 32, 33};

  initial begin : cases
    real        offset;
    logic [6:0] code_held;
    int         tally_held;
    int         rises_held;

    $timeformat(-9, 1, " ns", 1);

    // seeded offsets within the span
    for (int run = 0; run < 60; run++) begin
      offset = real'($random(seed) % 15_000_001) / 1.0e6;
      calibrate(offset, 200 + $unsigned($random(seed)) % 100);
    end

    // ends of the span
    foreach (offset_list[i])
      calibrate(offset_list[i], 250);

    // late enable: clock running, en 10 us after reset release
    offset_mv = 3.7;
    restart();
    raise_en(10_000);
    wait_done();
    check_code(3.7);

    // en falls mid-search and rises again, at several points
    foreach (drop_clock[i]) begin
      offset_mv = -6.2 + i;
      gain = 2'(i % 3);
      restart();
      raise_en(400);
      wait (sequence_clocks == drop_clock[i]);
      #(23) en = 1'b0;
      repeat (4) @(negedge clk);
      if (trim !== 6'b100000 || cmp_clk !== 1'b0 || cal !== 1'b1 || done !== 1'b0)
        fail($sformatf("not idle after en fell on clock %0d", drop_clock[i]));
      repeat (3) @(posedge clk);
      raise_en(61);
      wait_done();
      check_code(offset_mv);
    end

    // code held after done when en falls, rst_n restarts with en high
    offset_mv = 9.1;
    restart();
    raise_en(300);
    wait_done();
    begin : hold
      logic [5:0] code;
      code = trim;
      #(37) en = 1'b0;
      repeat (10) @(negedge clk);
      if (trim !== code || done !== 1'b1 || cal !== 1'b0)
        fail("code not held after en fell");
      en = 1'b1;
      offset_mv = -4.4;
      rst_n = 1'b0;
      #1;
      if (trim !== 6'b100000 || done !== 1'b0 || cal !== 1'b1)
        fail("rst_n did not clear the calibration");
      repeat (2) @(posedge clk);
      #29 rst_n = 1'b1;
      wait_done();
      check_code(-4.4);
    end

    // rst_n asserted during the search
    offset_mv = 1.3;
    restart();
    raise_en(300);
    repeat (30) @(posedge clk);
    #11 rst_n = 1'b0;
    #1;
    if (trim !== 6'b100000 || cmp_clk !== 1'b0 || cal !== 1'b1 || g_sel !== 4'b1000)
      fail("outputs not reset during the search");
    #40 rst_n = 1'b1;
    wait_done();
    check_code(1.3);

    // TRACKING CASES
    // tracking saturates at 0 and 127 and never wraps
    calibrate_quietly(20.0);
    if ({trim, trim_half} !== 7'd1)
      fail($sformatf("code %0d at done for +20 mV", {trim, trim_half}));
    track = 1'b1;
    repeat (SYNC_CLOCKS + DECISION_CLOCKS * TRACK_COUNT * 4) begin
      @(negedge clk);
      if ({trim, trim_half} > 7'd1)
        fail($sformatf("code %0d tracking down to 0", {trim, trim_half}));
    end
    if ({trim, trim_half} !== 7'd0 || tally_now() != 0)
      fail($sformatf("code %0d tally %0d at the low rail", {trim, trim_half}, tally_now()));

    calibrate_quietly(-20.0);
    track = 1'b1;
    repeat (SYNC_CLOCKS + DECISION_CLOCKS * TRACK_COUNT * 4) begin
      @(negedge clk);
      if ({trim, trim_half} !== 7'd127)
        fail($sformatf("code %0d held at the high rail", {trim, trim_half}));
    end
    if (tally_now() != 0)
      fail($sformatf("tally %0d at the high rail", tally_now()));

    // en low for 5 ms with track high: nothing moves, whatever the offset
    calibrate_quietly(2.3);
    track = 1'b1;
    wait_track_clock(2 * DECISION_CLOCKS + TRACK_COMMIT);
    #(31) en = 1'b0;
    code_held  = {trim, trim_half};
    tally_held = tally_now();
    rises_held = cmp_rises;
    offset_mv  = 12.0;
    #(5_000_000);
    if ({trim, trim_half} !== code_held || tally_now() != tally_held)
      fail($sformatf("code %0d tally %0d after 5 ms with en low, held %0d and %0d",
                     {trim, trim_half}, tally_now(), code_held, tally_held));
    if (cmp_rises != rises_held)
      fail($sformatf("%0d comparator clocks with en low", cmp_rises - rises_held));
    if (cal !== 1'b0 || g_sel !== 4'b0001 << gain)
      fail("calibration configuration kept with en low");
    offset_mv = 2.3;
    en = 1'b1;
    wait_track_clock(TRACK_COMMIT);
    if (tally_now() != tally_held + (decision_ref ? 1 : -1) && tally_now() != 0)
      fail($sformatf("tally %0d after en returned, %0d held", tally_now(), tally_held));

    // en falling before the sampling edge drops the decision, after it keeps it
    calibrate_quietly(0.9);
    track = 1'b1;
    for (int point = 0; point < 3; point++) begin
      wait_track_clock(TRACK_RISE);
      if (point == 0)
        repeat (DECISION_CLOCKS - 1) @(posedge clk);
      else if (point == 2)
        @(posedge clk);
      code_held  = {trim, trim_half};
      tally_held = tally_now();
      #(23) en = 1'b0;
      repeat (8) @(negedge clk);
      if (point < 2 && ({trim, trim_half} !== code_held || tally_now() != tally_held))
        fail($sformatf("decision committed after en fell, point %0d", point));
      if (point == 2 && {trim, trim_half} === code_held && tally_now() == tally_held)
        fail("decision sampled before en fell was dropped");
      if (cmp_clk !== 1'b0 || cal !== 1'b0)
        fail($sformatf("still tracking after en fell, point %0d", point));
      en = 1'b1;
    end

    // track raised before done waits for done and the tracking settling
    for (int point = 0; point < 2; point++) begin
      offset_mv = -3.3 + point;
      restart();
      if (point == 0)
        track = 1'b1;
      raise_en(250);
      if (point == 1) begin
        wait (sequence_clocks == 30);
        #(17) track = 1'b1;
      end
      wait_done();
      check_code(offset_mv);
      code_held = {trim, trim_half};
      for (int clock = 1; clock <= TRACK_COMMIT; clock++) begin
        if (cmp_clk !== (clock == TRACK_RISE + 1))
          fail($sformatf("cmp_clk %b on clock %0d after done with track high", cmp_clk, clock));
        if (cal !== 1'b1 || {trim, trim_half} !== code_held)
          fail($sformatf("cal or code moved on clock %0d after done with track high", clock));
        @(negedge clk);
      end
    end
    track = 1'b0;

    // track dropped mid-count: everything holds, then the count resumes
    calibrate_quietly(5.1);
    gain = 2'd1;
    track = 1'b1;
    foreach (track_drop[i]) begin
      wait_track_clock(track_drop[i] - SYNC_CLOCKS - 1);
      #(23) track = 1'b0;
      repeat (2) @(negedge clk);
      if (cal !== 1'b1 || g_sel !== 4'b1000)
        fail($sformatf("tracking stopped before track_sync fell, clock %0d", track_drop[i]));
      code_held  = {trim, trim_half};
      tally_held = tally_now();
      @(negedge clk);
      if (cmp_clk !== 1'b0 || cal !== 1'b0 || g_sel !== 4'b0010)
        fail($sformatf("tracking kept after track_sync fell, clock %0d", track_drop[i]));
      repeat (40) @(negedge clk);
      if ({trim, trim_half} !== code_held || tally_now() != tally_held)
        fail($sformatf("code or tally moved with track low, clock %0d", track_drop[i]));
      track = 1'b1;
      wait_track_clock(TRACK_COMMIT);
      if (tally_now() != tally_held + (decision_ref ? 1 : -1) && tally_now() != 0)
        fail($sformatf("tally %0d after track returned, %0d held", tally_now(), tally_held));
    end
    track = 1'b0;

    // gain pins moving while tracking
    calibrate_quietly(-1.7);
    track = 1'b1;
    wait_track_clock(3);
    for (int setting = 0; setting < 8; setting++) begin
      #(7) gain = 2'(setting % 4);
      repeat (5) begin
        @(negedge clk);
        if (g_sel !== 4'b1000 || cal !== 1'b1)
          fail($sformatf("g_sel %b cal %b while tracking, gain %0d", g_sel, cal, gain));
      end
    end
    track = 1'b0;
    repeat (SYNC_CLOCKS + 2) @(negedge clk);
    if (g_sel !== 4'b0001 << gain || cal !== 1'b0)
      fail("gain pins not followed after tracking");

    // track low after done: 2 ms with cmp and the gain pins moving
    calibrate_quietly(7.7);
    code_held  = {trim, trim_half};
    tally_held = tally_now();
    rises_held = cmp_rises;
    fork : toggle
      forever begin
        #(130) force cmp = 1'b1;
        #(130) force cmp = 1'b0;
      end
      forever #(50_000) gain = gain + 2'd1;
      #(2_000_000) disable toggle;
    join
    release cmp;
    if ({trim, trim_half} !== code_held || tally_now() != tally_held || cmp_rises != rises_held)
      fail("code, tally or cmp_clk moved with track low");

    // offset step: the code walks to the null and toggles there
    check_convergence(1'b0, 2.05, 1.3, 12);
    check_convergence(1'b0, -4.6, -1.9, 14);
    check_convergence(1'b1, 2.05, 1.3, 10);

    $display("cal_clocks = %0d", cal_clocks);
    $display("track_step_us = %.1f", track_step_us);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hung case must still print its figure.
  initial begin
    #(50_000_000);
    fail("bench ran past 50 ms");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

// Amplifier and comparator model, referred to the OTA input.
module amplifier_model (
  input  logic [5:0] trim,
  input  logic       trim_half,
  input  logic       cal,
  input  logic       cmp_clk,
  input  real        offset_mv,
  output logic       cmp
);

  localparam real STEP_MV   = 0.5;    // trim DAC step
  localparam real TAU_NS    = 30.0;   // closed-loop settling at 18 dB
  localparam real DECIDE_NS = 20.0;   // comparator decision time
  localparam real SIGNAL_MV = 100.0;

  real target_mv = 0.0;
  real start_mv = 0.0;
  real start_ns = 0.0;

  initial cmp = 1'b0;

  function automatic real dac_mv(input logic [6:0] code);
    return STEP_MV / 2 * (real'(code) - 63.5);
  endfunction

  function automatic real output_mv();
    return target_mv + (start_mv - target_mv) * $exp(-($realtime - start_ns) / TAU_NS);
  endfunction

  // The output settles exponentially towards offset plus DAC while cal is
  // high. In normal mode it carries the signal, here a level far from the
  // null, which the comparator must never be clocked on.
  always @(trim or trim_half or cal or offset_mv) begin
    start_mv  = output_mv();
    start_ns  = $realtime;
    target_mv = offset_mv + (cal === 1'b1 ? dac_mv({trim, trim_half}) : SIGNAL_MV);
  end

  always @(posedge cmp_clk) begin : comparator
    real sample_mv;
    sample_mv = output_mv();
    #(DECIDE_NS) cmp = sample_mv > 0.0;
  end

endmodule

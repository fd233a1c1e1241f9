// Self-checking testbench of vga_cal around a model of the amplifier and comparator.

`timescale 1ns / 1ps

module tb_vga_cal;

  localparam real CLOCK_NS  = 100.0;
  localparam real STEP_MV   = 0.5;    // trim DAC step at the OTA input
  localparam real TAU_NS    = 30.0;   // closed-loop settling at 18 dB
  localparam real DECIDE_NS = 20.0;   // comparator decision time
  localparam int  CAL_CLOCKS  = 49;
  localparam int  SYNC_CLOCKS = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [1:0] gain = 2'b11;
  logic       cmp = 1'b0;
  logic [3:0] g_sel;
  logic       cal;
  logic [5:0] trim;
  logic       cmp_clk;
  logic       done;

  vga_cal dut (
    .clk, .rst_n, .en, .gain, .cmp,
    .g_sel, .cal, .trim, .cmp_clk, .done
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  int  failures = 0;
  int  seed = 17;
  int  cal_clocks = -1;
  real offset_mv = 0.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s", $realtime, message);
  endtask

  // AMPLIFIER AND COMPARATOR MODEL
  // The output is referred to the OTA input and settles exponentially
  // towards offset plus DAC. The half-step cell gives -STEP_MV/4 while cal
  // is high and +STEP_MV/4 after, so the code moves by half a step at done.
  real target_mv = 0.0;
  real start_mv = 0.0;
  real start_ns = 0.0;

  function automatic real dac_mv(input logic [5:0] code, input logic cal_high);
    return STEP_MV * (real'(code) - 31.5) + (cal_high ? -STEP_MV / 4 : STEP_MV / 4);
  endfunction

  function automatic real output_mv();
    return target_mv + (start_mv - target_mv) * $exp(-($realtime - start_ns) / TAU_NS);
  endfunction

  always @(trim or cal or offset_mv) begin
    start_mv  = output_mv();
    start_ns  = $realtime;
    target_mv = offset_mv + dac_mv(trim, cal === 1'b1);
  end

  always @(posedge cmp_clk) begin : comparator
    real sample_mv;
    sample_mv = output_mv();
    #(DECIDE_NS) cmp = sample_mv > 0.0;
  end

  // REFERENCE COUNTERS
  logic en_meta_ref, en_sync_ref;
  int   sequence_clocks;
  int   edges = 0;
  int   edges_at_start = 0;
  int   cmp_pulses = 0;
  int   gain_stable = 0;
  real  last_edge_ns = 0.0;
  real  last_trim_ns = 0.0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta_ref <= 1'b0;
      en_sync_ref <= 1'b0;
    end else begin
      en_meta_ref <= en;
      en_sync_ref <= en_meta_ref;
    end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      sequence_clocks <= 0;
    else if (!done)
      sequence_clocks <= en_sync_ref ? sequence_clocks + 1 : 0;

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

  // DONE TIMING
  always @(posedge done) begin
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
  end

  // COMPARATOR CLOCK
  always @(posedge cmp_clk) begin
    cmp_pulses++;
    if ($realtime - last_trim_ns < 4 * CLOCK_NS - 1.0)
      fail("trim not settled for four clocks at cmp_clk rise");
    #1;
    if (sequence_clocks < 13 || (sequence_clocks - 12) % 6 != 5)
      fail($sformatf("cmp_clk rose on sequence clock %0d", sequence_clocks));
  end

  always @(negedge cmp_clk)
    if (rst_n === 1'b1) begin
      #1;
      if (sequence_clocks != 0 && (sequence_clocks - 12) % 6 != 0)
        fail($sformatf("cmp_clk fell on sequence clock %0d", sequence_clocks));
    end

  always @(trim) begin
    last_trim_ns = $realtime;
    if (rst_n === 1'b1) begin
      #1;
      if (cmp_clk !== 1'b0)
        fail("trim changed with cmp_clk high");
    end
  end

  // OUTPUTS MOVE ONLY ON CLOCK EDGES
  always @(g_sel or cal or trim or cmp_clk or done)
    if (rst_n === 1'b1 && $realtime != last_edge_ns)
      fail("output changed between clock edges");

  always @(cal or done)
    if (rst_n === 1'b1) begin
      #1;
      if (cal !== ~done)
        fail("cal does not fall with done");
    end

  // PER-CLOCK CHECKS
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (!$onehot(g_sel))
        fail($sformatf("g_sel %b not one-hot", g_sel));
      if (cal && g_sel !== 4'b1000)
        fail($sformatf("g_sel %b during calibration", g_sel));
      if (done && cmp_clk)
        fail("cmp_clk high after done");
      if (done && gain_stable >= 2 && g_sel !== 4'b0001 << gain)
        fail($sformatf("g_sel %b for gain %0d", g_sel, gain));
      if (!done && sequence_clocks == 0 &&
          (trim !== 6'b100000 || cmp_clk !== 1'b0 || cal !== 1'b1))
        fail("outputs not idle while waiting for en");
    end

  // STIMULUS HELPERS
  task automatic restart();
    rst_n = 1'b0;
    en = 1'b0;
    #1;
    if (trim !== 6'b100000 || cal !== 1'b1 || g_sel !== 4'b1000 ||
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

  task automatic check_code(input real offset);
    real residual_mv;
    int  ideal;
    residual_mv = offset + dac_mv(trim, 1'b1);
    ideal = ideal_code(offset);
    if (offset + dac_mv(6'd0, 1'b1) > 0.0) begin
      if (trim !== 6'd0)
        fail($sformatf("offset %.3f mV gave code %0d, not 0", offset, trim));
    end else if (offset + dac_mv(6'd63, 1'b1) <= 0.0) begin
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

  // CASES
  real offset_list [8] = '{15.0, -15.0, 15.8, -15.6, 20.0, -20.0, 40.0, -40.0};
  int  drop_clock [10] = '{1, 3, 12, 13, 14, 17, 18, 30, 45, 46};  // 46 is the last clock that can abort

  initial begin : cases
    real offset;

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

    $display("cal_clocks = %0d", cal_clocks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

// Four-state reset test of vga_cal: no output may be unknown in or after reset.

`timescale 1ns / 1ps

module tb_vga_cal_reset;

  logic       clk = 1'b0;
  logic       rst_n;   // starts unknown
  logic       en;
  logic       track;
  logic [1:0] gain;
  logic       cmp;
  logic [3:0] g_sel;
  logic       cal;
  logic [5:0] trim;
  logic       trim_half;
  logic       cmp_clk;
  logic       done;

  vga_cal dut (
    .clk, .rst_n, .en, .track, .gain, .cmp,
    .g_sel, .cal, .trim, .trim_half, .cmp_clk, .done
  );

  always #50 clk = ~clk;

  int unknowns = 0;
  int samples = 0;

  task automatic check(input string phase);
    samples++;
    if ($isunknown(g_sel))     begin unknowns++; $display("%s: g_sel = %b", phase, g_sel); end
    if ($isunknown(cal))       begin unknowns++; $display("%s: cal = %b", phase, cal); end
    if ($isunknown(trim))      begin unknowns++; $display("%s: trim = %b", phase, trim); end
    if ($isunknown(trim_half)) begin unknowns++; $display("%s: trim_half = %b", phase, trim_half); end
    if ($isunknown(cmp_clk))   begin unknowns++; $display("%s: cmp_clk = %b", phase, cmp_clk); end
    if ($isunknown(done))      begin unknowns++; $display("%s: done = %b", phase, done); end
  endtask

  initial begin
    // RESET WITH UNKNOWN INPUTS
    en    = 1'bx;
    track = 1'bx;
    gain  = 2'bxx;
    cmp   = 1'bx;
    #5 rst_n = 1'b0;
    #1 check("reset entry");
    repeat (3) begin
      @(negedge clk);
      check("reset, inputs unknown");
    end

    // RESET WITH INPUTS AT ZERO
    en    = 1'b0;
    track = 1'b0;
    gain  = 2'b00;
    cmp   = 1'b0;
    repeat (3) begin
      @(negedge clk);
      check("reset, inputs zero");
    end

    // RELEASE, THEN ENABLE
    #13 rst_n = 1'b1;
    repeat (5) begin
      @(negedge clk);
      check("released, en low");
    end
    en = 1'b1;
    repeat (70) begin
      @(negedge clk);
      cmp = ~cmp;
      check("calibrating");
    end

    // A run that never reaches done has not checked the outputs after
    // calibration, so it counts as a failure.
    if (done !== 1'b1) begin
      unknowns++;
      $display("done never rose after release");
    end

    // TRACKING
    track = 1'b1;
    repeat (60) begin
      @(negedge clk);
      cmp = ~cmp;
      check("tracking");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule

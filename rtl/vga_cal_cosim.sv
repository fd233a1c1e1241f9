// Single-vector wrapper of vga_cal for ngspice d_cosim.

module vga_cal_cosim #(
  parameter int TRACK_COUNT = 32
) (
  input  logic [6:0]  ins,
  output logic [13:0] outs
);

  // vlnggen does not keep the port order, so the pins are packed into one
  // vector each way.
  vga_cal #(.TRACK_COUNT(TRACK_COUNT)) core (
    .clk       (ins[0]),
    .rst_n     (ins[1]),
    .en        (ins[2]),
    .gain      (ins[4:3]),
    .cmp       (ins[5]),
    .track     (ins[6]),
    .g_sel     (outs[9:6]),
    .cal       (outs[10]),
    .trim      (outs[5:0]),
    .cmp_clk   (outs[11]),
    .done      (outs[12]),
    .trim_half (outs[13])
  );

endmodule

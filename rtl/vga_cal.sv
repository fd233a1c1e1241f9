// Power-up offset calibration sequencer for the Nosvel VGA.

module vga_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] gain,
  input  logic       cmp,
  output logic [3:0] g_sel,
  output logic       cal,
  output logic [5:0] trim,
  output logic       cmp_clk,
  output logic       done
);

  localparam int SETTLE_CLOCKS = 12;
  localparam int BIT_CLOCKS    = 6;
  localparam int SEARCH_END    = SETTLE_CLOCKS + 6 * BIT_CLOCKS;  // 48

  localparam logic [3:0] GAIN_18DB = 4'b1000;
  localparam logic [5:0] TRIM_MID  = 6'b100000;

  logic       en_meta, en_sync;
  logic [1:0] gain_sample;
  logic [5:0] count;   // clocks since settling started, 49 at done
  logic [2:0] beat;    // clock within the current bit
  logic [5:0] mask;    // trial bit
  logic       finish;

  assign finish = en_sync && count == 6'(SEARCH_END);

  // ENABLE SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // GAIN SELECT
  // The gain pins are sampled once and the one-hot decode is registered
  // again, so g_sel never shows a mixed code while the pins move.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      gain_sample <= 2'b11;
    else
      gain_sample <= gain;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      g_sel <= GAIN_18DB;
    else if (done || finish)
      g_sel <= 4'b0001 << gain_sample;
    else
      g_sel <= GAIN_18DB;

  // SEQUENCE
  // Once done is set the code is kept even if en falls, and only rst_n
  // starts a new calibration.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      beat    <= '0;
      mask    <= TRIM_MID;
      trim    <= TRIM_MID;
      cal     <= 1'b1;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else if (!done) begin
      if (!en_sync) begin
        count   <= '0;
        beat    <= '0;
        mask    <= TRIM_MID;
        trim    <= TRIM_MID;
        cmp_clk <= 1'b0;
      end else begin
        count <= count + 6'd1;

        if (finish) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end else if (count >= 6'(SETTLE_CLOCKS)) begin
          case (beat)
            3'd0: trim <= trim | mask;
            3'd4: cmp_clk <= 1'b1;
            3'd5: begin
              cmp_clk <= 1'b0;
              if (cmp)
                trim <= trim & ~mask;
              mask <= mask >> 1;
            end
            default: ;
          endcase
          beat <= (beat == 3'(BIT_CLOCKS - 1)) ? 3'd0 : beat + 3'd1;
        end
      end
    end

endmodule

// Power-up offset calibration and offset tracking sequencer for the Nosvel VGA.

module vga_cal #(
  parameter int TRACK_COUNT = 32   // net decisions per fine step while tracking
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       track,
  input  logic [1:0] gain,
  input  logic       cmp,
  output logic [3:0] g_sel,
  output logic       cal,
  output logic [5:0] trim,
  output logic       trim_half,
  output logic       cmp_clk,
  output logic       done
);

  localparam int SETTLE_CLOCKS   = 12;
  localparam int BIT_CLOCKS      = 6;
  localparam int SEARCH_END      = SETTLE_CLOCKS + 6 * BIT_CLOCKS;  // 48
  localparam int DECISION_CLOCKS = 16;
  localparam int TALLY_BITS      = $clog2(TRACK_COUNT + 1) + 1;

  localparam logic [3:0] GAIN_18DB = 4'b1000;
  localparam logic [5:0] TRIM_MID  = 6'b100000;
  localparam logic [6:0] CODE_MAX  = 7'd127;

  localparam logic signed [TALLY_BITS-1:0] TALLY_HIGH = TALLY_BITS'(TRACK_COUNT);
  localparam logic signed [TALLY_BITS-1:0] TALLY_LOW  = -TALLY_HIGH;

  logic       en_meta, en_sync;
  logic       track_meta, track_sync;
  logic [1:0] gain_sample;
  logic [5:0] count;   // clocks since settling started, 49 at done
  logic [2:0] beat;    // clock within the current bit
  logic [5:0] mask;    // trial bit
  logic       finish;
  logic       tracking;
  logic       normal;

  logic [3:0] settle;     // tracking clocks before the first decision
  logic [3:0] slot;       // clock within the current decision
  logic       decision;   // sampled, not yet committed
  logic [6:0] code;       // tracked code, trim_half as its LSB

  logic signed [TALLY_BITS-1:0] tally;   // net decisions since the last step
  logic signed [TALLY_BITS-1:0] vote;

  assign finish   = en_sync && count == 6'(SEARCH_END);
  assign tracking = done && en_sync && track_sync;
  assign normal   = (done || finish) && !(en_sync && track_sync);
  assign code     = {trim, trim_half};
  assign vote     = decision ? tally + TALLY_BITS'(1) : tally - TALLY_BITS'(1);

  // INPUT SYNCHRONIZERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta    <= 1'b0;
      en_sync    <= 1'b0;
      track_meta <= 1'b0;
      track_sync <= 1'b0;
    end else begin
      en_meta    <= en;
      en_sync    <= en_meta;
      track_meta <= track;
      track_sync <= track_meta;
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
    else if (normal)
      g_sel <= 4'b0001 << gain_sample;
    else
      g_sel <= GAIN_18DB;

  // SEQUENCE
  // Once done is set, en falling never restarts the search, and only rst_n
  // starts a new calibration. After done the code moves by tracking alone.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count     <= '0;
      beat      <= '0;
      mask      <= TRIM_MID;
      trim      <= TRIM_MID;
      trim_half <= 1'b0;
      cal       <= 1'b1;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      settle    <= '0;
      slot      <= '0;
      decision  <= 1'b0;
      tally     <= '0;
    end else if (!done) begin
      if (!en_sync) begin
        count   <= '0;
        beat    <= '0;
        mask    <= TRIM_MID;
        trim    <= TRIM_MID;
        cmp_clk <= 1'b0;
      end else begin
        count <= count + 6'd1;

        // With track already high, cal stays high through done and the
        // tracking wait starts on the next clock.
        if (finish) begin
          cal       <= !normal;
          trim_half <= 1'b1;
          done      <= 1'b1;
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
    end else begin
      cal <= !normal;

      // TRACKING
      // en reaches the analog blocks two clocks before en_sync, so a decision
      // is committed two clocks after it is sampled, and only if tracking has
      // not stopped meanwhile. A stop clears settle and slot, which drops it.
      if (!tracking) begin
        settle  <= '0;
        slot    <= '0;
        cmp_clk <= 1'b0;
      end else if (settle != 4'(SETTLE_CLOCKS)) begin
        settle <= settle + 4'd1;
      end else begin
        slot <= (slot == 4'(DECISION_CLOCKS - 1)) ? 4'd0 : slot + 4'd1;
        case (slot)
          4'd0: cmp_clk <= 1'b1;
          4'd1: begin
            cmp_clk  <= 1'b0;
            decision <= cmp;
          end

          // cmp = 1 means the output is high, so the code steps down. At 0
          // and 127 the code stays and the tally still clears.
          4'd3:
            if (vote == TALLY_HIGH) begin
              tally <= '0;
              if (code != '0)
                {trim, trim_half} <= code - 7'd1;
            end else if (vote == TALLY_LOW) begin
              tally <= '0;
              if (code != CODE_MAX)
                {trim, trim_half} <= code + 7'd1;
            end else begin
              tally <= vote;
            end
          default: ;
        endcase
      end
    end

endmodule

// Binary band search and the band register.
// From band 8 down, each trial sets one band bit, waits 5 cycles, counts fb over 32 cycles
// (bits 3 and 2) or 64 (bits 1 and 0) and keeps the bit while the ring is still fast. The
// search ends on the pair c and c+1, and the band of the pair whose 64-cycle count is nearer 64
// is kept, the lower one on a tie, with the other as the alternate for a retry. A final 64-cycle
// trial counts whichever band of the pair has no such count yet (c when c ends in binary 00,
// c+1 when it ends in 11, none when it is 15).
module sliq_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       load,
  input  logic [3:0] load_band,
  input  logic       start,
  input  logic       run,
  input  logic [6:0] delta,
  output logic [3:0] band,
  output logic [3:0] alternate,
  output logic       done,
  output logic       trial_end,
  output logic [7:0] trial_count
);

  localparam int SETTLE = 5;
  localparam logic [8:0] TARGET = 9'd64;

  logic [3:0] kept;
  logic [1:0] bit_index;
  logic       final_trial;
  logic [8:0] pair_count;
  logic [8:0] other_count;
  logic [6:0] timer;
  logic [7:0] total;

  logic       wide;
  logic [8:0] sum;
  logic [7:0] sum_sat;
  logic [8:0] scaled;
  logic [3:0] kept_next;
  logic [3:0] lower;
  logic       paired;
  logic [8:0] lower_count;
  logic [8:0] upper_count;
  logic [8:0] lower_distance;
  logic [8:0] upper_distance;
  logic       lower_wins;

  // trial arithmetic
  assign wide        = final_trial || bit_index < 2'd2;
  assign sum         = {1'b0, total} + {2'b0, delta};
  assign sum_sat     = sum[8] ? 8'd255 : sum[7:0];
  assign scaled      = wide ? {1'b0, sum_sat} : {sum_sat, 1'b0};
  assign trial_end   = run && timer == (wide ? 7'(SETTLE + 63) : 7'(SETTLE + 31));
  assign trial_count = sum_sat;
  assign kept_next   = scaled > TARGET ? kept | 4'(1 << bit_index) : kept;

  // comparison of the pair
  // After the bit 0 trial, c ending in 01 or 10 already has 64-cycle counts for both bands of
  // the pair (pair_count from the bit 1 trial and this one), so no final trial is run.
  assign lower          = final_trial ? kept : kept_next;
  assign paired         = kept_next[1] != kept_next[0];
  assign lower_count    = final_trial ? (kept[0] ? other_count : scaled) : (kept_next[0] ? scaled : pair_count);
  assign upper_count    = final_trial ? (kept[0] ? scaled : other_count) : (kept_next[0] ? pair_count : scaled);
  assign lower_distance = lower_count > TARGET ? lower_count - TARGET : TARGET - lower_count;
  assign upper_distance = upper_count > TARGET ? upper_count - TARGET : TARGET - upper_count;
  assign lower_wins     = lower_distance <= upper_distance;

  assign done = trial_end && (final_trial || (bit_index == 2'd0 && (kept_next == 4'd15 || paired)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= '0;
      alternate   <= '0;
      kept        <= '0;
      bit_index   <= 2'd3;
      final_trial <= 1'b0;
      pair_count  <= '0;
      other_count <= '0;
      timer       <= '0;
      total       <= '0;
    end else if (clear) begin
      band      <= '0;
      alternate <= '0;
    end else if (load) begin
      band <= load_band;
    end else if (start) begin
      band        <= 4'd8;
      kept        <= '0;
      bit_index   <= 2'd3;
      final_trial <= 1'b0;
      pair_count  <= '0;
      other_count <= '0;
      timer       <= '0;
      total       <= '0;
    end else if (run) begin
      if (!trial_end) begin
        timer <= timer + 7'd1;
        if (timer >= 7'(SETTLE))
          total <= sum_sat;
      end else begin
        timer <= '0;
        total <= '0;

        if (final_trial) begin
          band      <= lower_wins ? lower : lower + 4'd1;
          alternate <= lower_wins ? lower + 4'd1 : lower;
        end else begin
          kept        <= kept_next;
          other_count <= scaled;
          if (bit_index == 2'd1)
            pair_count <= scaled;

          if (bit_index != 2'd0) begin
            bit_index <= bit_index - 2'd1;
            band      <= kept_next | 4'(1 << (bit_index - 2'd1));
          end else if (kept_next == 4'd15) begin
            band      <= 4'd15;
            alternate <= 4'd14;
          end else if (paired) begin
            band      <= lower_wins ? lower : lower + 4'd1;
            alternate <= lower_wins ? lower + 4'd1 : lower;
          end else begin
            final_trial <= 1'b1;
            band        <= kept_next[0] ? kept_next + 4'd1 : kept_next;
          end
        end
      end
    end
  end

endmodule

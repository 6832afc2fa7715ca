// Lock and loss-of-lock detection on the per-cycle fb count.
// Lock is qualified by four back-to-back 32-cycle windows that each count exactly 32 fb
// edges. From the next cycle on, every cycle must count exactly one edge: in lock fb sits within
// picoseconds of the reference edge, half a period from the sample, so a count of 0 or 2 is a
// drift of a whole cycle. It flags loss of lock and starts qualifying again. Windows keep running
// while lock is held, so COUNT reads a fresh figure every 32 cycles.
module sliq_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [6:0] delta,
  output logic       qualified,
  output logic       lost,
  output logic       window_end,
  output logic [7:0] window_count
);

  logic       tracking;
  logic [4:0] cycle;
  logic [7:0] total;
  logic [1:0] good;

  logic [8:0] sum;

  assign sum          = {1'b0, total} + {2'b0, delta};
  assign window_count = sum[8] ? 8'd255 : sum[7:0];
  assign window_end   = run && cycle == 5'd31;
  assign qualified    = window_end && !tracking && window_count == 8'd32 && good == 2'd3;
  assign lost         = run && tracking && delta != 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tracking <= 1'b0;
      cycle    <= '0;
      total    <= '0;
      good     <= '0;
    end else if (!run || lost) begin
      tracking <= 1'b0;
      cycle    <= '0;
      total    <= '0;
      good     <= '0;
    end else begin
      if (window_end) begin
        cycle <= '0;
        total <= '0;
        if (!tracking) begin
          if (window_count != 8'd32 || good == 2'd3)
            good <= '0;
          else
            good <= good + 2'd1;
        end
      end else begin
        cycle <= cycle + 5'd1;
        total <= window_count;
      end

      if (qualified)
        tracking <= 1'b1;
    end
  end

endmodule

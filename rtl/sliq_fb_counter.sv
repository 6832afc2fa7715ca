// Counts fb edges in Gray code and brings the count into the clk domain.
// The falling-edge sample sits half a period from the rising edges that fb meets in lock,
// so the Gray register is almost never caught changing; when it is, only one bit moves and
// the sample is off by one edge at most, never garbled.
module sliq_fb_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  output logic [6:0] delta
);

  logic [6:0] count;
  logic [6:0] gray;
  logic [6:0] gray_fall;
  logic [6:0] gray_sync;
  logic [6:0] sync_binary;
  logic [6:0] last;
  logic       clear;

  // The counter and its samples are reset from clear, not rst_n. always_comb runs once at time
  // zero after every flop's process has started, so a reset held low from time zero still
  // reaches them as an edge, with no fb or clk edge needed (fb is still while en is low).
  always_comb clear = !rst_n;

  // fb domain
  always_ff @(posedge fb or posedge clear) begin
    if (clear) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 7'd1;
      gray  <= (count + 7'd1) ^ ((count + 7'd1) >> 1);
    end
  end

  // falling-edge sample
  always_ff @(negedge clk or posedge clear) begin
    if (clear)
      gray_fall <= '0;
    else
      gray_fall <= gray;
  end

  // rising-edge sample and count of the cycle
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      gray_sync <= '0;
      last      <= '0;
    end else begin
      gray_sync <= gray_fall;
      last      <= sync_binary;
    end
  end

  always_comb begin
    for (int i = 0; i < 7; i++)
      sync_binary[i] = ^(gray_sync >> i);
  end

  assign delta = sync_binary - last;

endmodule

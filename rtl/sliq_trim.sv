// Quadrature trim loop and the trim code, chop and dclk registers.
// dclk runs at fref/16, high for the first 8 cycles of each frame. At the first clk edge after
// dclk rises, dout is taken and the code steps by one, first with the comparator inputs straight
// (chop 0) and then swapped, each order ending where a decision reverses the last step or asks
// past an end code. The code then moves to the midpoint of the two orders, (s0 + s1 + 2) >>> 2
// with s the doubled codes they settled on, which cancels the comparator's own offset.
module sliq_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] load_code,
  input  logic       start,
  input  logic       stop,
  input  logic       run,
  input  logic       dout,
  output logic [4:0] code,
  output logic [4:0] qa,
  output logic [4:0] qb,
  output logic       chop,
  output logic       dclk,
  output logic       done,
  output logic       saturated
);

  logic [3:0]        frame;
  logic              previous_valid;
  logic              previous_up;
  logic signed [5:0] settled_first;
  logic              saturated_first;

  logic              decide;
  logic              step_up;
  logic              reverse;
  logic              at_end;
  logic              settles;
  logic signed [5:0] settled_twice;
  logic signed [7:0] midpoint_sum;
  logic [4:0]        code_next;
  logic [3:0]        frame_next;

  // one decision
  assign decide        = run && frame == 4'd0;
  assign step_up       = dout == chop;
  assign reverse       = previous_valid && step_up != previous_up;
  assign at_end        = step_up ? code == 5'sd15 : code == -5'sd15;
  assign settles       = reverse || at_end;
  assign settled_twice = $signed({code, 1'b0}) - (reverse ? (previous_up ? 6'sd1 : -6'sd1) : 6'sd0);
  assign midpoint_sum  = {{2{settled_first[5]}}, settled_first} + {{2{settled_twice[5]}}, settled_twice} + 8'sd2;
  assign done          = decide && settles && chop;
  assign saturated     = saturated_first || (at_end && !reverse);
  assign frame_next    = frame + 4'd1;

  always_comb begin
    code_next = code;
    if (load)
      code_next = load_code;
    else if (start)
      code_next = '0;
    else if (!stop && decide) begin
      if (done)
        code_next = 5'(midpoint_sum >>> 2);
      else if (!settles)
        code_next = step_up ? code + 5'd1 : code - 5'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code            <= '0;
      qa              <= 5'd15;
      qb              <= 5'd15;
      chop            <= 1'b0;
      dclk            <= 1'b0;
      frame           <= '0;
      previous_valid  <= 1'b0;
      previous_up     <= 1'b0;
      settled_first   <= '0;
      saturated_first <= 1'b0;
    end else begin
      code <= code_next;
      qa   <= 5'd15 + code_next;
      qb   <= 5'd15 - code_next;

      if (load) begin
        chop <= 1'b0;
        dclk <= 1'b0;
      end else if (start) begin
        chop            <= 1'b0;
        dclk            <= 1'b1;
        frame           <= '0;
        previous_valid  <= 1'b0;
        saturated_first <= 1'b0;
      end else if (stop) begin
        chop <= 1'b0;
        dclk <= 1'b0;
      end else if (run) begin
        frame <= frame_next;
        dclk  <= !frame_next[3];
        if (decide) begin
          if (!settles) begin
            previous_valid <= 1'b1;
            previous_up    <= step_up;
          end else begin
            previous_valid  <= 1'b0;
            saturated_first <= saturated;
            if (!chop) begin
              settled_first <= settled_twice;
              chop          <= 1'b1;
            end else begin
              chop <= 1'b0;
              dclk <= 1'b0;
            end
          end
        end
      end
    end
  end

endmodule

// Calibration trim: the five loops in order through one comparator, each settled in two orders.
// Every 16-cycle frame raises dclk for 4 cycles, and the decision, taken through two synchroniser
// flops on dout, steps the running loop's code at the end of frame cycle 2. An order ends where a
// decision reverses the last step or asks past an end code, the second exchanges the sensor's
// inputs (or the comparator's, with chop, in the write-clock loop), and the loop then keeps
// (s0 + s1 + 2) >>> 2 of the doubled codes the two orders settled on.
module sliq_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       override,
  input  logic [4:0] override_c,
  input  logic [5:0] override_t180,
  input  logic [5:0] override_t270,
  input  logic [5:0] override_u180,
  input  logic [4:0] override_k,
  input  logic       start,
  input  logic       rerun,
  input  logic [2:0] rerun_loop,
  input  logic       stop,
  input  logic       run,
  input  logic       dout,
  output logic [4:0] c,
  output logic [4:0] qa,
  output logic [4:0] qb,
  output logic [5:0] t180,
  output logic [5:0] t270,
  output logic [5:0] u180,
  output logic [4:0] k,
  output logic       qs_en,
  output logic [1:0] qs_mode,
  output logic       qs_swap,
  output logic       det_sel,
  output logic       chop,
  output logic       dclk,
  output logic [2:0] loop,
  output logic       loop_done,
  output logic       loop_saturated,
  output logic       done
);

  localparam logic [3:0] DECIDE_FRAME = 4'd2;
  localparam logic [2:0] WCK_LOOP     = 3'd4;

  logic              sync_first;
  logic              sync_second;
  logic [3:0]        frame;
  logic              active;
  logic              single;
  logic              order;
  logic              previous_valid;
  logic              previous_up;
  logic signed [7:0] settled_first;
  logic              saturated_first;

  // signed codes of the words
  logic signed [5:0] t180_code;
  logic signed [5:0] t270_code;
  logic signed [5:0] u180_code;
  logic signed [4:0] k_code;

  logic signed [5:0] c_wide;
  logic signed [5:0] k_wide;
  logic signed [5:0] code;
  logic signed [5:0] lowest;
  logic signed [5:0] highest;
  logic              high_up;

  logic              decide;
  logic              step_up;
  logic              reverse;
  logic              at_end;
  logic              settles;
  logic signed [7:0] settled_twice;
  logic signed [8:0] midpoint_sum;
  logic signed [5:0] midpoint;
  logic [3:0]        frame_step;
  logic              dclk_step;

  logic signed [4:0] c_next;
  logic signed [5:0] t180_next;
  logic signed [5:0] t270_next;
  logic signed [5:0] u180_next;
  logic signed [4:0] k_next;
  logic signed [5:0] code_next;
  logic signed [4:0] code_next_short;
  logic              write_code;
  logic [2:0]        loop_next;
  logic              single_next;
  logic              order_next;
  logic              previous_valid_next;
  logic              previous_up_next;
  logic signed [7:0] settled_first_next;
  logic              saturated_first_next;
  logic [3:0]        frame_next;
  logic              dclk_next;
  logic              active_next;
  logic              sensor_next;

  assign t180_code = {~t180[5], t180[4:0]};
  assign t270_code = {~t270[5], t270[4:0]};
  assign u180_code = {~u180[5], u180[4:0]};
  assign k_code    = {~k[4], k[3:0]};
  assign c_wide    = {c[4], c};
  assign k_wide    = {k_code[4], k_code};

  // running loop's code, range and step after a high decision
  always_comb begin
    case (loop)
      3'd0:    begin code = t180_code;         lowest = 6'b100000; highest = 6'b011111; high_up = 1'b0; end
      3'd1:    begin code = c_wide;            lowest = 6'b110001; highest = 6'b001111; high_up = 1'b1; end
      3'd2:    begin code = t270_code;         lowest = 6'b100000; highest = 6'b011111; high_up = 1'b0; end
      3'd3:    begin code = u180_code;         lowest = 6'b100000; highest = 6'b011111; high_up = 1'b1; end
      default: begin code = k_wide;            lowest = 6'b110000; highest = 6'b001111; high_up = 1'b0; end
    endcase
  end

  // one decision
  assign decide         = run && frame == DECIDE_FRAME;
  assign step_up        = (sync_second == high_up) ^ order;
  assign reverse        = previous_valid && step_up != previous_up;
  assign at_end         = step_up ? code == highest : code == lowest;
  assign settles        = reverse || at_end;
  assign settled_twice  = $signed({code[5], code, 1'b0}) - (reverse ? (previous_up ? 8'sd1 : -8'sd1) : 8'sd0);
  assign midpoint_sum   = {settled_first[7], settled_first} + {settled_twice[7], settled_twice} + 9'sd2;
  assign midpoint       = 6'(midpoint_sum >>> 2);
  assign loop_done      = decide && settles && order;
  assign loop_saturated = saturated_first || (at_end && !reverse);
  assign done           = loop_done && (single || loop == WCK_LOOP);
  assign frame_step     = frame + 4'd1;
  assign dclk_step      = frame_step < 4'd4;

  always_comb begin
    c_next               = c;
    t180_next            = t180_code;
    t270_next            = t270_code;
    u180_next            = u180_code;
    k_next               = k_code;
    code_next            = code;
    write_code           = 1'b0;
    loop_next            = loop;
    single_next          = single;
    order_next           = order;
    previous_valid_next  = previous_valid;
    previous_up_next     = previous_up;
    settled_first_next   = settled_first;
    saturated_first_next = saturated_first;
    frame_next           = frame;
    dclk_next            = dclk;
    active_next          = active;

    if (load) begin
      // ring code -16 has no trim words, so it is taken as -15
      c_next      = override ? (override_c == 5'b10000 ? 5'b10001 : override_c) : 5'd0;
      t180_next   = override ? override_t180 : 6'd0;
      t270_next   = override ? override_t270 : 6'd0;
      u180_next   = override ? override_u180 : 6'd0;
      k_next      = override ? override_k : 5'd0;
      active_next = 1'b0;
      dclk_next   = 1'b0;
    end else if (start || rerun) begin
      if (start) begin
        c_next    = '0;
        t180_next = '0;
        t270_next = '0;
        u180_next = '0;
        k_next    = '0;
      end
      loop_next            = start ? 3'd0 : rerun_loop;
      single_next          = !start;
      order_next           = 1'b0;
      previous_valid_next  = 1'b0;
      saturated_first_next = 1'b0;
      frame_next           = DECIDE_FRAME + 4'd1;
      dclk_next            = 1'b0;
      active_next          = 1'b1;
    end else if (stop) begin
      active_next = 1'b0;
      dclk_next   = 1'b0;
    end else if (run) begin
      frame_next  = frame_step;
      dclk_next   = dclk_step;
      if (decide) begin
        if (!settles) begin
          write_code          = 1'b1;
          code_next           = step_up ? code + 6'sd1 : code - 6'sd1;
          previous_valid_next = 1'b1;
          previous_up_next    = step_up;
        end else if (!order) begin
          settled_first_next   = settled_twice;
          saturated_first_next = at_end && !reverse;
          order_next           = 1'b1;
          previous_valid_next  = 1'b0;
        end else begin
          write_code           = 1'b1;
          code_next            = midpoint;
          order_next           = 1'b0;
          previous_valid_next  = 1'b0;
          saturated_first_next = 1'b0;
          if (done) begin
            active_next = 1'b0;
            dclk_next   = 1'b0;
          end else
            loop_next = loop + 3'd1;
        end
      end
    end

    if (write_code)
      case (loop)
        3'd0:    t180_next = code_next;
        3'd1:    c_next    = code_next_short;
        3'd2:    t270_next = code_next;
        3'd3:    u180_next = code_next;
        default: k_next    = code_next_short;
      endcase
  end

  assign code_next_short = code_next[4:0];
  assign sensor_next     = active_next && loop_next != WCK_LOOP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first      <= 1'b0;
      sync_second     <= 1'b0;
      c               <= '0;
      qa              <= 5'd15;
      qb              <= 5'd15;
      t180            <= 6'b100000;
      t270            <= 6'b100000;
      u180            <= 6'b100000;
      k               <= 5'b10000;
      qs_en           <= 1'b0;
      qs_mode         <= '0;
      qs_swap         <= 1'b0;
      det_sel         <= 1'b0;
      chop            <= 1'b0;
      dclk            <= 1'b0;
      frame           <= '0;
      active          <= 1'b0;
      loop            <= '0;
      single          <= 1'b0;
      order           <= 1'b0;
      previous_valid  <= 1'b0;
      previous_up     <= 1'b0;
      settled_first   <= '0;
      saturated_first <= 1'b0;
    end else begin
      sync_first  <= dout;
      sync_second <= sync_first;

      c    <= c_next;
      qa   <= 5'd15 + c_next;
      qb   <= 5'd15 - c_next;
      t180 <= {~t180_next[5], t180_next[4:0]};
      t270 <= {~t270_next[5], t270_next[4:0]};
      u180 <= {~u180_next[5], u180_next[4:0]};
      k    <= {~k_next[4], k_next[3:0]};

      qs_en   <= sensor_next;
      qs_mode <= sensor_next ? loop_next[1:0] : 2'd0;
      qs_swap <= sensor_next && order_next;
      det_sel <= sensor_next;
      chop    <= active_next && loop_next == WCK_LOOP && order_next;

      frame           <= frame_next;
      active          <= active_next;
      dclk            <= dclk_next;
      loop            <= loop_next;
      single          <= single_next;
      order           <= order_next;
      previous_valid  <= previous_valid_next;
      previous_up     <= previous_up_next;
      settled_first   <= settled_first_next;
      saturated_first <= saturated_first_next;
    end
  end

endmodule

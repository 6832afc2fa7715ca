// The sequencer takes the loop on ENABLE from OFF through PRESET (100 cycles with vctrl at
// vmid), the band search and ACQUIRE, where the pump runs until the lock detector qualifies,
// then through the trim's five loops to LOCKED. No lock within 500 cycles retries the search's alternate band once, then
// stops in FAIL. A CHANNEL write restarts at PRESET from any state but OFF. The first loss of lock
// restarts there with AUTO_RELOCK or waits in LOST for the detector to requalify, the second
// retries the alternate band and the third stops in FAIL, counted from ENABLE or a CHANNEL write.
// A RERUN write taken in LOCKED runs one trim loop in TRIM and returns to LOCKED.
module sliq_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] ctrl,
  input  logic [3:0] channel,
  input  logic       restart,
  input  logic       rerun,
  input  logic [2:0] rerun_loop,
  input  logic [3:0] override_band,
  input  logic       search_done,
  input  logic [3:0] search_alternate,
  input  logic       qualified,
  input  logic       lost,
  input  logic       trim_done,
  input  logic [2:0] trim_loop,
  input  logic       trim_loop_done,
  input  logic       trim_loop_saturated,
  output logic [2:0] state,
  output logic       en,
  output logic       preset,
  output logic       pump_en,
  output logic [2:0] ndiv,
  output logic       locked,
  output logic       band_fail,
  output logic [4:0] trim_sat,
  output logic       trim_finished,
  output logic       search_clear,
  output logic       search_load,
  output logic [3:0] search_load_band,
  output logic       search_start,
  output logic       search_run,
  output logic       detect_run,
  output logic       trim_load,
  output logic       trim_override,
  output logic       trim_start,
  output logic       trim_rerun,
  output logic       trim_stop,
  output logic       trim_run
);

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] PRESET  = 3'd1;
  localparam logic [2:0] SEARCH  = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] TRIM    = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd5;
  localparam logic [2:0] LOST    = 3'd6;
  localparam logic [2:0] FAIL    = 3'd7;

  localparam logic [8:0] PRESET_LAST  = 9'd99;
  localparam logic [8:0] ACQUIRE_LAST = 9'd499;

  logic       enable;
  logic       auto_relock;
  logic       trim_wanted;
  logic       band_override;
  logic       code_override;

  logic [8:0] timer;
  logic       retry;
  logic [1:0] losses;

  logic       restarting;
  logic       running;
  logic       fresh;
  logic       relock;
  logic       entered;
  logic [2:0] state_next;
  logic       locked_next;
  logic       band_fail_next;
  logic [4:0] trim_sat_next;
  logic       trim_finished_next;
  logic       retry_next;
  logic [1:0] losses_next;

  // control fields
  assign enable        = ctrl[0];
  assign auto_relock   = ctrl[1];
  assign band_override = ctrl[3];
  assign code_override = ctrl[4];
  assign trim_wanted   = !ctrl[2] && !ctrl[4];

  // blocks run only while the sequencer stays with them
  assign restarting = restart && state != OFF;
  assign running    = enable && !restarting;
  assign search_run = running && state == SEARCH;
  assign detect_run = running && (state == ACQUIRE || state == TRIM || state == LOCKED || state == LOST);
  assign trim_run   = running && state == TRIM && !lost;
  assign trim_stop  = enable && state == TRIM && (restarting || lost);

  always_comb begin
    state_next         = state;
    entered            = 1'b1;
    fresh              = 1'b0;
    relock             = 1'b0;
    locked_next        = locked;
    band_fail_next     = band_fail;
    trim_sat_next      = trim_sat;
    trim_finished_next = trim_finished;
    retry_next         = retry;
    losses_next        = losses;
    search_clear       = 1'b0;
    search_load        = 1'b0;
    search_load_band   = '0;
    search_start       = 1'b0;
    trim_load          = 1'b0;
    trim_override      = 1'b0;
    trim_start         = 1'b0;
    trim_rerun         = 1'b0;

    if (!enable) begin
      state_next   = OFF;
      locked_next  = 1'b0;
      search_clear = 1'b1;
      trim_load    = 1'b1;
    end else if (restarting || state == OFF) begin
      fresh = 1'b1;
    end else begin
      case (state)
        PRESET: begin
          if (band_override && !retry) begin
            search_load      = 1'b1;
            search_load_band = override_band;
          end
          if (timer != PRESET_LAST)
            entered = 1'b0;
          else if (retry || band_override)
            state_next = ACQUIRE;
          else begin
            state_next   = SEARCH;
            search_start = 1'b1;
          end
        end

        SEARCH:
          if (search_done)
            state_next = ACQUIRE;
          else
            entered = 1'b0;

        ACQUIRE:
          if (qualified) begin
            locked_next = 1'b1;
            if (trim_wanted) begin
              state_next    = TRIM;
              trim_start    = 1'b1;
              trim_sat_next = '0;
            end else begin
              state_next    = LOCKED;
              trim_load     = 1'b1;
              trim_override = code_override;
            end
          end else if (timer != ACQUIRE_LAST)
            entered = 1'b0;
          else if (retry || band_override) begin
            state_next     = FAIL;
            band_fail_next = 1'b1;
          end else begin
            state_next       = PRESET;
            retry_next       = 1'b1;
            search_load      = 1'b1;
            search_load_band = search_alternate;
          end

        // losses are counted across relocks and retries, and the alternate is tried once
        TRIM, LOCKED:
          if (lost) begin
            locked_next = 1'b0;
            losses_next = losses + 2'd1;
            if (losses == 2'd0) begin
              if (auto_relock)
                relock = 1'b1;
              else
                state_next = LOST;
            end else begin
              trim_sat_next      = '0;
              trim_finished_next = 1'b0;
              if (losses == 2'd1 && !retry && !band_override) begin
                state_next       = PRESET;
                retry_next       = 1'b1;
                search_load      = 1'b1;
                search_load_band = search_alternate;
              end else begin
                state_next     = FAIL;
                band_fail_next = 1'b1;
              end
            end
          end else if (state == TRIM && trim_loop_done) begin
            trim_sat_next[trim_loop] = trim_loop_saturated;
            if (trim_done) begin
              state_next         = LOCKED;
              trim_finished_next = 1'b1;
            end else
              entered = 1'b0;
          end else if (state == LOCKED && rerun) begin
            state_next                = TRIM;
            trim_rerun                = 1'b1;
            trim_finished_next        = 1'b0;
            trim_sat_next[rerun_loop] = 1'b0;
          end else
            entered = 1'b0;

        LOST:
          if (qualified) begin
            locked_next = 1'b1;
            if (trim_wanted && !trim_finished) begin
              state_next    = TRIM;
              trim_start    = 1'b1;
              trim_sat_next = '0;
            end else
              state_next = LOCKED;
          end else
            entered = 1'b0;

        default:
          entered = 1'b0;
      endcase
    end

    // a fresh start clears the last run's flags, and a relock all but the loss count
    if (fresh || relock) begin
      state_next         = PRESET;
      locked_next        = 1'b0;
      band_fail_next     = 1'b0;
      trim_sat_next      = '0;
      trim_finished_next = 1'b0;
      retry_next         = 1'b0;
    end
    if (fresh)
      losses_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      retry         <= 1'b0;
      losses        <= '0;
      locked        <= 1'b0;
      band_fail     <= 1'b0;
      trim_sat      <= '0;
      trim_finished <= 1'b0;
      ndiv          <= 3'd2;
      en            <= 1'b0;
      preset        <= 1'b0;
      pump_en       <= 1'b0;
    end else begin
      state         <= state_next;
      retry         <= retry_next;
      losses        <= losses_next;
      locked        <= locked_next;
      band_fail     <= band_fail_next;
      trim_sat      <= trim_sat_next;
      trim_finished <= trim_finished_next;

      if (entered)
        timer <= '0;
      else if (timer != ACQUIRE_LAST)
        timer <= timer + 9'd1;

      if (state_next == OFF || fresh || relock)
        ndiv <= 3'(channel - 4'd8);

      en      <= state_next != OFF;
      preset  <= state_next == PRESET || state_next == SEARCH || state_next == FAIL;
      pump_en <= state_next == TRIM || state_next == LOCKED || state_next == LOST
                 || (state_next == ACQUIRE && !entered);
    end
  end

endmodule

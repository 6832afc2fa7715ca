// SLIQ logic: sequencer, band search, lock detector, trim loop and APB registers on clk.
// Only the Gray counter in sliq_fb_counter runs on fb.
module sliq_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        dout,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        pump_en,
  output logic        preset,
  output logic [3:0]  band,
  output logic [2:0]  ndiv,
  output logic [4:0]  qa,
  output logic [4:0]  qb,
  output logic        chop,
  output logic        dclk,
  output logic        locked
);

  logic [6:0] delta;
  logic [4:0] ctrl;
  logic [3:0] channel;
  logic       channel_written;
  logic [3:0] override_band;
  logic [4:0] override_code;
  logic [2:0] state;
  logic       band_fail;
  logic       trim_sat;
  logic       trim_finished;

  logic       search_clear;
  logic       search_load;
  logic [3:0] search_load_band;
  logic       search_start;
  logic       search_run;
  logic       search_done;
  logic [3:0] search_alternate;
  logic       trial_end;
  logic [7:0] trial_count;

  logic       detect_run;
  logic       qualified;
  logic       lost;
  logic       window_end;
  logic [7:0] window_count;

  logic       trim_load;
  logic [4:0] trim_load_code;
  logic       trim_start;
  logic       trim_stop;
  logic       trim_run;
  logic       trim_done;
  logic       trim_saturated;
  logic [4:0] code;

  sliq_fb_counter fb_counter (
    .clk   (clk),
    .rst_n (rst_n),
    .fb    (fb),
    .delta (delta)
  );

  sliq_sequencer sequencer (
    .clk              (clk),
    .rst_n            (rst_n),
    .ctrl             (ctrl),
    .channel          (channel),
    .restart          (channel_written),
    .override_band    (override_band),
    .override_code    (override_code),
    .search_done      (search_done),
    .search_alternate (search_alternate),
    .qualified        (qualified),
    .lost             (lost),
    .trim_done        (trim_done),
    .trim_saturated   (trim_saturated),
    .state            (state),
    .en               (en),
    .preset           (preset),
    .pump_en          (pump_en),
    .ndiv             (ndiv),
    .locked           (locked),
    .band_fail        (band_fail),
    .trim_sat         (trim_sat),
    .trim_finished    (trim_finished),
    .search_clear     (search_clear),
    .search_load      (search_load),
    .search_load_band (search_load_band),
    .search_start     (search_start),
    .search_run       (search_run),
    .detect_run       (detect_run),
    .trim_load        (trim_load),
    .trim_load_code   (trim_load_code),
    .trim_start       (trim_start),
    .trim_stop        (trim_stop),
    .trim_run         (trim_run)
  );

  sliq_band_search band_search (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (search_clear),
    .load        (search_load),
    .load_band   (search_load_band),
    .start       (search_start),
    .run         (search_run),
    .delta       (delta),
    .band        (band),
    .alternate   (search_alternate),
    .done        (search_done),
    .trial_end   (trial_end),
    .trial_count (trial_count)
  );

  sliq_lock_detect lock_detect (
    .clk          (clk),
    .rst_n        (rst_n),
    .run          (detect_run),
    .delta        (delta),
    .qualified    (qualified),
    .lost         (lost),
    .window_end   (window_end),
    .window_count (window_count)
  );

  sliq_trim trim (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (trim_load),
    .load_code (trim_load_code),
    .start     (trim_start),
    .stop      (trim_stop),
    .run       (trim_run),
    .dout      (dout),
    .code      (code),
    .qa        (qa),
    .qb        (qb),
    .chop      (chop),
    .dclk      (dclk),
    .done      (trim_done),
    .saturated (trim_saturated)
  );

  sliq_apb_regs registers (
    .clk             (clk),
    .rst_n           (rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .locked          (locked),
    .loss_set        (lost),
    .band_fail       (band_fail),
    .trim_sat        (trim_sat),
    .trim_done       (trim_finished),
    .state           (state),
    .band            (band),
    .code            (code),
    .qa              (qa),
    .qb              (qb),
    .count_load      (trial_end || window_end),
    .count_value     (trial_end ? trial_count : window_count),
    .ctrl            (ctrl),
    .channel         (channel),
    .channel_written (channel_written),
    .override_band   (override_band),
    .override_code   (override_code)
  );

endmodule

// SLIQ logic: sequencer, band search, lock detector, calibration trim and APB registers on clk.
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
  output logic [5:0]  t180,
  output logic [5:0]  t270,
  output logic [5:0]  u180,
  output logic [4:0]  k,
  output logic        qs_en,
  output logic [1:0]  qs_mode,
  output logic        qs_swap,
  output logic        det_sel,
  output logic        chop,
  output logic        dclk,
  output logic        locked
);

  logic [6:0] delta;
  logic [4:0] ctrl;
  logic [3:0] channel;
  logic       channel_written;
  logic       rerun_written;
  logic [2:0] rerun_loop;
  logic [3:0] override_band;
  logic [4:0] override_code;
  logic [5:0] override_t180;
  logic [5:0] override_t270;
  logic [5:0] override_u180;
  logic [4:0] override_k;
  logic [2:0] state;
  logic       band_fail;
  logic [4:0] trim_sat;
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
  logic       trim_override;
  logic       trim_start;
  logic       trim_rerun;
  logic       trim_stop;
  logic       trim_run;
  logic       trim_done;
  logic [2:0] trim_loop;
  logic       trim_loop_done;
  logic       trim_loop_saturated;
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
    .rerun            (rerun_written),
    .rerun_loop       (rerun_loop),
    .override_band    (override_band),
    .search_done      (search_done),
    .search_alternate (search_alternate),
    .qualified        (qualified),
    .lost             (lost),
    .trim_done        (trim_done),
    .trim_loop        (trim_loop),
    .trim_loop_done   (trim_loop_done),
    .trim_loop_saturated (trim_loop_saturated),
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
    .trim_override    (trim_override),
    .trim_start       (trim_start),
    .trim_rerun       (trim_rerun),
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
    .clk            (clk),
    .rst_n          (rst_n),
    .load           (trim_load),
    .override       (trim_override),
    .override_c     (override_code),
    .override_t180  (override_t180),
    .override_t270  (override_t270),
    .override_u180  (override_u180),
    .override_k     (override_k),
    .start          (trim_start),
    .rerun          (trim_rerun),
    .rerun_loop     (rerun_loop),
    .stop           (trim_stop),
    .run            (trim_run),
    .dout           (dout),
    .c              (code),
    .qa             (qa),
    .qb             (qb),
    .t180           (t180),
    .t270           (t270),
    .u180           (u180),
    .k              (k),
    .qs_en          (qs_en),
    .qs_mode        (qs_mode),
    .qs_swap        (qs_swap),
    .det_sel        (det_sel),
    .chop           (chop),
    .dclk           (dclk),
    .loop           (trim_loop),
    .loop_done      (trim_loop_done),
    .loop_saturated (trim_loop_saturated),
    .done           (trim_done)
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
    .t180_code       ({~t180[5], t180[4:0]}),
    .t270_code       ({~t270[5], t270[4:0]}),
    .u180_code       ({~u180[5], u180[4:0]}),
    .k_code          ({~k[4], k[3:0]}),
    .count_load      (trial_end || window_end),
    .count_value     (trial_end ? trial_count : window_count),
    .ctrl            (ctrl),
    .channel         (channel),
    .channel_written (channel_written),
    .override_band   (override_band),
    .override_code   (override_code),
    .override_t180   (override_t180),
    .override_t270   (override_t270),
    .override_u180   (override_u180),
    .override_k      (override_k),
    .rerun_written   (rerun_written),
    .rerun_loop      (rerun_loop)
  );

endmodule

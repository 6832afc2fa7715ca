// APB register block: control, status and read-back of the logic.
// Writes take effect at the rising edge of the access phase, and prdata and pslverr are valid
// during it. An unmapped address, a CHANNEL write of anything but 10 to 13, or a RERUN write
// of anything but loop 0 to 4 or outside LOCKED or with a trim override set, raises pslverr and
// changes nothing. LOSS_OF_LOCK is sticky and cleared by writing 1 to it, a new loss in the same
// cycle winning.
module sliq_apb_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        locked,
  input  logic        loss_set,
  input  logic        band_fail,
  input  logic [4:0]  trim_sat,
  input  logic        trim_done,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic [4:0]  code,
  input  logic [4:0]  qa,
  input  logic [4:0]  qb,
  input  logic [5:0]  t180_code,
  input  logic [5:0]  t270_code,
  input  logic [5:0]  u180_code,
  input  logic [4:0]  k_code,
  input  logic        count_load,
  input  logic [7:0]  count_value,
  output logic [4:0]  ctrl,
  output logic [3:0]  channel,
  output logic        channel_written,
  output logic [3:0]  override_band,
  output logic [4:0]  override_code,
  output logic [5:0]  override_t180,
  output logic [5:0]  override_t270,
  output logic [5:0]  override_u180,
  output logic [4:0]  override_k,
  output logic        rerun_written,
  output logic [2:0]  rerun_loop
);

  localparam logic [7:0] CTRL           = 8'h00;
  localparam logic [7:0] CHANNEL        = 8'h04;
  localparam logic [7:0] STATUS         = 8'h08;
  localparam logic [7:0] BAND           = 8'h0C;
  localparam logic [7:0] TRIM           = 8'h10;
  localparam logic [7:0] COUNT          = 8'h14;
  localparam logic [7:0] OVERRIDE       = 8'h18;
  localparam logic [7:0] ID             = 8'h1C;
  localparam logic [7:0] CODES          = 8'h20;
  localparam logic [7:0] OVERRIDE_CODES = 8'h24;
  localparam logic [7:0] RERUN          = 8'h28;
  localparam logic [2:0] LOCKED         = 3'd5;

  logic        loss_of_lock;
  logic [7:0]  count;
  logic        mapped;
  logic        bad_channel;
  logic        bad_rerun;
  logic        write_enable;
  logic [31:0] read_value;

  // decode
  assign mapped       = paddr[1:0] == 2'b00 && paddr <= RERUN;
  assign bad_channel  = pwrite && paddr == CHANNEL && !(pwdata >= 32'd10 && pwdata <= 32'd13);
  assign bad_rerun    = pwrite && paddr == RERUN && !(pwdata <= 32'd4 && state == LOCKED && !ctrl[2] && !ctrl[4]);
  assign pready       = 1'b1;
  assign pslverr      = psel && penable && (!mapped || bad_channel || bad_rerun);
  assign write_enable = psel && penable && pwrite && !pslverr;

  // read mux
  always_comb begin
    read_value = '0;
    case (paddr)
      CTRL:     read_value[4:0] = ctrl;
      CHANNEL:  read_value[3:0] = channel;
      STATUS:   read_value = {11'd0, trim_sat, 4'd0, 1'b0, state, 3'd0, trim_done, |trim_sat, band_fail,
                              loss_of_lock, locked};
      BAND:     read_value[3:0] = band;
      TRIM:     read_value = {11'd0, qb, 3'd0, qa, 3'd0, code};
      COUNT:    read_value[7:0] = count;
      OVERRIDE: read_value = {19'd0, override_code, 4'd0, override_band};
      ID:       read_value = 32'h534C_4951;
      CODES:    read_value = {3'd0, k_code, 2'd0, u180_code, 2'd0, t270_code, 2'd0, t180_code};
      OVERRIDE_CODES:
                read_value = {3'd0, override_k, 2'd0, override_u180, 2'd0, override_t270, 2'd0, override_t180};
      default:  read_value = '0;
    endcase
  end

  assign prdata = psel && !pwrite ? read_value : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl            <= '0;
      channel         <= 4'd10;
      channel_written <= 1'b0;
      override_band   <= '0;
      override_code   <= '0;
      override_t180   <= '0;
      override_t270   <= '0;
      override_u180   <= '0;
      override_k      <= '0;
      rerun_written   <= 1'b0;
      rerun_loop      <= '0;
      loss_of_lock    <= 1'b0;
      count           <= '0;
    end else begin
      channel_written <= write_enable && paddr == CHANNEL;
      rerun_written   <= write_enable && paddr == RERUN;

      if (write_enable && paddr == CTRL)
        ctrl <= pwdata[4:0];
      if (write_enable && paddr == CHANNEL)
        channel <= pwdata[3:0];
      if (write_enable && paddr == OVERRIDE) begin
        override_band <= pwdata[3:0];
        override_code <= pwdata[12:8];
      end
      if (write_enable && paddr == OVERRIDE_CODES) begin
        override_t180 <= pwdata[5:0];
        override_t270 <= pwdata[13:8];
        override_u180 <= pwdata[21:16];
        override_k    <= pwdata[28:24];
      end
      if (write_enable && paddr == RERUN)
        rerun_loop <= pwdata[2:0];

      if (loss_set)
        loss_of_lock <= 1'b1;
      else if (write_enable && paddr == STATUS && pwdata[1])
        loss_of_lock <= 1'b0;

      if (count_load)
        count <= count_value;
    end
  end

endmodule

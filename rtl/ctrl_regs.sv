// =============================================================================
// ctrl_regs.sv: APB3 register block of the controller
// =============================================================================
module ctrl_regs #(
  parameter logic [1:0] NSEL_RESET = 2'b01
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // configuration towards the sequencer
  output logic        config_send,
  input  logic        config_busy,
  output logic [1:0]  config_nsel,
  output logic        config_band_override,
  output logic [3:0]  config_band,
  output logic        config_icp_override,
  output logic [4:0]  config_icp,
  output logic [7:0]  config_trim_target,
  output logic [1:0]  config_rate_count,
  output logic [1:0]  config_restart_count,
  output logic [1:0]  config_clear_count,

  // status from the sequencer
  input  logic [4:0]  status_state,
  input  logic        status_locked,
  input  logic        status_cal_fail,
  input  logic        status_hold,
  input  logic [3:0]  status_cause,
  input  logic        status_ref_lost,
  input  logic        status_lock_lost,
  input  logic [3:0]  status_band,
  input  logic [7:0]  status_band_count,
  input  logic [4:0]  status_icp,
  input  logic [10:0] status_trim_difference
);

  // ===========================================================================
  // Addresses
  // ===========================================================================
  localparam logic [3:0] A_CONTROL  = 4'h0;
  localparam logic [3:0] A_RATE     = 4'h2;
  localparam logic [3:0] A_STATUS   = 4'h4;
  localparam logic [3:0] A_BAND     = 4'h6;
  localparam logic [3:0] A_ICP      = 4'h8;
  localparam logic [3:0] A_COUNT    = 4'hA;
  localparam logic [3:0] A_OVERRIDE = 4'hC;
  localparam logic [3:0] A_TRIM     = 4'hE;

  logic access;
  logic write;
  logic writable;
  logic bad_write;
  logic dirty;
  logic unused_write_bits;

  assign unused_write_bits = ^pwdata[15:14];

  assign access    = psel && penable;
  assign writable  = paddr == A_CONTROL || paddr == A_RATE || paddr == A_OVERRIDE || paddr == A_TRIM;
  assign bad_write = paddr[0] || !writable || (paddr == A_RATE && pwdata[1:0] == 2'b11);

  // Writes never wait. A write made while the previous copy is still
  // crossing is sent again once the handshake is free, and commands are
  // counted rather than toggled, so that two of them never cancel.
  assign pready      = 1'b1;
  assign write       = access && pwrite && !bad_write;
  assign config_send = dirty && !config_busy;

  assign pslverr = access && (paddr[0] || (pwrite && bad_write));

  // ===========================================================================
  // Writes
  // ===========================================================================
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      dirty                 <= 1'b0;
      config_nsel           <= NSEL_RESET;
      config_band_override  <= 1'b0;
      config_band           <= '0;
      config_icp_override   <= 1'b0;
      config_icp            <= 5'd16;
      config_trim_target    <= 8'd44;
      config_rate_count     <= '0;
      config_restart_count  <= '0;
      config_clear_count    <= '0;
    end else begin
      if (write)
        dirty <= 1'b1;
      else if (config_send)
        dirty <= 1'b0;

      if (write)
        case (paddr)
          A_CONTROL: begin
            if (pwdata[0])
              config_restart_count <= config_restart_count + 1'b1;
            if (pwdata[1])
              config_clear_count <= config_clear_count + 1'b1;
          end
          A_RATE: begin
            config_nsel       <= pwdata[1:0];
            config_rate_count <= config_rate_count + 1'b1;
          end
          A_OVERRIDE: begin
            config_band          <= pwdata[3:0];
            config_band_override <= pwdata[4];
            config_icp           <= pwdata[12:8];
            config_icp_override  <= pwdata[13];
          end
          A_TRIM:
            config_trim_target <= pwdata[7:0];
          default: ;
        endcase
    end

  // ===========================================================================
  // Reads
  // ===========================================================================
  logic [15:0] difference_word;

  assign difference_word = {{5{status_trim_difference[10]}}, status_trim_difference};

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        A_RATE:     prdata = {14'b0, config_nsel};
        A_STATUS:   prdata = {2'b0, status_lock_lost, status_ref_lost, status_cause,
                              status_hold, status_cal_fail, status_locked, status_state};
        A_BAND:     prdata = {status_band_count, 4'b0, status_band};
        A_ICP:      prdata = {11'b0, status_icp};
        A_COUNT:    prdata = difference_word;
        A_OVERRIDE: prdata = {2'b0, config_icp_override, config_icp,
                              3'b0, config_band_override, config_band};
        A_TRIM:     prdata = {8'b0, config_trim_target};
        default:    prdata = '0;
      endcase
  end

endmodule

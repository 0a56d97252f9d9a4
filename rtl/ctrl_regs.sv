// =============================================================================
// ctrl_regs.sv: APB3 register block of the controller
// =============================================================================
module ctrl_regs
  import pll_ctrl_pkg::*;
#(
  parameter logic [1:0] NSEL_RESET = NSEL_DEFAULT
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        link_rst_n,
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
  output config_t     settings,

  // status from the sequencer
  input  logic        status_valid,
  input  status_t     status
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

  logic    access;
  logic    write;
  logic    writable;
  logic    bad_write;
  logic    dirty;
  logic    synced;
  logic    reload;
  logic    rate_written;
  logic    override_written;
  logic    trim_written;
  logic    unused_write_bits;
  config_t reloaded;
  config_t settings_next;

  assign unused_write_bits = ^pwdata[15:14];

  assign access    = psel && penable;
  assign writable  = paddr == A_CONTROL || paddr == A_RATE || paddr == A_OVERRIDE || paddr == A_TRIM;
  assign bad_write = paddr[0] || !writable || (paddr == A_RATE && pwdata[1:0] == 2'b11);

  // Writes never wait. A write made while the previous copy is still
  // crossing is sent again once the handshake is free.
  assign pready      = 1'b1;
  assign write       = access && pwrite && !bad_write;
  assign config_send = dirty && synced && !config_busy;

  assign pslverr = access && (paddr[0] || (pwrite && bad_write));

  // ===========================================================================
  // Reload after a reset
  // ===========================================================================
  // Nothing is sent after either side's reset until the first status copy
  // has arrived. If it shows that the reference side still runs on settings
  // of its own, the registers not written since take them back and the
  // counts go on from the ones it has seen, so that a bus reset alone leaves
  // the loop running and RATE reading its ratio.
  assign reload = status_valid && !synced && status.configured;

  always_comb begin
    reloaded = settings;
    if (reload) begin
      if (!rate_written)
        reloaded.nsel = status.settings.nsel;
      if (!override_written) begin
        reloaded.band_override = status.settings.band_override;
        reloaded.band          = status.settings.band;
        reloaded.icp_override  = status.settings.icp_override;
        reloaded.icp           = status.settings.icp;
      end
      if (!trim_written)
        reloaded.trim_target = status.settings.trim_target;
      reloaded.rate_count    = settings.rate_count + status.settings.rate_count;
      reloaded.restart_count = settings.restart_count + status.settings.restart_count;
      reloaded.clear_count   = settings.clear_count + status.settings.clear_count;
    end
  end

  // ===========================================================================
  // Writes
  // ===========================================================================
  always_comb begin
    settings_next = reloaded;
    if (write)
      case (paddr)
        A_CONTROL: begin
          if (pwdata[0])
            settings_next.restart_count = reloaded.restart_count + 1'b1;
          if (pwdata[1])
            settings_next.clear_count = reloaded.clear_count + 1'b1;
        end
        A_RATE: begin
          settings_next.nsel       = pwdata[1:0];
          settings_next.rate_count = reloaded.rate_count + 1'b1;
        end
        A_OVERRIDE: begin
          settings_next.band          = pwdata[3:0];
          settings_next.band_override = pwdata[4];
          settings_next.icp           = pwdata[12:8];
          settings_next.icp_override  = pwdata[13];
        end
        A_TRIM:
          settings_next.trim_target = pwdata[7:0];
        default: ;
      endcase
  end

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn)
      settings <= config_default(NSEL_RESET);
    else
      settings <= settings_next;

  // handshake state, cleared by either side's reset
  always_ff @(posedge pclk or negedge link_rst_n)
    if (!link_rst_n) begin
      synced           <= 1'b0;
      dirty            <= 1'b0;
      rate_written     <= 1'b0;
      override_written <= 1'b0;
      trim_written     <= 1'b0;
    end else begin
      if (status_valid)
        synced <= 1'b1;

      if (write || (status_valid && !synced))
        dirty <= 1'b1;
      else if (config_send)
        dirty <= 1'b0;

      if (write && paddr == A_RATE)
        rate_written <= 1'b1;
      if (write && paddr == A_OVERRIDE)
        override_written <= 1'b1;
      if (write && paddr == A_TRIM)
        trim_written <= 1'b1;
    end

  // ===========================================================================
  // Reads
  // ===========================================================================
  logic [15:0] difference_word;

  assign difference_word = {{5{status.trim_difference[10]}}, status.trim_difference};

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        A_RATE:     prdata = {14'b0, settings.nsel};
        A_STATUS:   prdata = {2'b0, status.lock_lost, status.ref_lost, status.cause,
                              status.hold, status.cal_fail, status.locked, status.state};
        A_BAND:     prdata = {status.band_count, 4'b0, status.band};
        A_ICP:      prdata = {11'b0, status.icp};
        A_COUNT:    prdata = difference_word;
        A_OVERRIDE: prdata = {2'b0, settings.icp_override, settings.icp,
                              3'b0, settings.band_override, settings.band};
        A_TRIM:     prdata = {8'b0, settings.trim_target};
        default:    prdata = '0;
      endcase
  end

endmodule

// =============================================================================
// pll_ctrl_pkg.sv: controller configuration and status words
// =============================================================================
package pll_ctrl_pkg;

  // ===========================================================================
  // Reset values
  // ===========================================================================
  localparam logic [1:0] NSEL_DEFAULT        = 2'b01;
  localparam logic [7:0] TRIM_TARGET_DEFAULT = 8'd44;
  localparam logic [4:0] ICP_DEFAULT         = 5'd16;

  // ===========================================================================
  // Configuration word, bus to reference domain
  // ===========================================================================
  // Commands travel as counts, so that two of them never cancel as toggles
  // would.
  typedef struct packed {
    logic [1:0] clear_count;
    logic [1:0] restart_count;
    logic [1:0] rate_count;
    logic [7:0] trim_target;
    logic       icp_override;
    logic [4:0] icp;
    logic       band_override;
    logic [3:0] band;
    logic [1:0] nsel;
  } config_t;

  function automatic config_t config_default(input logic [1:0] nsel);
    config_t value;
    value             = '0;
    value.nsel        = nsel;
    value.icp         = ICP_DEFAULT;
    value.trim_target = TRIM_TARGET_DEFAULT;
    return value;
  endfunction

  // ===========================================================================
  // Status word, reference to bus domain
  // ===========================================================================
  // settings is the reference side's copy of the configuration, and
  // configured is set once it holds one since its reset.
  typedef struct packed {
    logic [4:0]  state;
    logic        locked;
    logic        cal_fail;
    logic        hold;
    logic [3:0]  cause;
    logic        ref_lost;
    logic        lock_lost;
    logic [3:0]  band;
    logic [7:0]  band_count;
    logic [4:0]  icp;
    logic [10:0] trim_difference;
    logic        configured;
    config_t     settings;
  } status_t;

endpackage

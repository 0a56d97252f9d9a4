// =============================================================================
// pll_ctrl.sv: loop controller top
// =============================================================================
module pll_ctrl
  import pll_ctrl_pkg::*;
#(
  parameter logic [1:0] NSEL_RESET = NSEL_DEFAULT
) (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        wide,
  input  logic        dn,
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
  output logic        bias_en,
  output logic        pfd_en,
  output logic        preset,
  output logic        hold,
  output logic        fup,
  output logic        fdn,
  output logic        div_rst,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [1:0]  nsel,
  output logic        locked,
  output logic        cal_fail
);

  localparam int COUNT_BITS = 12;

  // ===========================================================================
  // Reference domain reset and inputs
  // ===========================================================================
  logic ref_rst_n;
  logic wide_sync;
  logic lost;
  logic missing;
  logic lost_sync;
  logic missing_sync;
  logic bus_ready;

  ctrl_reset_sync u_ref_reset_sync (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_n_sync (ref_rst_n)
  );

  // wide carries a flop on the feedback edge, so it is synchronised too
  ctrl_sync2 #(.WIDTH(3)) u_ref_flag_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     ({wide, lost, missing}),
    .q     ({wide_sync, lost_sync, missing_sync})
  );

  // bus out of reset, as seen by the sequencer
  ctrl_reset_sync u_bus_ready_sync (
    .clk        (ref_clk),
    .rst_n      (presetn),
    .rst_n_sync (bus_ready)
  );

  // ===========================================================================
  // fb domain
  // ===========================================================================
  logic [COUNT_BITS-1:0] count_gray;
  logic [COUNT_BITS-1:0] fb_count;
  logic [3:0]            ref_tick;
  logic                  arm;
  logic                  loss_acknowledge;

  // The fb domain takes its reset from the reference domain, because fb has
  // no clock while the divider is held in reset.
  ctrl_fb_monitor #(.COUNT_BITS(COUNT_BITS)) u_fb_monitor (
    .fb_clk      (fb_clk),
    .rst_n       (ref_rst_n),
    .dn          (dn),
    .ref_tick    (ref_tick),
    .arm         (arm),
    .acknowledge (loss_acknowledge),
    .count_gray  (count_gray),
    .lost        (lost),
    .missing     (missing)
  );

  ctrl_count_sync #(.WIDTH(COUNT_BITS)) u_count_sync (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .count_gray (count_gray),
    .count      (fb_count)
  );

  // ===========================================================================
  // Lock detector and sequencer
  // ===========================================================================
  logic detect_enable;
  logic lock_clean;
  logic lock_lost;

  ctrl_lock_detect #(.COUNT_BITS(COUNT_BITS)) u_lock_detect (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (detect_enable),
    .wide     (wide_sync),
    .fb_count (fb_count),
    .clean    (lock_clean),
    .lost     (lock_lost)
  );

  logic        config_valid;
  config_t     config_ref;
  config_t     settings_ref;
  logic        configured;
  logic [4:0]  state_code;
  logic [3:0]  cause;
  logic [7:0]  band_count;
  logic [10:0] trim_difference;
  logic        ref_lost_event;
  logic        lock_lost_event;
  logic        hold_sequence;
  logic        locked_sequence;

  ctrl_sequencer #(
    .COUNT_BITS (COUNT_BITS),
    .NSEL_RESET (NSEL_RESET)
  ) u_sequencer (
    .clk                   (ref_clk),
    .rst_n                 (ref_rst_n),
    .fb_count              (fb_count),
    .loss                  (lost_sync || missing_sync),
    .loss_acknowledge      (loss_acknowledge),
    .ref_tick              (ref_tick),
    .arm                   (arm),
    .detect_enable         (detect_enable),
    .lock_clean            (lock_clean),
    .lock_lost             (lock_lost),
    .config_valid          (config_valid),
    .config_copy           (config_ref),
    .bus_ready             (bus_ready),
    .settings              (settings_ref),
    .configured            (configured),
    .bias_en               (bias_en),
    .pfd_en                (pfd_en),
    .preset                (preset),
    .hold                  (hold_sequence),
    .fup                   (fup),
    .fdn                   (fdn),
    .div_rst               (div_rst),
    .band                  (band),
    .icp                   (icp),
    .nsel                  (nsel),
    .locked                (locked_sequence),
    .cal_fail              (cal_fail),
    .state_code            (state_code),
    .cause                 (cause),
    .band_count            (band_count),
    .trim_difference       (trim_difference),
    .ref_lost_event        (ref_lost_event),
    .lock_lost_event       (lock_lost_event)
  );

  // The fb flags reach the pump directly, so that a missing reference edge
  // is held within one fb cycle while the reference domain has no clock.
  assign hold   = hold_sequence || lost || missing;
  assign locked = locked_sequence && !lost && !missing;

  // ===========================================================================
  // Register block and its handshakes
  // ===========================================================================
  // Both sides of each handshake are reset when either reset pin is low, so
  // that their toggles always restart together. The reference side's
  // settings and the bus registers keep their own resets.
  logic    link_rst_n;
  logic    link_ref_rst_n;
  logic    link_bus_rst_n;
  logic    config_send;
  logic    config_busy;
  config_t config_apb;
  logic    status_busy;
  logic    status_valid;
  status_t status_ref;
  status_t status_apb;

  assign link_rst_n = rst_n && presetn;

  ctrl_reset_sync u_link_ref_reset (
    .clk        (ref_clk),
    .rst_n      (link_rst_n),
    .rst_n_sync (link_ref_rst_n)
  );

  ctrl_reset_sync u_link_bus_reset (
    .clk        (pclk),
    .rst_n      (link_rst_n),
    .rst_n_sync (link_bus_rst_n)
  );

  ctrl_handshake #(.WIDTH($bits(config_t))) u_config_handshake (
    .src_clk   (pclk),
    .src_rst_n (link_bus_rst_n),
    .send      (config_send),
    .src_data  (config_apb),
    .busy      (config_busy),
    .dst_clk   (ref_clk),
    .dst_rst_n (link_ref_rst_n),
    .valid     (config_valid),
    .dst_data  (config_ref)
  );

  always_comb begin
    status_ref.state           = state_code;
    status_ref.locked          = locked_sequence && !lost_sync && !missing_sync;
    status_ref.cal_fail        = cal_fail;
    status_ref.hold            = hold_sequence || lost_sync || missing_sync;
    status_ref.cause           = cause;
    status_ref.ref_lost        = ref_lost_event;
    status_ref.lock_lost       = lock_lost_event;
    status_ref.band            = band;
    status_ref.band_count      = band_count;
    status_ref.icp             = icp;
    status_ref.trim_difference = trim_difference;
    status_ref.configured      = configured;
    status_ref.settings        = settings_ref;
  end

  ctrl_handshake #(.WIDTH($bits(status_t))) u_status_handshake (
    .src_clk   (ref_clk),
    .src_rst_n (link_ref_rst_n),
    .send      (!status_busy),
    .src_data  (status_ref),
    .busy      (status_busy),
    .dst_clk   (pclk),
    .dst_rst_n (link_bus_rst_n),
    .valid     (status_valid),
    .dst_data  (status_apb)
  );

  ctrl_regs #(.NSEL_RESET(NSEL_RESET)) u_regs (
    .pclk         (pclk),
    .presetn      (presetn),
    .link_rst_n   (link_bus_rst_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .config_send  (config_send),
    .config_busy  (config_busy),
    .settings     (config_apb),
    .status_valid (status_valid),
    .status       (status_apb)
  );

endmodule

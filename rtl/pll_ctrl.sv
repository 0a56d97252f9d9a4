// =============================================================================
// pll_ctrl.sv: loop controller top
// =============================================================================
module pll_ctrl #(
  parameter logic [1:0] NSEL_RESET = 2'b01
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

  localparam int COUNT_BITS  = 12;
  localparam int CONFIG_BITS = 27;
  localparam int STATUS_BITS = 42;

  // ===========================================================================
  // Reference domain reset and inputs
  // ===========================================================================
  logic ref_rst_n;
  logic wide_sync;
  logic lost;
  logic missing;
  logic lost_sync;
  logic missing_sync;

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

  logic                   config_valid;
  logic [CONFIG_BITS-1:0] config_ref;
  logic [CONFIG_BITS-1:0] config_apb;
  logic [4:0]             state_code;
  logic [3:0]             cause;
  logic [7:0]             band_count;
  logic [10:0]            trim_difference;
  logic                   ref_lost_event;
  logic                   lock_lost_event;
  logic                   hold_sequence;
  logic                   locked_sequence;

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
    .config_nsel           (config_ref[1:0]),
    .config_band_override  (config_ref[6]),
    .config_band           (config_ref[5:2]),
    .config_icp_override   (config_ref[12]),
    .config_icp            (config_ref[11:7]),
    .config_trim_target    (config_ref[20:13]),
    .config_rate_count     (config_ref[22:21]),
    .config_restart_count  (config_ref[24:23]),
    .config_clear_count    (config_ref[26:25]),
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
  logic                   config_send;
  logic                   config_busy;
  logic                   status_busy;
  logic                   status_valid_unused;
  logic [STATUS_BITS-1:0] status_ref;
  logic [STATUS_BITS-1:0] status_apb;

  ctrl_handshake #(
    .WIDTH       (CONFIG_BITS),
    .RESET_VALUE ({6'b0, 8'd44, 1'b0, 5'd16, 1'b0, 4'd0, NSEL_RESET})
  ) u_config_handshake (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .send      (config_send),
    .src_data  (config_apb),
    .busy      (config_busy),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .valid     (config_valid),
    .dst_data  (config_ref)
  );

  assign status_ref = {state_code, locked_sequence && !lost_sync && !missing_sync, cal_fail, hold_sequence || lost_sync || missing_sync,
                       cause, ref_lost_event, lock_lost_event, band, band_count, icp,
                       trim_difference};

  ctrl_handshake #(
    .WIDTH       (STATUS_BITS),
    .RESET_VALUE ('0)
  ) u_status_handshake (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .send      (!status_busy),
    .src_data  (status_ref),
    .busy      (status_busy),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .valid     (status_valid_unused),
    .dst_data  (status_apb)
  );

  ctrl_regs #(.NSEL_RESET(NSEL_RESET)) u_regs (
    .pclk                   (pclk),
    .presetn                (presetn),
    .psel                   (psel),
    .penable                (penable),
    .pwrite                 (pwrite),
    .paddr                  (paddr),
    .pwdata                 (pwdata),
    .prdata                 (prdata),
    .pready                 (pready),
    .pslverr                (pslverr),
    .config_send            (config_send),
    .config_busy            (config_busy),
    .config_nsel            (config_apb[1:0]),
    .config_band_override   (config_apb[6]),
    .config_band            (config_apb[5:2]),
    .config_icp_override    (config_apb[12]),
    .config_icp             (config_apb[11:7]),
    .config_trim_target     (config_apb[20:13]),
    .config_rate_count      (config_apb[22:21]),
    .config_restart_count   (config_apb[24:23]),
    .config_clear_count     (config_apb[26:25]),
    .status_state           (status_apb[41:37]),
    .status_locked          (status_apb[36]),
    .status_cal_fail        (status_apb[35]),
    .status_hold            (status_apb[34]),
    .status_cause           (status_apb[33:30]),
    .status_ref_lost        (status_apb[29]),
    .status_lock_lost       (status_apb[28]),
    .status_band            (status_apb[27:24]),
    .status_band_count      (status_apb[23:16]),
    .status_icp             (status_apb[15:11]),
    .status_trim_difference (status_apb[10:0])
  );

endmodule

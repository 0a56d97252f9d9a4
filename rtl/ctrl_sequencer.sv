// =============================================================================
// ctrl_sequencer.sv: start-up, band search, trim and lock sequence
// =============================================================================
module ctrl_sequencer
  import pll_ctrl_pkg::*;
#(
  parameter int         COUNT_BITS    = 12,
  parameter logic [1:0] NSEL_RESET    = NSEL_DEFAULT,
  parameter int         BIAS_CYCLES   = 120,
  parameter int         BAND_SETTLE   = 16,
  parameter int         SEARCH_WINDOW = 128,
  parameter int         TRIM_SETTLE   = 16,
  parameter int         TRIM_WINDOW   = 512,
  parameter int         GUARD         = 4,
  parameter int         PREPARE       = 6,
  parameter int         ACQUIRE_LIMIT = 1600,
  parameter int         REACH         = 9
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // fb domain, synchronised
  input  logic [COUNT_BITS-1:0] fb_count,
  input  logic                  loss,
  output logic                  loss_acknowledge,
  output logic [3:0]            ref_tick,
  output logic                  arm,

  // lock detector
  output logic                  detect_enable,
  input  logic                  lock_clean,
  input  logic                  lock_lost,

  // configuration from the register block
  input  logic                  config_valid,
  input  config_t               config_copy,
  input  logic                  bus_ready,
  output config_t               settings,
  output logic                  configured,

  // analog controls
  output logic                  bias_en,
  output logic                  pfd_en,
  output logic                  preset,
  output logic                  hold,
  output logic                  fup,
  output logic                  fdn,
  output logic                  div_rst,
  output logic [3:0]            band,
  output logic [4:0]            icp,
  output logic [1:0]            nsel,
  output logic                  locked,
  output logic                  cal_fail,

  // status
  output logic [4:0]            state_code,
  output logic [3:0]            cause,
  output logic [7:0]            band_count,
  output logic [10:0]           trim_difference,
  output logic                  ref_lost_event,
  output logic                  lock_lost_event
);

  // ===========================================================================
  // States
  // ===========================================================================
  typedef enum logic [4:0] {
    S_BIAS         = 5'd1,
    S_START        = 5'd2,
    S_SETTLE       = 5'd3,
    S_COUNT        = 5'd4,
    S_DECIDE       = 5'd5,
    S_FIFTH_SETTLE = 5'd6,
    S_FIFTH_COUNT  = 5'd7,
    S_FIFTH_DECIDE = 5'd8,
    S_TRIM_START   = 5'd9,
    S_ZERO_SETTLE  = 5'd10,
    S_ZERO_COUNT   = 5'd11,
    S_FORCE_SETTLE = 5'd12,
    S_FORCE_COUNT  = 5'd13,
    S_DIVIDE       = 5'd14,
    S_PREPARE      = 5'd15,
    S_ACQUIRE      = 5'd16,
    S_LOCKED       = 5'd17,
    S_FAIL         = 5'd18,
    S_RATE         = 5'd19
  } state_t;

  localparam logic [4:0] TRIM_CODE    = 5'd8;
  localparam int         TARGET_COUNT = SEARCH_WINDOW;

  localparam int CAUSE_REACH = 0;
  localparam int CAUSE_TRIM  = 1;
  localparam int CAUSE_ICP   = 2;
  localparam int CAUSE_LOCK  = 3;

  state_t                state;
  logic [11:0]           timer;
  logic [1:0]            step;
  logic [3:0]            trial;
  logic [3:0]            kept_band;
  logic [4:0]            icp_code;
  logic [COUNT_BITS-1:0] start_count;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] step_count;
  logic [COUNT_BITS-1:0] zero_count;
  logic                  force_up;
  logic [3:0]            step_band;
  logic                  searched_again;
  logic                  reacquire;
  logic                  loss_event;
  logic                  bias_done;
  logic                  relock_request;
  logic                  clear_request;
  logic [7:0]            trim_target;
  logic                  band_override;
  logic [3:0]            band_override_code;
  logic                  icp_override;
  logic [4:0]            icp_override_code;

  logic [3:0]            tick_count;
  logic [3:0]            tick_next;
  logic [COUNT_BITS-1:0] live_count;
  logic                  fast_enough;
  logic [COUNT_BITS-1:0] step_error;
  logic [COUNT_BITS-1:0] window_error;
  logic [COUNT_BITS-1:0] kept_error;
  logic [COUNT_BITS:0]   difference;
  logic                  divide_start;
  logic [13:0]           numerator;
  logic [13:0]           denominator;
  logic [13:0]           quotient;
  logic                  divide_done;

  // ===========================================================================
  // Helpers
  // ===========================================================================
  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    if (count >= COUNT_BITS'(TARGET_COUNT))
      distance = count - COUNT_BITS'(TARGET_COUNT);
    else
      distance = COUNT_BITS'(TARGET_COUNT) - count;
  endfunction

  function automatic logic [7:0] saturate8(input logic [COUNT_BITS-1:0] count);
    saturate8 = count > COUNT_BITS'(255) ? 8'd255 : count[7:0];
  endfunction

  assign tick_next    = tick_count + 1'b1;
  assign live_count   = fb_count - start_count;
  assign fast_enough  = window_count >= COUNT_BITS'(TARGET_COUNT);
  assign step_error   = distance(step_count);
  assign window_error = distance(window_count);
  assign kept_error   = window_error < step_error ? window_error : step_error;
  assign difference   = force_up ? {1'b0, window_count} - {1'b0, zero_count}
                                 : {1'b0, zero_count} - {1'b0, window_count};
  assign loss_event   = loss && !loss_acknowledge;
  assign bias_done    = state == S_BIAS && timer == 12'(BIAS_CYCLES - 1);

  // icp = 8 x target / difference, rounded
  assign numerator    = {2'b0, trim_target, 4'b0} + 14'(difference[10:0]);
  assign denominator  = {2'b0, difference[10:0], 1'b0};

  ctrl_divide #(.WIDTH(14)) u_divide (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .quotient    (quotient),
    .done        (divide_done)
  );

  // ===========================================================================
  // Configuration and reference ticks
  // ===========================================================================
  // The first copy after a reset only sets the counts seen, because a count
  // that moved while this side was in reset is no command. TRIM and the
  // overrides are latched at that copy and at each restart or rate write, so
  // that a write never changes a calibration under way.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick_count         <= '0;
      ref_tick           <= '0;
      loss_acknowledge   <= 1'b0;
      settings           <= config_default(NSEL_RESET);
      configured         <= 1'b0;
      relock_request     <= 1'b0;
      clear_request      <= 1'b0;
      trim_target        <= TRIM_TARGET_DEFAULT;
      band_override      <= 1'b0;
      band_override_code <= '0;
      icp_override       <= 1'b0;
      icp_override_code  <= ICP_DEFAULT;
    end else begin
      tick_count       <= tick_count + 1'b1;
      ref_tick         <= tick_next ^ (tick_next >> 1);
      loss_acknowledge <= loss;
      relock_request   <= 1'b0;
      clear_request    <= 1'b0;

      if (config_valid) begin
        settings       <= config_copy;
        configured     <= 1'b1;
        relock_request <= configured && (config_copy.rate_count != settings.rate_count ||
                                         config_copy.restart_count != settings.restart_count);
        clear_request  <= configured && config_copy.clear_count != settings.clear_count;
      end

      // With the bus held in reset the loop starts on the reset values.
      if (bias_done && !bus_ready)
        configured <= 1'b1;

      if (config_valid && !configured) begin
        trim_target        <= config_copy.trim_target;
        band_override      <= config_copy.band_override;
        band_override_code <= config_copy.band;
        icp_override       <= config_copy.icp_override;
        icp_override_code  <= config_copy.icp;
      end else if (relock_request) begin
        trim_target        <= settings.trim_target;
        band_override      <= settings.band_override;
        band_override_code <= settings.band;
        icp_override       <= settings.icp_override;
        icp_override_code  <= settings.icp;
      end
    end

  // ===========================================================================
  // Sequence
  // ===========================================================================
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= S_BIAS;
      timer           <= '0;
      step            <= '0;
      trial           <= 4'd8;
      kept_band       <= 4'd8;
      icp_code        <= ICP_DEFAULT;
      start_count     <= '0;
      window_count    <= '0;
      step_count      <= '0;
      step_band       <= '0;
      zero_count      <= '0;
      force_up        <= 1'b0;
      searched_again  <= 1'b0;
      reacquire       <= 1'b0;
      divide_start    <= 1'b0;
      nsel            <= NSEL_RESET;
      cause           <= '0;
      band_count      <= '0;
      trim_difference <= '0;
      ref_lost_event  <= 1'b0;
      lock_lost_event <= 1'b0;
    end else begin
      timer        <= timer + 1'b1;
      divide_start <= 1'b0;

      if (clear_request) begin
        ref_lost_event  <= 1'b0;
        lock_lost_event <= 1'b0;
      end

      // A relock during bias lets the bias settle, and nsel follows the
      // settings there.
      if (relock_request && state != S_BIAS) begin
        state          <= S_RATE;
        timer          <= '0;
        searched_again <= 1'b0;
        reacquire      <= 1'b0;
        cause          <= '0;
      end else if (loss_event && state != S_FAIL) begin
        ref_lost_event <= 1'b1;
        timer          <= '0;
        case (state)
          // A reference loss in these steps leaves a bad window, so the
          // return starts the band search again.
          S_START, S_SETTLE, S_COUNT, S_DECIDE,
          S_FIFTH_SETTLE, S_FIFTH_COUNT, S_FIFTH_DECIDE,
          S_TRIM_START, S_ZERO_SETTLE, S_ZERO_COUNT, S_FORCE_SETTLE, S_FORCE_COUNT,
          S_DIVIDE:
            state <= S_START;
          S_PREPARE, S_ACQUIRE, S_LOCKED: begin
            state     <= S_PREPARE;
            reacquire <= 1'b1;
          end
          default: ;
        endcase
      end else begin
        case (state)
          // bias settling, divider in reset
          // The search waits for the first configuration copy, unless the bus
          // is held in reset.
          S_BIAS: begin
            nsel <= settings.nsel;
            if (bias_done) begin
              timer <= timer;
              if (configured || !bus_ready)
                state <= S_START;
            end
          end

          // band search, four binary steps
          S_START: begin
            timer     <= '0;
            reacquire <= 1'b0;
            if (loss) begin
              state <= S_START;
            end else if (band_override) begin
              kept_band <= band_override_code;
              state     <= S_TRIM_START;
            end else begin
              trial <= 4'd8;
              step  <= 2'd3;
              state <= S_SETTLE;
            end
          end

          S_SETTLE:
            if (timer == 12'(BAND_SETTLE - 1)) begin
              timer       <= '0;
              start_count <= fb_count;
              state       <= S_COUNT;
            end

          S_COUNT:
            if (timer == 12'(SEARCH_WINDOW - 1)) begin
              timer        <= '0;
              window_count <= live_count;
              state        <= S_DECIDE;
            end

          S_DECIDE:
            if (timer == 12'(GUARD - 1)) begin
              timer <= '0;
              if (step != 2'd0) begin
                trial[step]   <= fast_enough;
                trial[step-1] <= 1'b1;
                step          <= step - 1'b1;
                state         <= S_SETTLE;
              end else begin
                step_band  <= trial;
                step_count <= window_count;
                if (fast_enough && trial == 4'd15) begin
                  kept_band  <= trial;
                  band_count <= saturate8(window_count);
                  if (window_error > COUNT_BITS'(REACH)) begin
                    cause[CAUSE_REACH] <= 1'b1;
                    state              <= S_FAIL;
                  end else begin
                    state <= S_TRIM_START;
                  end
                end else begin
                  trial <= fast_enough ? trial + 1'b1 : trial - 1'b1;
                  state <= S_FIFTH_SETTLE;
                end
              end
            end

          // fifth window on the other bracketing band
          S_FIFTH_SETTLE:
            if (timer == 12'(BAND_SETTLE - 1)) begin
              timer       <= '0;
              start_count <= fb_count;
              state       <= S_FIFTH_COUNT;
            end

          S_FIFTH_COUNT:
            if (timer == 12'(SEARCH_WINDOW - 1)) begin
              timer        <= '0;
              window_count <= live_count;
              state        <= S_FIFTH_DECIDE;
            end

          S_FIFTH_DECIDE:
            if (timer == 12'(GUARD - 1)) begin
              timer <= '0;
              if (window_error < step_error ||
                  (window_error == step_error && fast_enough)) begin
                kept_band  <= trial;
                band_count <= saturate8(window_count);
              end else begin
                kept_band  <= step_band;
                band_count <= saturate8(step_count);
              end
              if (kept_error > COUNT_BITS'(REACH)) begin
                cause[CAUSE_REACH] <= 1'b1;
                state              <= S_FAIL;
              end else begin
                state <= S_TRIM_START;
              end
            end

          // pump trim, preset on
          // The trim reads the ring's gain between Vd = 0 and a forced control
          // on the side where the loop will lock, which the Vd = 0 window
          // shows, so that the gain read is near the lock point's own.
          S_TRIM_START: begin
            timer <= '0;
            if (icp_override) begin
              icp_code <= icp_override_code;
              state    <= S_PREPARE;
            end else begin
              state <= S_ZERO_SETTLE;
            end
          end

          S_ZERO_SETTLE:
            if (timer == 12'(TRIM_SETTLE - 1)) begin
              timer       <= '0;
              start_count <= fb_count;
              state       <= S_ZERO_COUNT;
            end

          S_ZERO_COUNT:
            if (timer == 12'(TRIM_WINDOW - 1)) begin
              timer      <= '0;
              zero_count <= live_count;
              force_up   <= live_count < COUNT_BITS'(TRIM_WINDOW);
              state      <= S_FORCE_SETTLE;
            end

          S_FORCE_SETTLE:
            if (timer == 12'(TRIM_SETTLE - 1)) begin
              timer       <= '0;
              start_count <= fb_count;
              state       <= S_FORCE_COUNT;
            end

          S_FORCE_COUNT:
            if (timer == 12'(TRIM_WINDOW - 1)) begin
              timer        <= '0;
              window_count <= live_count;
              state        <= S_DIVIDE;
            end

          S_DIVIDE: begin
            if (timer == 12'(GUARD - 1)) begin
              trim_difference <= difference[10:0];
              if (difference[COUNT_BITS] || difference == '0) begin
                cause[CAUSE_TRIM] <= 1'b1;
                state             <= S_FAIL;
              end else begin
                divide_start <= 1'b1;
              end
            end
            if (divide_done) begin
              timer <= '0;
              if (quotient == '0 || quotient > 14'd31) begin
                cause[CAUSE_ICP] <= 1'b1;
                state            <= S_FAIL;
              end else begin
                icp_code <= quotient[4:0];
                state    <= S_PREPARE;
              end
            end
          end

          // PFD reset and divider realignment
          S_PREPARE:
            if (loss)
              timer <= '0;
            else if (timer == 12'(PREPARE - 1)) begin
              timer <= '0;
              state <= S_ACQUIRE;
            end

          // acquisition
          S_ACQUIRE:
            if (lock_clean) begin
              state          <= S_LOCKED;
              searched_again <= 1'b0;
            end else if (timer == 12'(ACQUIRE_LIMIT - 1)) begin
              timer     <= '0;
              reacquire <= 1'b0;
              if (searched_again) begin
                cause[CAUSE_LOCK] <= 1'b1;
                state             <= S_FAIL;
              end else begin
                searched_again <= 1'b1;
                state          <= S_START;
              end
            end

          S_LOCKED: begin
            timer <= '0;
            if (lock_lost) begin
              lock_lost_event <= 1'b1;
              state           <= S_ACQUIRE;
            end
          end

          // rate change with the PFD disabled
          S_RATE: begin
            if (timer == 12'd2)
              nsel <= settings.nsel;
            if (timer == 12'(PREPARE - 1)) begin
              timer <= '0;
              state <= S_START;
            end
          end

          S_FAIL:
            timer <= '0;

          default:
            state <= S_BIAS;
        endcase
      end
    end

  // ===========================================================================
  // Registered controls
  // ===========================================================================
  logic in_search;
  logic in_trim;
  logic in_loop;

  logic trim_zero;
  logic trim_force;
  logic settling;

  assign in_search  = state == S_SETTLE || state == S_COUNT || state == S_DECIDE ||
                      state == S_FIFTH_SETTLE || state == S_FIFTH_COUNT ||
                      state == S_FIFTH_DECIDE;
  assign trim_zero  = state == S_ZERO_SETTLE || state == S_ZERO_COUNT;
  assign trim_force = state == S_FORCE_SETTLE || state == S_FORCE_COUNT;
  assign in_trim    = trim_zero || trim_force;
  assign in_loop    = state == S_ACQUIRE || state == S_LOCKED;
  assign settling   = state == S_SETTLE || state == S_FIFTH_SETTLE ||
                      state == S_ZERO_SETTLE || state == S_FORCE_SETTLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_en  <= 1'b0;
      pfd_en   <= 1'b0;
      preset   <= 1'b1;
      hold     <= 1'b1;
      fup      <= 1'b0;
      fdn      <= 1'b0;
      div_rst  <= 1'b1;
      band     <= 4'd8;
      icp      <= ICP_DEFAULT;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
      arm      <= 1'b0;
    end else begin
      bias_en  <= 1'b1;
      pfd_en   <= in_loop;
      hold     <= !(in_loop || trim_force);
      fup      <= trim_force && force_up;
      fdn      <= trim_force && !force_up;
      band     <= in_search ? trial : kept_band;
      icp      <= in_trim ? TRIM_CODE : icp_code;
      locked   <= state == S_LOCKED;
      cal_fail <= state == S_FAIL;
      arm      <= state == S_LOCKED;

      // Preset stays off while the kept codes reacquire, so that the held
      // control is not shorted.
      preset <= !in_loop && !(reacquire && state == S_PREPARE);

      // The divider is reset at the start of every settling step and of the
      // preparation, so that fb starts at the same phase of the reference in
      // each window and a count does not depend on where an earlier stop left
      // the phase. It is never reset while a loss flag is pending, because
      // the fb domain needs its clock to clear the flag.
      div_rst <= state == S_BIAS || state == S_RATE ||
                 (settling && !loss && timer < 12'd2) ||
                 (state == S_PREPARE && !loss && timer < 12'(PREPARE / 2));
    end

  assign detect_enable = in_loop;
  assign state_code    = state;

endmodule

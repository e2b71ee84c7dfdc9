// Calibration and training sequencer
module phy_seq import phy_pkg::*; (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             check,
  input  logic [7:1][7:0]  timeout,
  // ZQ comparators and replica
  input  logic             zq_comp_pu, zq_comp_pd,
  output logic             zq_clk, zq_swap,
  output logic [6:0]       zq_pu_code, zq_pd_code,
  output logic             zq_load,
  output logic [6:0]       zq_pu, zq_pd,
  // read training
  output logic             train_start, check_start, abort,
  input  logic [2:0]       train_step,
  input  logic             train_finished, train_failed,
  input  logic [1:0]       train_cause,
  // status
  output logic             busy, done, fail,
  output logic [2:0]       step,
  output logic [1:0]       cause
);

  typedef enum logic [1:0] {IDLE, ZQ, TRAIN} state_t;
  state_t state;

  logic zq_start, zq_done, zq_fail;
  /* verilator lint_off UNUSEDSIGNAL */
  logic zq_busy;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [TIMEOUT_UNIT_LOG2-1:0] prescale;
  logic [7:0] units;
  logic [2:0] timed_step;
  logic       expired;

  zq_cal u_zq_cal (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (zq_start),
    .comp_pu    (zq_comp_pu),
    .comp_pd    (zq_comp_pd),
    .comp_clk   (zq_clk),
    .swap       (zq_swap),
    .zq_pu_code (zq_pu_code),
    .zq_pd_code (zq_pd_code),
    .pu_code    (zq_pu),
    .pd_code    (zq_pd),
    .busy       (zq_busy),
    .done       (zq_done),
    .fail       (zq_fail)
  );

  // Time the present step, restarting at every step change
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prescale <= '0;
      units <= '0;
      timed_step <= STEP_IDLE;
    end else if (step != timed_step || state == IDLE) begin
      prescale <= '0;
      units <= '0;
      timed_step <= step;
    end else begin
      prescale <= prescale + 1'b1;
      if (&prescale && !expired) units <= units + 8'd1;
    end

  assign expired = (step != STEP_IDLE) && (step == timed_step) && (units >= timeout[step]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      step <= STEP_IDLE;
      cause <= CAUSE_NONE;
      zq_start <= 1'b0;
      zq_load <= 1'b0;
      train_start <= 1'b0;
      check_start <= 1'b0;
      abort <= 1'b0;
    end else begin
      zq_start <= 1'b0;
      zq_load <= 1'b0;
      train_start <= 1'b0;
      check_start <= 1'b0;
      abort <= 1'b0;
      case (state)
        IDLE:
          if (start || check) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            cause <= CAUSE_NONE;
            if (start) begin
              state <= ZQ;
              step <= STEP_ZQ;
              zq_start <= 1'b1;
            end else begin
              state <= TRAIN;
              step <= STEP_CHECK;
              check_start <= 1'b1;
            end
          end

        ZQ:
          if (zq_fail) begin
            state <= IDLE;
            busy <= 1'b0;
            fail <= 1'b1;
            cause <= CAUSE_SEARCH;
          end else if (zq_done) begin
            state <= TRAIN;
            zq_load <= 1'b1;
            train_start <= 1'b1;
            step <= STEP_DQS;
          end else if (expired) begin
            state <= IDLE;
            busy <= 1'b0;
            fail <= 1'b1;
            cause <= CAUSE_TIMEOUT;
          end

        TRAIN:
          if (train_failed) begin
            state <= IDLE;
            busy <= 1'b0;
            fail <= 1'b1;
            cause <= train_cause;
          end else if (train_finished) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
          end else if (expired) begin
            state <= IDLE;
            busy <= 1'b0;
            fail <= 1'b1;
            cause <= CAUSE_TIMEOUT;
            abort <= 1'b1;
          end else if (!train_start && !check_start) begin
            step <= train_step;
          end

        default: state <= IDLE;
      endcase
    end

endmodule

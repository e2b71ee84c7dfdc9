// ZQ calibration
module zq_cal #(parameter int SETTLE = 16) (
  input  logic       clk, rst_n,
  input  logic       start,
  input  logic       comp_pu,
  input  logic       comp_pd,
  output logic       comp_clk,
  output logic       swap,
  output logic [6:0] zq_pu_code,
  output logic [6:0] zq_pd_code,
  output logic [6:0] pu_code,
  output logic [6:0] pd_code,
  output logic       busy, done, fail
);

  localparam int COUNT_BITS = $clog2(SETTLE + 1);
  localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(SETTLE - 1);
  localparam logic [6:0] MID_CODE = 7'd64;

  typedef enum logic [1:0] {IDLE, SETTLING, STROBE, SAMPLE} state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  pd_side;
  logic [2:0]            bit_index;
  logic [5:0]            kept;
  logic [5:0]            swap_off_code;
  logic [6:0]            pu_found;

  logic [5:0] trial, decided, result, next_trial, first_trial;
  logic [6:0] sum;
  logic       stronger, last_bit, at_rail;

  // Decide the current bit
  // The swap-on search runs on the complement of the code, so it settles on the weakest code that is
  // stronger than the target while the swap-off search settles on the strongest code that is weaker.
  // Their sum then rounds to the nearest half step instead of truncating by up to a whole step.
  assign trial       = kept | (6'd1 << bit_index);
  assign stronger    = pd_side ? !comp_pd : comp_pu;
  assign decided     = (stronger == swap) ? trial : kept;
  assign result      = swap ? ~decided : decided;
  assign next_trial  = decided | (6'd1 << (bit_index - 3'd1));
  assign first_trial = 6'b100000;
  assign last_bit    = bit_index == 3'd0;
  assign at_rail     = result == 6'd0 || result == 6'd63;
  assign sum         = {1'b0, swap_off_code} + {1'b0, result};

  // Step through both searches of each side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      pd_side <= 1'b0;
      bit_index <= 3'd5;
      kept <= 6'd0;
      swap_off_code <= 6'd0;
      pu_found <= 7'd0;
      comp_clk <= 1'b0;
      swap <= 1'b0;
      zq_pu_code <= 7'd0;
      zq_pd_code <= 7'd0;
      pu_code <= MID_CODE;
      pd_code <= MID_CODE;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state <= SETTLING;
            count <= '0;
            pd_side <= 1'b0;
            swap <= 1'b0;
            bit_index <= 3'd5;
            kept <= 6'd0;
            zq_pu_code <= {first_trial, 1'b0};
            zq_pd_code <= 7'd0;
            busy <= 1'b1;
          end

        SETTLING:
          if (count == LAST_COUNT) begin
            state <= STROBE;
            comp_clk <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        STROBE: begin
          state <= SAMPLE;
          comp_clk <= 1'b0;
        end

        // Take the decision one clock after the strobe falls
        SAMPLE: begin
          state <= SETTLING;
          count <= '0;
          if (!last_bit) begin
            kept <= decided;
            bit_index <= bit_index - 3'd1;
            if (pd_side) zq_pd_code <= {swap ? ~next_trial : next_trial, 1'b0};
            else zq_pu_code <= {swap ? ~next_trial : next_trial, 1'b0};
          end else if (at_rail) begin
            state <= IDLE;
            swap <= 1'b0;
            zq_pu_code <= 7'd0;
            zq_pd_code <= 7'd0;
            busy <= 1'b0;
            done <= 1'b1;
            fail <= 1'b1;
          end else if (!swap) begin
            swap_off_code <= result;
            swap <= 1'b1;
            kept <= 6'd0;
            bit_index <= 3'd5;
            if (pd_side) zq_pd_code <= {~first_trial, 1'b0};
            else zq_pu_code <= {~first_trial, 1'b0};
          end else if (!pd_side) begin
            pu_found <= sum;
            pd_side <= 1'b1;
            swap <= 1'b0;
            kept <= 6'd0;
            bit_index <= 3'd5;
            zq_pu_code <= sum;
            zq_pd_code <= {first_trial, 1'b0};
          end else begin
            state <= IDLE;
            swap <= 1'b0;
            pu_code <= pu_found;
            pd_code <= sum;
            zq_pu_code <= 7'd0;
            zq_pd_code <= 7'd0;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule

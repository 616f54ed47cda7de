// spotnoise trim search

module trim_search #(
  parameter int SETTLE_CYCLES   = 1000,  // clock cycles from an EN or CODE change to the request
  parameter int POWER_WIDTH     = 24,
  parameter int TARGET_WIDTH    = 16,
  parameter int TARGET_FRACTION = 8
) (
  input  logic                    clk,
  input  logic                    rst_n,

  // tester side
  input  logic                    start,
  input  logic [TARGET_WIDTH-1:0] target,
  output logic                    request,
  input  logic                    reply_valid,
  input  logic [POWER_WIDTH-1:0]  power,

  // macro pins
  output logic                    en,
  output logic [4:0]              code,

  // result
  output logic                    busy,
  output logic                    done,
  output logic                    found,
  output logic                    over_range,
  output logic                    not_found
);

  localparam int PRODUCT_WIDTH = POWER_WIDTH + TARGET_WIDTH;
  localparam int SETTLE_WIDTH  = $clog2(SETTLE_CYCLES + 1);
  localparam int STEP_WIDTH    = $clog2(TARGET_WIDTH + 1);

  typedef enum logic [2:0] {IDLE, SETTLE, WAIT_REPLY, MULTIPLY, COMPARE, FINISHED} state_t;

  state_t                    state;
  logic [SETTLE_WIDTH-1:0]   settle_count;
  logic [STEP_WIDTH-1:0]     step;
  logic [TARGET_WIDTH-1:0]   target_held;
  logic [TARGET_WIDTH-1:0]   multiplier;
  logic [POWER_WIDTH-1:0]    cold_power;
  logic [POWER_WIDTH-1:0]    hot_power;
  logic [PRODUCT_WIDTH-1:0]  product;
  logic [PRODUCT_WIDTH-1:0]  hot_scaled;
  logic                      met;

  // ratio against the target without a divider, the target's fraction moved onto hot
  assign hot_scaled = PRODUCT_WIDTH'(hot_power) << TARGET_FRACTION;
  assign met        = hot_scaled >= product;

  assign busy = state != IDLE && state != FINISHED;
  assign done = state == FINISHED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= '0;
      step         <= '0;
      target_held  <= '0;
      multiplier   <= '0;
      cold_power   <= '0;
      hot_power    <= '0;
      product      <= '0;
      request      <= 1'b0;
      en           <= 1'b0;
      code         <= '0;
      found        <= 1'b0;
      over_range   <= 1'b0;
      not_found    <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED: begin
          // start at code 0, cold
          if (start) begin
            target_held  <= target;
            code         <= '0;
            en           <= 1'b0;
            found        <= 1'b0;
            over_range   <= 1'b0;
            not_found    <= 1'b0;
            settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
            state        <= SETTLE;
          end
        end

        SETTLE: begin
          // request once EN and CODE have settled
          if (settle_count == 0) begin
            request <= 1'b1;
            state   <= WAIT_REPLY;
          end else begin
            settle_count <= settle_count - 1'b1;
          end
        end

        WAIT_REPLY: begin
          // take the one reply, cold first, then hot
          if (reply_valid) begin
            request <= 1'b0;
            if (!en) begin
              cold_power   <= power;
              en           <= 1'b1;
              settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
              state        <= SETTLE;
            end else begin
              hot_power  <= power;
              product    <= '0;
              multiplier <= target_held;
              step       <= STEP_WIDTH'(TARGET_WIDTH);
              state      <= MULTIPLY;
            end
          end
        end

        MULTIPLY: begin
          // shift and add target x cold, most significant bit first
          if (step == 0) begin
            state <= COMPARE;
          end else begin
            product    <= (product << 1) + (multiplier[TARGET_WIDTH-1] ? PRODUCT_WIDTH'(cold_power) : '0);
            multiplier <= multiplier << 1;
            step       <= step - 1'b1;
          end
        end

        COMPARE: begin
          // stop at the first code that meets the target, or after code 31
          if (met || code == 5'd31) begin
            en         <= 1'b0;
            found      <= met && code != 0;
            over_range <= met && code == 0;
            not_found  <= !met;
            state      <= FINISHED;
          end else begin
            code         <= code + 1'b1;
            en           <= 1'b0;
            settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES - 1);
            state        <= SETTLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule

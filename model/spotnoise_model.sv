// spotnoise real-number model

module spotnoise_model #(parameter real TEMP_C = 27.0) (
  input  logic       en,
  input  logic [4:0] code,
  output real        t_hot_k,   // delivered into 50 ohm at 150 GHz, EN high, at this code
  output real        t_cold_k,  // the same with EN low
  output real        t_out_k    // t_hot_k or t_cold_k, following en
);

  `include "spotnoise_model_params.svh"

  localparam real KELVIN = 273.15;

  // output block segment that holds alpha, the end segments outside the grid
  function automatic int segment_at(input real alpha);
    int point;
    point = 0;
    while (point < OUTPUT_POINTS - 2 && alpha > output_alpha(point + 1))
      point++;
    return point;
  endfunction

  // between two simulated points, geometric in log alpha
  function automatic real between(input real low, input real high, input real share);
    return $exp($ln(low) + share * ($ln(high) - $ln(low)));
  endfunction

  // delivered noise temperature at a code, hot or cold
  function automatic real delivered_k(input logic [4:0] code, input bit hot);
    int  point;
    real alpha, share, scale, stage2_k, gain, noise_k;
    if ($isunknown(code))
      return 0.0;
    alpha = alpha_at_code(code);
    point = segment_at(alpha);
    share = $ln(alpha / output_alpha(point)) / $ln(output_alpha(point + 1) / output_alpha(point));

    // the termination and the output block's own noise follow the die temperature
    scale = (TEMP_C + KELVIN) / (PARAMETER_TEMP_C + KELVIN);

    // available noise temperature behind stages 1 and 2
    stage2_k = STAGE2_GAIN * (STAGE1_GAIN * (TEMP_C + KELVIN + STAGE1_NOISE_K) + STAGE2_NOISE_K);

    // into 50 ohm through the output block at this alpha
    if (hot) begin
      gain = between(output_gain_hot(point), output_gain_hot(point + 1), share);
      noise_k = between(output_noise_hot_k(point), output_noise_hot_k(point + 1), share);
    end else begin
      gain = between(output_gain_cold(point), output_gain_cold(point + 1), share);
      noise_k = between(output_noise_cold_k(point), output_noise_cold_k(point + 1), share);
    end
    return gain * stage2_k + noise_k * scale;
  endfunction

  assign t_hot_k  = delivered_k(code, 1'b1);
  assign t_cold_k = delivered_k(code, 1'b0);
  assign t_out_k  = en === 1'b1 ? t_hot_k : en === 1'b0 ? t_cold_k : 0.0;

endmodule

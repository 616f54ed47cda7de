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

  // stage 2 against alpha, interpolated in log alpha between the simulated points
  function automatic real stage2_at(input real alpha, input bit noise);
    int  point;
    real share, low, high;
    point = 0;
    while (point < STAGE2_POINTS - 2 && alpha > stage2_alpha(point + 1))
      point++;
    share = $ln(alpha / stage2_alpha(point)) / $ln(stage2_alpha(point + 1) / stage2_alpha(point));
    low = noise ? stage2_noise_k(point) : stage2_gain(point);
    high = noise ? stage2_noise_k(point + 1) : stage2_gain(point + 1);
    return $exp($ln(low) + share * ($ln(high) - $ln(low)));
  endfunction

  // delivered noise temperature at a code, hot or cold
  function automatic real delivered_k(input logic [4:0] code, input bit hot);
    real alpha, scale, stage1_k, stage2_k;
    if ($isunknown(code))
      return 0.0;
    alpha = alpha_at_code(code);

    // the termination and the output block's own noise follow the die temperature
    scale = (TEMP_C + KELVIN) / (PARAMETER_TEMP_C + KELVIN);

    // available noise temperature behind each stage
    stage1_k = STAGE1_GAIN * (TEMP_C + KELVIN + STAGE1_NOISE_K);
    stage2_k = stage2_at(alpha, 1'b0) * (stage1_k + stage2_at(alpha, 1'b1));

    // into 50 ohm through the output block
    if (hot)
      return OUTPUT_GAIN_HOT * stage2_k + OUTPUT_NOISE_HOT_K * scale;
    return OUTPUT_GAIN_COLD * stage2_k + OUTPUT_NOISE_COLD_K * scale;
  endfunction

  assign t_hot_k  = delivered_k(code, 1'b1);
  assign t_cold_k = delivered_k(code, 1'b0);
  assign t_out_k  = en === 1'b1 ? t_hot_k : en === 1'b0 ? t_cold_k : 0.0;

endmodule

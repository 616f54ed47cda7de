// spotnoise model table

module spotnoise_model_tb;

  parameter real TEMP_C = 27.0;

  logic       en;
  logic [4:0] code;
  real        t_hot_k, t_cold_k, t_out_k;

  spotnoise_model #(.TEMP_C(TEMP_C)) model (.en, .code, .t_hot_k, .t_cold_k, .t_out_k);

  // print both states at every code, checking t_out_k against both
  initial begin
    $display("model_result parameter_temp_c = %.6f", model.PARAMETER_TEMP_C);
    for (int value = 0; value < 32; value++) begin
      code = value[4:0];
      en = 1'b1;
      #1;
      if (t_out_k != t_hot_k) $fatal(1, "t_out_k %g differs from t_hot_k %g at code %0d", t_out_k, t_hot_k, value);
      en = 1'b0;
      #1;
      if (t_out_k != t_cold_k) $fatal(1, "t_out_k %g differs from t_cold_k %g at code %0d", t_out_k, t_cold_k, value);
      $display("model_result hot_%02d = %.9e", value, t_hot_k);
      $display("model_result cold_%02d = %.9e", value, t_cold_k);
    end
    $finish;
  end

endmodule

// model parameters at tt (27 C), written by benches/model.py in `signoff sim signoff/spotnoise.toml model --corner tt --samples 0`
localparam real PARAMETER_TEMP_C = 27.0;
localparam real STAGE1_GAIN = 6.80758602;
localparam real STAGE1_NOISE_K = 1267.70859;
localparam real OUTPUT_GAIN_HOT = 0.6817989;
localparam real OUTPUT_NOISE_HOT_K = 1463.46568;
localparam real OUTPUT_GAIN_COLD = 1.20404539e-05;
localparam real OUTPUT_NOISE_COLD_K = 292.492189;
localparam int STAGE2_POINTS = 13;

function automatic real alpha_at_code(input logic [4:0] code);
  case (code)
    5'd0: return 0.21178759;
    5'd1: return 0.221777238;
    5'd2: return 0.234254829;
    5'd3: return 0.246723936;
    5'd4: return 0.259186073;
    5'd5: return 0.27413087;
    5'd6: return 0.28906508;
    5'd7: return 0.306477802;
    5'd8: return 0.323879573;
    5'd9: return 0.343756531;
    5'd10: return 0.363619468;
    5'd11: return 0.385955837;
    5'd12: return 0.408281884;
    5'd13: return 0.435558017;
    5'd14: return 0.462822989;
    5'd15: return 0.492563377;
    5'd16: return 0.522304091;
    5'd17: return 0.557002233;
    5'd18: return 0.589234931;
    5'd19: return 0.626445315;
    5'd20: return 0.661202158;
    5'd21: return 0.698481926;
    5'd22: return 0.733321066;
    5'd23: return 0.768214352;
    5'd24: return 0.800671101;
    5'd25: return 0.830687993;
    5'd26: return 0.858258689;
    5'd27: return 0.885890487;
    5'd28: return 0.906031131;
    5'd29: return 0.926214597;
    5'd30: return 0.948980014;
    5'd31: return 0.969283293;
    default: return 0.0;
  endcase
endfunction

function automatic real stage2_alpha(input int point);
  case (point)
    0: return 0.18;
    1: return 0.207476731;
    2: return 0.239147743;
    3: return 0.275653288;
    4: return 0.31773135;
    5: return 0.366232565;
    6: return 0.422137418;
    7: return 0.486576064;
    8: return 0.560851172;
    9: return 0.646464264;
    10: return 0.745146066;
    11: return 0.858891498;
    12: return 0.99;
    default: return 0.0;
  endcase
endfunction

function automatic real stage2_gain(input int point);
  case (point)
    0: return 0.26749078;
    1: return 0.321376084;
    2: return 0.382306103;
    3: return 0.450690018;
    4: return 0.527192412;
    5: return 0.612972838;
    6: return 0.710241679;
    7: return 0.823188266;
    8: return 0.960027885;
    9: return 1.13806742;
    10: return 1.39862638;
    11: return 1.86380549;
    12: return 3.06329754;
    default: return 0.0;
  endcase
endfunction

function automatic real stage2_noise_k(input int point);
  case (point)
    0: return 7700.19382;
    1: return 7206.3948;
    2: return 6773.7707;
    3: return 6384.03303;
    4: return 6020.98462;
    5: return 5670.01425;
    6: return 5316.34443;
    7: return 4944.18584;
    8: return 4535.23008;
    9: return 4067.27113;
    10: return 3514.86422;
    11: return 2864.1432;
    12: return 2200.77796;
    default: return 0.0;
  endcase
endfunction

// source impedances at 150 GHz: stage 1 9.963-0.08862j ohm, stage 2 20.63-10.5j ohm, output block 10.66-4.93j ohm

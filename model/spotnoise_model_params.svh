// model parameters at tt (27 C), written by benches/model.py in `signoff sim signoff/spotnoise.toml model --corner tt --samples 0`
localparam real PARAMETER_TEMP_C = 27.0;
localparam real STAGE1_GAIN = 6.80860478;
localparam real STAGE1_NOISE_K = 1267.6822;
localparam real OUTPUT_GAIN_HOT = 0.681839439;
localparam real OUTPUT_NOISE_HOT_K = 1463.4948;
localparam real OUTPUT_GAIN_COLD = 1.20408568e-05;
localparam real OUTPUT_NOISE_COLD_K = 292.492189;
localparam int STAGE2_POINTS = 13;

function automatic real alpha_at_code(input logic [4:0] code);
  case (code)
    5'd0: return 0.21178759;
    5'd1: return 0.221779196;
    5'd2: return 0.234254829;
    5'd3: return 0.246723936;
    5'd4: return 0.259186073;
    5'd5: return 0.27413087;
    5'd6: return 0.28906508;
    5'd7: return 0.306477802;
    5'd8: return 0.323879573;
    5'd9: return 0.343761633;
    5'd10: return 0.363619468;
    5'd11: return 0.385955837;
    5'd12: return 0.408281884;
    5'd13: return 0.435558017;
    5'd14: return 0.462822989;
    5'd15: return 0.492563377;
    5'd16: return 0.522304091;
    5'd17: return 0.557004458;
    5'd18: return 0.589229901;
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
    0: return 0.267619865;
    1: return 0.321514103;
    2: return 0.382452923;
    3: return 0.450847869;
    4: return 0.527350406;
    5: return 0.613132449;
    6: return 0.710408621;
    7: return 0.823358915;
    8: return 0.960197182;
    9: return 1.13823845;
    10: return 1.3987978;
    11: return 1.86400434;
    12: return 3.06386812;
    default: return 0.0;
  endcase
endfunction

function automatic real stage2_noise_k(input int point);
  case (point)
    0: return 7698.75014;
    1: return 7205.27699;
    2: return 6772.90233;
    3: return 6383.28774;
    4: return 6020.44793;
    5: return 5669.58644;
    6: return 5316.00578;
    7: return 4943.90762;
    8: return 4535.03273;
    9: return 4067.18204;
    10: return 3514.8304;
    11: return 2864.11678;
    12: return 2200.61399;
    default: return 0.0;
  endcase
endfunction

// source impedances at 150 GHz: stage 1 9.963-0.08862j ohm, stage 2 20.63-10.5j ohm, output block 10.66-4.93j ohm

// trim search testbench

`timescale 1ns / 1ps

module trim_search_tb;

  localparam int    SETTLE_CYCLES = 1000;
  localparam real   PERIOD_NS     = 10.0;
  localparam real   ENR_TARGET    = 59.566;   // 17.75 dB
  localparam real   WORD_PER_K    = 16.0;
  localparam int    WORD_MAX      = (1 << 24) - 1;
  localparam real   TOLERANCE     = 0.005;    // relative, on the ratio, for the real-number check
  localparam int    SEARCH_CYCLES = 4_000_000;
  localparam int    TEMPERATURES  = 3;

  // clock and reset
  logic clk = 1'b0;
  logic rst_n;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // search under test
  logic        start;
  logic [15:0] target;
  logic        request;
  logic        reply_valid;
  logic [23:0] power;
  logic        en;
  logic [4:0]  code;
  logic        busy, done, found, over_range, not_found;

  trim_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk, .rst_n, .start, .target, .request, .reply_valid, .power,
    .en, .code, .busy, .done, .found, .over_range, .not_found
  );

  // models at three die temperatures, one set on the search's pins, one for look-ups
  real  die_temp_c [0:TEMPERATURES-1];
  real  live_out_k [0:TEMPERATURES-1];
  real  probe_hot_k [0:TEMPERATURES-1];
  real  probe_cold_k [0:TEMPERATURES-1];
  real  unused_hot_k [0:TEMPERATURES-1];
  real  unused_cold_k [0:TEMPERATURES-1];
  real  unused_out_k [0:TEMPERATURES-1];
  logic [4:0] probe_code;

  spotnoise_model #(.TEMP_C(27.0)) live_27 (
    .en, .code, .t_hot_k(unused_hot_k[0]), .t_cold_k(unused_cold_k[0]), .t_out_k(live_out_k[0]));
  spotnoise_model #(.TEMP_C(-40.0)) live_m40 (
    .en, .code, .t_hot_k(unused_hot_k[1]), .t_cold_k(unused_cold_k[1]), .t_out_k(live_out_k[1]));
  spotnoise_model #(.TEMP_C(85.0)) live_85 (
    .en, .code, .t_hot_k(unused_hot_k[2]), .t_cold_k(unused_cold_k[2]), .t_out_k(live_out_k[2]));

  spotnoise_model #(.TEMP_C(27.0)) probe_27 (
    .en(1'b1), .code(probe_code), .t_hot_k(probe_hot_k[0]), .t_cold_k(probe_cold_k[0]), .t_out_k(unused_out_k[0]));
  spotnoise_model #(.TEMP_C(-40.0)) probe_m40 (
    .en(1'b1), .code(probe_code), .t_hot_k(probe_hot_k[1]), .t_cold_k(probe_cold_k[1]), .t_out_k(unused_out_k[1]));
  spotnoise_model #(.TEMP_C(85.0)) probe_85 (
    .en(1'b1), .code(probe_code), .t_hot_k(probe_hot_k[2]), .t_cold_k(probe_cold_k[2]), .t_out_k(unused_out_k[2]));

  real model_hot_k [0:TEMPERATURES-1][0:31];
  real model_cold_k [0:TEMPERATURES-1][0:31];

  // test state
  int  failures = 0;
  int  unknown_outputs = 0;
  bit  reset_seen = 1'b0;
  string case_name = "power-up";

  // tester settings of the running case
  int  temperature = 0;
  real receiver_k = 0.0;
  bit  receiver_removed = 1'b1;
  real noise_rms = 0.0;
  int  latency_min = 4;
  int  latency_max = 4;
  real hot_factor [0:31];
  int  seed = 1;

  // words the tester returned in the running case
  int  cold_word [0:31];
  int  hot_word [0:31];
  int  requests = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endtask

  // tester: average from the request to the reply, then add and remove the receiver's noise
  real  average_sum = 0.0;
  int   average_count = 0;
  int   wait_left = 0;
  bit   measuring = 1'b0;
  logic request_seen = 1'b0;

  function automatic int to_word(input real temperature_k);
    real word;
    word = temperature_k * WORD_PER_K;
    if (word < 0.0) return 0;
    if (word > WORD_MAX) return WORD_MAX;
    return $rtoi(word + 0.5);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reply_valid  <= 1'b0;
      power        <= '0;
      measuring     = 1'b0;
      request_seen  = 1'b0;
    end else begin
      reply_valid <= 1'b0;

      // start averaging on a new request, and drop one that was withdrawn
      if (request && !request_seen) begin
        measuring     = 1'b1;
        average_sum   = 0.0;
        average_count = 0;
        wait_left     = latency_min;
        if (latency_max > latency_min)
          wait_left = wait_left + $unsigned($random(seed)) % (latency_max - latency_min + 1);
      end
      if (!request) measuring = 1'b0;
      request_seen = request;

      // reply once the latency has run out
      if (measuring) begin
        average_sum   = average_sum + live_out_k[temperature] * (en ? hot_factor[code] : 1.0);
        average_count = average_count + 1;
        if (wait_left <= 1) begin
          real measured;
          int  word;
          measured = average_sum / average_count + receiver_k;
          if (noise_rms > 0.0)
            measured = measured * (1.0 + noise_rms * $dist_normal(seed, 0, 1_000_000) / 1.0e6);
          if (receiver_removed) measured = measured - receiver_k;
          word = to_word(measured);
          if (en) hot_word[code] = word;
          else cold_word[code] = word;
          requests     = requests + 1;
          reply_valid <= 1'b1;
          power       <= word[23:0];
          measuring     = 1'b0;
        end else begin
          wait_left = wait_left - 1;
        end
      end
    end
  end

  // monitor: unknown outputs, and EN and CODE held from a request to its reply
  logic       last_request = 1'b0;
  logic       last_en = 1'b0;
  logic [4:0] last_code = '0;
  logic       last_reply = 1'b0;
  int         stable_cycles = 0;
  int         next_code = 0;
  logic       next_en = 1'b0;

  function automatic bit known(input logic [15:0] value);
    return ^value !== 1'bx;
  endfunction

  always @(posedge clk) begin
    if (reset_seen) begin
      if (!known({request, en, code, busy, done, found, over_range, not_found})) begin
        unknown_outputs++;
        if (unknown_outputs <= 5)
          $display("UNKNOWN %s: request %b en %b code %b busy %b done %b found %b over_range %b not_found %b",
                   case_name, request, en, code, busy, done, found, over_range, not_found);
      end
    end

    if (rst_n === 1'b1) begin
      // expect code 0, cold, after a start
      if (start === 1'b1 && busy !== 1'b1) begin
        next_code = 0;
        next_en   = 1'b0;
      end

      // count the cycles that EN and CODE have held
      if (en !== last_en || code !== last_code) stable_cycles = 1;
      else stable_cycles = stable_cycles + 1;

      if (request && (en !== last_en || code !== last_code))
        fail($sformatf("EN or CODE moved during a request (code %0d to %0d, en %b to %b)",
                       last_code, code, last_en, en));

      if (request && !last_request) begin
        if (stable_cycles <= SETTLE_CYCLES)
          fail($sformatf("request after %0d settled cycles, %0d needed", stable_cycles - 1, SETTLE_CYCLES));
        if (code !== next_code[4:0] || en !== next_en)
          fail($sformatf("request at code %0d en %b, expected code %0d en %b", code, en, next_code, next_en));
        if (en) next_code = next_code + 1;
        next_en = !en;
      end

      if (last_reply && request)
        fail("request still high after its reply");
      if (last_request && !request && !last_reply)
        fail("request withdrawn before its reply");
    end else begin
      stable_cycles = 0;
      next_code = 0;
      next_en = 1'b0;
    end

    last_request = request;
    last_en      = en;
    last_code    = code;
    last_reply   = reply_valid;
  end

  // look-ups in the model
  task automatic read_models;
    for (int c = 0; c < 32; c++) begin
      probe_code = c[4:0];
      #1;
      for (int t = 0; t < TEMPERATURES; t++) begin
        model_hot_k[t][c]  = probe_hot_k[t];
        model_cold_k[t][c] = probe_cold_k[t];
      end
    end
  endtask

  function automatic real ratio_of(input int t, input int c, input real left_in_k);
    return (model_hot_k[t][c] * hot_factor[c] + left_in_k) / (model_cold_k[t][c] + left_in_k);
  endfunction

  function automatic real enr_db(input real hot_k);
    return 10.0 * $log10((hot_k - 290.0) / 290.0);
  endfunction

  // target for the die temperature, from T_cold at the model's own trimmed code
  function automatic real target_for(input int t);
    int trimmed;
    trimmed = 31;
    for (int c = 31; c >= 0; c--)
      if ((model_hot_k[t][c] - 290.0) / 290.0 >= ENR_TARGET) trimmed = c;
    return 1.0 + ENR_TARGET * 290.0 / model_cold_k[t][trimmed];
  endfunction

  function automatic logic [15:0] to_fixed(input real value);
    if (value >= 255.99) return 16'hffff;
    return $rtoi(value * 256.0 + 0.5);
  endfunction

  // settings of one case
  task automatic set_tester(input int t, input real rx_k, input bit removed, input real rms,
                            input int min_latency, input int max_latency);
    temperature      = t;
    receiver_k       = rx_k;
    receiver_removed = removed;
    noise_rms        = rms;
    latency_min      = min_latency;
    latency_max      = max_latency;
    for (int c = 0; c < 32; c++) hot_factor[c] = 1.0;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    requests  = 0;
    for (int c = 0; c < 32; c++) begin
      cold_word[c] = -1;
      hot_word[c]  = -1;
    end
    $display("case %s", name);
  endtask

  task automatic pulse_start(input logic [15:0] target_fixed);
    @(negedge clk);
    target = target_fixed;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    target = 16'hxxxx;
  endtask

  // run a search to its end and check it three ways
  task automatic check_search(input logic [15:0] target_fixed, input int expected_code,
                              input int expected_flag);
    int cycles;
    cycles = 0;
    while (!(done === 1'b1) && cycles < SEARCH_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk);
    if (done !== 1'b1) fail($sformatf("no result after %0d cycles", cycles));
    else judge_search(target_fixed, expected_code, expected_flag, cycles);
  endtask

  task automatic judge_search(input logic [15:0] target_fixed, input int expected_code,
                              input int expected_flag, input int cycles);
    int  word_code;
    int  word_flag;
    int  real_code;
    int  real_flag;
    int  flag;
    real target_real;
    real left_in_k;
    string outcome;

    // flags, 0 found, 1 over-range, 2 not found
    flag = found ? 0 : over_range ? 1 : 2;
    if (found + over_range + not_found != 1 || busy !== 1'b0 || en !== 1'b0)
      fail($sformatf("result flags found %b over_range %b not_found %b busy %b en %b",
                     found, over_range, not_found, busy, en));

    // against the words that the tester returned
    word_code = 31;
    word_flag = 2;
    for (int c = 31; c >= 0; c--)
      if (cold_word[c] >= 0 && hot_word[c] >= 0 &&
          longint'(hot_word[c]) * 256 >= longint'(target_fixed) * longint'(cold_word[c])) begin
        word_code = c;
        word_flag = c == 0 ? 1 : 0;
      end
    if (code != word_code || flag != word_flag)
      fail($sformatf("code %0d flag %0d, the returned words give code %0d flag %0d",
                     code, flag, word_code, word_flag));
    if (requests != 2 * (code + 1))
      fail($sformatf("%0d requests for a search that stopped at code %0d", requests, code));

    // against the model, within the tolerance
    target_real = target_fixed / 256.0;
    left_in_k   = receiver_removed ? 0.0 : receiver_k;
    real_code = 31;
    real_flag = 2;
    for (int c = 31; c >= 0; c--)
      if (ratio_of(temperature, c, left_in_k) >= target_real) begin
        real_code = c;
        real_flag = c == 0 ? 1 : 0;
      end
    if (code != real_code || flag != real_flag) begin
      bit excused;
      excused = flag == 2 || ratio_of(temperature, code, left_in_k) >= target_real * (1.0 - TOLERANCE);
      for (int c = 0; c < (flag == 2 ? 32 : code); c++)
        if (ratio_of(temperature, c, left_in_k) >= target_real * (1.0 + TOLERANCE)) excused = 0;
      if (!excused)
        fail($sformatf("code %0d flag %0d, the model gives code %0d flag %0d", code, flag, real_code, real_flag));
    end

    // against what the case was built for
    if (expected_code >= 0 && (code != expected_code || flag != expected_flag))
      fail($sformatf("code %0d flag %0d, the case was built for code %0d flag %0d",
                     code, flag, expected_code, expected_flag));

    outcome = flag == 0 ? "found" : flag == 1 ? "over-range" : "not found";
    $display("  code %0d, %0s, target %.3f, ratio there %.3f, ENR %.2f dB at %.0f C, %0d requests, %0d cycles",
             code, outcome, target_real,
             ratio_of(temperature, code, left_in_k), enr_db(model_hot_k[temperature][code] * hot_factor[code]),
             die_temp_c[temperature], requests, cycles);
  endtask

  // first code that meets a target in the model, -1 for none
  function automatic int model_code(input int t, input real target_real);
    int first;
    first = -1;
    for (int c = 31; c >= 0; c--)
      if (ratio_of(t, c, 0.0) >= target_real) first = c;
    return first;
  endfunction

  task automatic run_case(input string name, input real target_real, input int expected_code,
                          input int expected_flag);
    logic [15:0] target_fixed;
    begin_case(name);
    target_fixed = to_fixed(target_real);
    pulse_start(target_fixed);
    check_search(target_fixed, expected_code, expected_flag);
  endtask

  // hold outputs at their reset values
  task automatic check_reset_values(input string when);
    if (!known({request, en, code, busy, done, found, over_range, not_found})) begin
      fail($sformatf("unknown output %s", when));
    end else if ({request, en, code, busy, done, found, over_range, not_found} !== '0) begin
      fail($sformatf("outputs not at reset values %s: request %b en %b code %0d busy %b done %b flags %b%b%b",
                     when, request, en, code, busy, done, found, over_range, not_found));
    end
  endtask

  initial begin
    real nominal_target;
    real highest;
    int  nominal_code;
    int  cycles;

    die_temp_c[0] = 27.0;
    die_temp_c[1] = -40.0;
    die_temp_c[2] = 85.0;

    // power up with every input unknown, then reset
    start       = 1'bx;
    target      = 16'hxxxx;
    rst_n       = 1'bx;
    probe_code  = '0;
    for (int c = 0; c < 32; c++) hot_factor[c] = 1.0;
    #3;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check_reset_values("in reset with unknown inputs");
    read_models();
    repeat (3) @(posedge clk);
    check_reset_values("after three clocks in reset");
    start = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1;
    check_reset_values("idle after reset");
    $display("reset test: %0d unknown output samples", unknown_outputs);

    // nominal search at 27 C
    set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
    nominal_target = target_for(0);
    nominal_code   = model_code(0, to_fixed(nominal_target) / 256.0);
    run_case("nominal at 27 C", nominal_target, nominal_code, nominal_code == 0 ? 1 : 0);

    // target met at code 0
    set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
    run_case("met at code 0", ratio_of(0, 0, 0.0) * 0.98, 0, 1);

    // target met only at code 31
    set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
    highest = 0.0;
    for (int c = 0; c < 31; c++) if (ratio_of(0, c, 0.0) > highest) highest = ratio_of(0, c, 0.0);
    if (ratio_of(0, 31, 0.0) <= highest * 1.01)
      fail("the model's ratio at code 31 does not stand 1 % above every lower code");
    run_case("met only at code 31", (highest + ratio_of(0, 31, 0.0)) / 2.0, 31, 0);

    // target never met
    set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
    highest = 0.0;
    for (int c = 0; c < 32; c++) if (ratio_of(0, c, 0.0) > highest) highest = ratio_of(0, c, 0.0);
    run_case("never met", highest * 1.05, 31, 2);

    // ratio not monotonic: an early code that meets the target stops the search
    if (nominal_code >= 2) begin
      set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
      hot_factor[nominal_code - 2] = 1.03 * nominal_target / ratio_of(0, nominal_code - 2, 0.0);
      run_case("not monotonic, early peak", nominal_target, nominal_code - 2, 0);
    end else begin
      fail("the nominal code is below 2, so the early-peak case cannot be built");
    end

    // ratio not monotonic: a dip at the nominal code moves the stop up
    if (nominal_code >= 0 && nominal_code < 31) begin
      set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
      hot_factor[nominal_code] = 0.97 * nominal_target / ratio_of(0, nominal_code, 0.0);
      run_case("not monotonic, dip", nominal_target, model_code(0, to_fixed(nominal_target) / 256.0),
               model_code(0, to_fixed(nominal_target) / 256.0) == 0 ? 1 : 0);
    end else begin
      fail("no nominal code below 31, so the dip case cannot be built");
    end

    // receiver noise of 2600 K added and removed on the tester, with averaging noise
    set_tester(0, 2600.0, 1'b1, 2.0e-5, 4, 40);
    seed = 11;
    run_case("receiver noise removed", nominal_target, nominal_code, nominal_code == 0 ? 1 : 0);

    // receiver noise left in the words, which lowers every ratio
    set_tester(0, 2600.0, 1'b0, 0.0, 4, 4);
    run_case("receiver noise left in", nominal_target, -1, 0);

    // late replies, up to 20000 cycles
    set_tester(0, 0.0, 1'b1, 0.0, 1, 20000);
    seed = 23;
    run_case("late replies", nominal_target, nominal_code, nominal_code == 0 ? 1 : 0);

    // target for the die temperature at -40 C and 85 C
    set_tester(1, 0.0, 1'b1, 0.0, 4, 4);
    run_case("die at -40 C", target_for(1), model_code(1, to_fixed(target_for(1)) / 256.0),
             model_code(1, to_fixed(target_for(1)) / 256.0) == 0 ? 1 : 0);
    set_tester(2, 0.0, 1'b1, 0.0, 4, 4);
    run_case("die at 85 C", target_for(2), model_code(2, to_fixed(target_for(2)) / 256.0),
             model_code(2, to_fixed(target_for(2)) / 256.0) == 0 ? 1 : 0);

    // reset while a reply is awaited at code 3, then search again
    set_tester(0, 0.0, 1'b1, 0.0, 200, 200);
    begin_case("reset during a request");
    pulse_start(to_fixed(nominal_target));
    cycles = 0;
    while (!(code === 5'd3 && request === 1'b1 && en === 1'b1) && cycles < 100_000) begin
      @(posedge clk);
      cycles++;
    end
    if (cycles >= 100_000) fail("no hot request at code 3");
    repeat (50) @(posedge clk);
    #2;
    rst_n = 1'b0;
    #1;
    check_reset_values("at once after reset during a request");
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (300) @(posedge clk);
    #1;
    check_reset_values("300 cycles after reset during a request");
    if (reply_valid === 1'b1) fail("the tester replied to a withdrawn request");
    run_case("search after the reset", nominal_target, nominal_code, nominal_code == 0 ? 1 : 0);

    // reset while settling, with start held high
    set_tester(0, 0.0, 1'b1, 0.0, 4, 4);
    begin_case("reset while settling");
    pulse_start(to_fixed(nominal_target));
    repeat (SETTLE_CYCLES / 2) @(posedge clk);
    #2;
    rst_n = 1'b0;
    start = 1'b1;
    #1;
    check_reset_values("at once after reset while settling");
    repeat (2) @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    rst_n = 1'b1;
    repeat (SETTLE_CYCLES + 10) @(posedge clk);
    #1;
    check_reset_values("idle after reset while settling");

    // figures
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module dl_cal_count_tb;

  localparam real REF_PERIOD = 25.0;
  localparam int BAND_WAIT = 48;

  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        div = 1'b0;
  logic        search = 1'b0;
  logic        dbl = 1'b0;
  logic [1:0]  window = 2'd0;
  logic [12:0] target = 13'd0;
  logic        band_in = 1'b0;
  logic [7:0]  code_in = 8'd0;
  logic        pwr_en;
  logic        vco_en;
  logic        dbl_en;
  logic        band;
  logic [7:0]  code;
  logic [12:0] count;
  logic        done;
  logic        stall;
  logic        miss;

  real div_period = 0.0;
  real div_phase = 0.0;
  int  failures = 0;
  int  reset_unknowns = 0;

  dl_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .search(search), .dbl(dbl),
    .window(window), .target(target), .band_in(band_in), .code_in(code_in),
    .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .count(count),
    .done(done), .stall(stall), .miss(miss)
  );

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // div source, held still while div_period is zero
  initial begin
    forever begin
      if (div_period > 0.0) begin
        #(div_period / 2.0) div = ~div;
      end else begin
        #1 div = div;
      end
    end
  end

  function automatic int window_cycles(input logic [1:0] select);
    case (select)
      2'd0:    return 8;
      2'd1:    return 64;
      2'd2:    return 512;
      default: return 2048;
    endcase
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic count_unknowns(input string when);
    int unknowns;
    unknowns = 0;
    if ($isunknown(pwr_en)) unknowns++;
    if ($isunknown(vco_en)) unknowns++;
    if ($isunknown(dbl_en)) unknowns++;
    if ($isunknown(band))   unknowns++;
    if ($isunknown(code))   unknowns++;
    if ($isunknown(count))  unknowns++;
    if ($isunknown(done))   unknowns++;
    if ($isunknown(stall))  unknowns++;
    if ($isunknown(miss))   unknowns++;
    if (unknowns != 0)
      $display("FAIL %0d unknown outputs %s", unknowns, when);
    reset_unknowns += unknowns;
  endtask

  task automatic apply_reset(input logic band_value, input logic [7:0] code_value,
                             input logic [1:0] window_value, input logic search_value);
    rst_n = 1'b0;
    band_in = band_value;
    code_in = code_value;
    window = window_value;
    search = search_value;
    #(REF_PERIOD * 1.3);
  endtask

  // one count from reset release to done, with a watchdog
  task automatic run_count(input string name, input real period_ns, input real phase_ns,
                           input logic [1:0] window_value, input logic search_value);
    int  cycles;
    int  limit;
    real expected;
    logic [7:0] code_expected;

    apply_reset(1'b0, 8'hA5, window_value, search_value);
    div = 1'b0;
    div_period = 0.0;
    count_unknowns({name, " in reset"});
    check(pwr_en === 1'b0 && vco_en === 1'b0 && dbl_en === 1'b0 && done === 1'b0 && stall === 1'b0 &&
          miss === 1'b0, {name, ": pwr_en, vco_en, dbl_en, done, stall or miss high in reset"});

    // div starts once the oscillator would have started
    @(negedge clk_ref);
    rst_n = 1'b1;
    count_unknowns({name, " at release"});
    fork
      begin
        #(phase_ns);
        div_period = period_ns;
      end
    join_none

    cycles = 0;
    limit = BAND_WAIT + window_cycles(window_value) + 40;
    while (!done && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end

    expected = window_cycles(window_value) * REF_PERIOD / period_ns;
    check(done === 1'b1, $sformatf("%s: no done within %0d cycles", name, limit));
    check(stall === 1'b0, {name, ": stall raised"});
    check(miss === 1'b1, {name, ": miss low with target 0"});
    check(vco_en === 1'b1 && pwr_en === 1'b1 && dbl_en === 1'b0, {name, ": vco_en or pwr_en low, or dbl_en high"});
    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%s: count %0d, expected %.2f", name, count, expected));
    code_expected = 8'hA5;
    check(band === 1'b0 && code === code_expected, {name, ": band or code changed"});
    $display("%-28s window %4d  div %6.2f MHz  count %5d  expected %8.2f  %0d cycles",
             name, window_cycles(window_value), 1000.0 / period_ns, count, expected, cycles);

    // the result holds
    repeat (20) @(posedge clk_ref);
    #1;
    check(done === 1'b1 && count >= expected - 1.0 && count <= expected + 1.0,
          {name, ": result not held"});
    div_period = 0.0;
    #(period_ns);
  endtask

  // div never toggles after vco_en
  task automatic run_stall(input string name, input logic div_level, input logic [1:0] window_value,
                           input logic [12:0] target_value);
    int cycles;
    int limit;
    int expected;

    apply_reset(1'b1, 8'h3C, window_value, 1'b0);
    target = target_value;
    div_period = 0.0;
    div = div_level;
    @(negedge clk_ref);
    rst_n = 1'b1;

    cycles = 0;
    limit = BAND_WAIT + window_cycles(window_value) + 40;
    while (!done && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end

    // band wait, vco_en edge, settling, window and timeout
    expected = BAND_WAIT + 1 + 3 + window_cycles(window_value) + 16;
    check(done === 1'b1, {name, ": no done"});
    check(stall === 1'b1, {name, ": no stall"});
    check(count === 13'd0, $sformatf("%s: count %0d, expected 0", name, count));
    check(cycles == expected, $sformatf("%s: done after %0d cycles, expected %0d", name, cycles, expected));
    check(miss === (target_value != 13'd0), $sformatf("%s: miss %b with count 0 and target %0d", name, miss,
                                                      target_value));
    $display("%-28s window %4d  div held %b  count %5d  stall %b  target %4d  miss %b  %0d cycles",
             name, window_cycles(window_value), div_level, count, stall, target_value, miss, cycles);
    target = 13'd0;
  endtask

  // search with div running at a fixed rate, as from a free-running prescaler
  task automatic run_free(input string name, input real period_ns, input logic [1:0] window_value,
                          input logic [12:0] target_value);
    int  cycles;
    int  limit;
    real expected;

    apply_reset(1'b0, 8'hA5, window_value, 1'b1);
    target = target_value;
    div_period = 0.0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    div_period = period_ns;

    cycles = 0;
    limit = 2 * BAND_WAIT + 4 * (window_cycles(window_value) + 40);
    while (!done && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end

    expected = window_cycles(window_value) * REF_PERIOD / period_ns;
    check(done === 1'b1, $sformatf("%s: no done within %0d cycles", name, limit));
    check(stall === 1'b1, {name, ": no stall"});
    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%s: count %0d, expected %.2f", name, count, expected));
    check(code === {~band, 7'h7f}, $sformatf("%s: code %0d, expected the band's top code", name, code));
    check(miss === 1'b1, $sformatf("%s: miss low with count %0d for target %0d", name, count, target_value));
    $display("%-28s window %4d  div %6.2f MHz  count %5d  stall %b  band %b  code %3d  %0d cycles",
             name, window_cycles(window_value), 1000.0 / period_ns, count, stall, band, code, cycles);
    target = 13'd0;
    div_period = 0.0;
    #(period_ns);
  endtask

  // one count against a given target, with div at 100 MHz over 2048 cycles
  task automatic count_against(input logic [12:0] target_value, output logic [12:0] count_value,
                               output logic miss_value);
    int cycles;
    apply_reset(1'b0, 8'h40, 2'd3, 1'b0);
    target = target_value;
    div = 1'b0;
    div_period = 0.0;
    @(negedge clk_ref);
    rst_n = 1'b1;
    fork
      begin
        #(4.3);
        div_period = 10.0;
      end
    join_none
    cycles = 0;
    while (!done && cycles < BAND_WAIT + 2048 + 40) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(done === 1'b1 && stall === 1'b0, $sformatf("target %0d: done %b stall %b", target_value, done, stall));
    count_value = count;
    miss_value = miss;
    target = 13'd0;
    div_period = 0.0;
    #10;
  endtask

  // Near 5120 counts target >> 8 is 19 up to target 5119 and 20 from 5120, so
  // the count's own error of a count either way does not move the edges.
  task automatic run_threshold();
    logic [12:0] base;
    logic [12:0] again;
    logic        miss_value;
    int          offsets [4] = '{20, 21, -19, -20};
    logic        expected [4] = '{1'b0, 1'b1, 1'b0, 1'b1};

    count_against(13'd0, base, miss_value);
    check(base >= 13'd5119 && base <= 13'd5121, $sformatf("threshold: count %0d, expected 5120 +- 1", base));
    for (int index = 0; index < 4; index++) begin
      count_against(13'(int'(base) + offsets[index]), again, miss_value);
      check(again === base, $sformatf("threshold: count %0d, then %0d", base, again));
      check(miss_value === expected[index], $sformatf("threshold: target %0d count %0d miss %b, expected %b",
                                                      int'(base) + offsets[index], again, miss_value,
                                                      expected[index]));
      $display("threshold target %0d count %0d miss %b", int'(base) + offsets[index], again, miss_value);
    end
  endtask

  // band and code follow their inputs in reset, with code[7] masked in the high band
  task automatic run_reset_follow();
    apply_reset(1'b0, 8'hFF, 2'd0, 1'b0);
    #1;
    check(band === 1'b0 && code === 8'hFF, "low band code 255 not passed in reset");
    band_in = 1'b1;
    #1;
    check(band === 1'b1 && code === 8'h7F, "code[7] not masked in the high band in reset");
    code_in = 8'h80;
    #1;
    check(code === 8'h00, "code 128 not masked to 0 in the high band");
    band_in = 1'b0;
    code_in = 8'h12;
    #1;
    check(band === 1'b0 && code === 8'h12, "code not followed in reset");

    dbl = 1'b1;
    code_in = 8'h9A;
    #1;
    check(band === 1'b0 && code === 8'h1A && dbl_en === 1'b0, "code[7] not masked in doubler mode in reset");
    dbl = 1'b0;
    #1;
    check(code === 8'h9A, "code[7] masked in the low band in reset");

    band_in = 1'b1;
    code_in = 8'hC3;
    @(negedge clk_ref);
    rst_n = 1'b1;
    #1;
    check(pwr_en === 1'b1 && vco_en === 1'b0 && dbl_en === 1'b0, "pwr_en low or dbl_en high after release");
    repeat (BAND_WAIT + 4) @(posedge clk_ref);
    #1;
    check(vco_en === 1'b1, "vco_en not raised after reset");
    check(band === 1'b1 && code === 8'h43, "first count's code not masked in the high band");
    band_in = 1'b0;
    code_in = 8'hFF;
    dbl = 1'b1;
    #1;
    check(band === 1'b1 && code === 8'h43 && dbl_en === 1'b0, "band, code or dbl_en followed the inputs after reset");

    // doubler mode from release on, with a single count in the low band
    apply_reset(1'b0, 8'hE7, 2'd0, 1'b0);
    dbl = 1'b1;
    #1;
    check(dbl_en === 1'b0 && code === 8'h67, "dbl_en high or code[7] unmasked in doubler mode in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;
    #1;
    check(pwr_en === 1'b1 && dbl_en === 1'b1, "pwr_en or dbl_en low after release in doubler mode");
    dbl = 1'b0;
    repeat (BAND_WAIT + 4) @(posedge clk_ref);
    #1;
    check(dbl_en === 1'b1 && band === 1'b0 && code === 8'h67, "doubler mode not held after release");
    dbl = 1'b0;
  endtask

  initial begin
    // outputs right after reset, before any clock edge
    #1 rst_n = 1'b0;
    #1 count_unknowns("at first reset");

    run_reset_follow();

    run_count("div 80 MHz",          12.5,   3.1, 2'd0, 1'b0);
    run_count("div 80 MHz",          12.5,   7.7, 2'd1, 1'b0);
    run_count("div 30 MHz",          1000.0 / 30.0, 5.0, 2'd0, 1'b0);
    run_count("div 30 MHz",          1000.0 / 30.0, 11.0, 2'd1, 1'b0);
    run_count("div 100 MHz",         10.0,   0.4, 2'd0, 1'b0);
    run_count("div 100 MHz",         10.0,   2.2, 2'd2, 1'b0);
    run_count("div 78.7 MHz",        1000.0 / 78.7, 1.3, 2'd3, 1'b0);
    run_count("div 31.4 MHz",        1000.0 / 31.4, 9.9, 2'd1, 1'b0);

    run_free("div 80 MHz, search, low band",  12.5, 2'd0, 13'd9);
    run_free("div 80 MHz, search, high band", 12.5, 2'd1, 13'd130);

    run_stall("div held low",  1'b0, 2'd0, 13'd0);
    run_stall("div held high", 1'b1, 2'd1, 13'd130);

    run_threshold();

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures + reset_unknowns);
    $display("%s", (failures + reset_unknowns == 0) ? "dl_cal_count PASS" : "dl_cal_count FAIL");
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL watchdog");
    $display("failures = %0d", failures + 1);
    $display("dl_cal_count FAIL");
    $finish;
  end

endmodule

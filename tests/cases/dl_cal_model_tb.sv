`timescale 1ns/1ps

module dl_cal_model_tb;

  localparam real REF_PERIOD = 25.0;
  localparam real BAND_SPLIT_HZ = 3.8e9;
  localparam int BAND_WAIT = 48;
  localparam int START_WAIT = 3;
  localparam int CODE_SETTLE = 8;
  localparam int SHORT_WINDOW = 64;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        search = 1'b0;
  logic        dbl = 1'b0;
  logic [1:0]  window = 2'd0;
  logic [12:0] target = 13'd0;
  logic        band_in = 1'b0;
  logic [7:0]  code_in = 8'd0;
  logic        div;
  logic        pwr_en;
  logic        vco_en;
  logic        dbl_en;
  logic        band;
  logic [7:0]  code;
  logic [12:0] count;
  logic        done;
  logic        stall;
  logic        miss;

  dl_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .search(search), .dbl(dbl),
    .window(window), .target(target), .band_in(band_in), .code_in(code_in),
    .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .count(count),
    .done(done), .stall(stall), .miss(miss)
  );

  dl_vco_model vco (.pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code),
                   .vtune(vco.vtune_mid), .div(div));

  // second oscillator for the frequency table
  logic       reference_en = 1'b0;
  logic       reference_band = 1'b0;
  logic [7:0] reference_code = 8'd0;
  logic       reference_div;

  dl_vco_model reference (.pwr_en(1'b1), .vco_en(reference_en), .dbl_en(1'b0), .band(reference_band),
                          .code(reference_code), .vtune(reference.vtune_mid), .div(reference_div));

  real   frequency [0:1][0:255];
  int    failures = 0;
  int    case_failures = 0;
  string case_name = "setup";

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  function automatic int window_cycles(input logic [1:0] select);
    case (select)
      2'd0:    return 8;
      2'd1:    return 64;
      2'd2:    return 512;
      default: return 2048;
    endcase
  endfunction

  function automatic int top_code(input logic band_value);
    return band_value ? 127 : 255;
  endfunction

  function automatic real window_s(input logic [1:0] select);
    return window_cycles(select) * REF_PERIOD * 1e-9;
  endfunction

  function automatic logic [12:0] target_of(input real frequency_hz, input logic [1:0] select);
    return $rtoi(frequency_hz / 64.0 * window_s(select) + 0.5);
  endfunction

  function automatic real frequency_of(input logic [12:0] target_value, input logic [1:0] select);
    return target_value * 64.0 / window_s(select);
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  FAIL %s: %s", case_name, what);
    end
  endtask

  // miss from the reported count, by the rule of the port
  function automatic logic miss_of(input logic [12:0] count_value, input logic [12:0] target_value);
    int offset;
    offset = int'(count_value) - int'(target_value);
    if (offset < 0)
      offset = -offset;
    return offset > int'(target_value) / 256;
  endfunction

  // miss against the reported count, and against the model's count where that lies a count clear of the threshold
  task automatic check_miss(input real expected_count);
    real offset;
    real threshold;
    check(miss === miss_of(count, target),
          $sformatf("miss %b for count %0d and target %0d", miss, count, target));
    offset = abs_real(expected_count - target);
    threshold = target / 256.0;
    if (offset > threshold + 1.0)
      check(miss === 1'b1, $sformatf("miss %b with the model's count %.2f off target %0d by more than %.2f",
                                     miss, expected_count, target, threshold));
    if (offset < threshold - 1.0)
      check(miss === 1'b0, $sformatf("miss %b with the model's count %.2f within %.2f of target %0d",
                                     miss, expected_count, threshold, target));
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case(input string detail);
    $display("case %s: %s  %s", case_name, case_failures == 0 ? "PASS" : "FAIL", detail);
    failures += case_failures;
  endtask

  // band and code after release
  // Each change must come at a clk_ref edge. While the oscillator runs, a new
  // code must wait for a count of at least the short window (or the whole
  // window, if shorter) on the last one, after its settling: a count ends at
  // least 3 cycles after its window, and the next code follows a cycle later.
  // With vco_en low, only the search's first band and code may be set, and a
  // band change must keep vco_en low for the band wait. In doubler mode code[7]
  // stays low.
  real        last_edge = 0.0;
  real        last_change = -1.0;
  real        rose_at = -1.0;
  real        event_time = -1.0;
  int         low_left = 0;
  int         low_changes = 0;
  int         changes = 0;
  logic       held_band;
  logic [7:0] held_code;

  function automatic int short_cycles(input logic [1:0] select);
    return window_cycles(select) < SHORT_WINDOW ? window_cycles(select) : SHORT_WINDOW;
  endfunction

  always @(posedge clk_ref) last_edge = $realtime;

  always @(posedge vco_en) begin
    rose_at = $realtime;
    low_changes = 0;
  end

  always @(posedge rst_n) begin
    last_change = -1.0;
    rose_at = -1.0;
    low_changes = 0;
    changes = 0;
    held_band = band;
    held_code = code;
  end

  always @(negedge rst_n) low_left = 0;

  // judged once the time step has settled, so that a gate netlist's passing
  // states within it count as one change
  always @(band or code) begin
    real gap;
    int  needed;
    if (rst_n === 1'b1 && $realtime != event_time) begin
      event_time = $realtime;
      #0.1;
      if (rst_n === 1'b1 && {band, code} !== {held_band, held_code}) begin
        check(event_time == last_edge,
              $sformatf("band or code moved at %.3f ns, off a clk_ref edge", event_time));
        if (vco_en === 1'b1) begin
          if (last_change > rose_at) begin
            gap = (event_time - last_change) / REF_PERIOD;
            needed = CODE_SETTLE + short_cycles(window) + 4;
          end else begin
            gap = (event_time - rose_at) / REF_PERIOD;
            needed = START_WAIT + short_cycles(window) + 4;
          end
          check(gap >= needed, $sformatf("band %b code %0d after %.1f cycles, at least %0d expected",
                                         band, code, gap, needed));
        end else begin
          low_changes++;
          check(low_changes == 1, $sformatf("band %b code %0d is change %0d with vco_en low", band, code,
                                            low_changes));
        end
        if (band !== held_band) begin
          check(vco_en === 1'b0, "vco_en high at a band change");
          low_left = BAND_WAIT - 1;
        end
        check(!(dbl_en === 1'b1 && code[7] !== 1'b0), $sformatf("code %0d in doubler mode", code));
        last_change = event_time;
        changes++;
        held_band = band;
        held_code = code;
      end
    end
  end

  // supply and doubler enables follow reset and the mode
  always @(posedge clk_ref) begin
    #0.5;
    if (rst_n === 1'b1)
      check(pwr_en === 1'b1 && dbl_en === dbl, $sformatf("pwr_en %b dbl_en %b with dbl %b after release",
                                                         pwr_en, dbl_en, dbl));
    else if (rst_n === 1'b0)
      check(pwr_en === 1'b0 && dbl_en === 1'b0, $sformatf("pwr_en %b dbl_en %b in reset", pwr_en, dbl_en));
  end

  // miss rises with done only, and holds with it
  logic done_seen = 1'b0;
  logic miss_seen = 1'b0;

  always @(posedge clk_ref) begin
    #0.5;
    if (rst_n === 1'b1) begin
      if (done !== 1'b1)
        check(miss === 1'b0, "miss high before done");
      else if (done_seen)
        check(miss === miss_seen, "miss moved after done");
      done_seen = done === 1'b1;
      miss_seen = miss;
    end else begin
      done_seen = 1'b0;
    end
  end

  always @(posedge clk_ref) begin
    #0.5;
    if (low_left > 0) begin
      check(vco_en === 1'b0, $sformatf("vco_en high %0d cycles after a band change", BAND_WAIT - low_left));
      low_left--;
    end
  end

  // frequency of every code from the second oscillator
  task automatic build_table();
    int waited;
    for (int b = 0; b < 2; b++) begin
      reference_en = 1'b0;
      reference_band = b;
      reference_code = 8'd0;
      #100;
      reference_en = 1'b1;
      waited = 0;
      while (reference.f_osc_hz <= 0.0 && waited < 20000) begin
        #10;
        waited++;
      end
      if (reference.f_osc_hz <= 0.0)
        $fatal(1, "band %0d of the model does not oscillate after 200 us", b);
      for (int c = 0; c <= top_code(b); c++) begin
        reference_code = c;
        #5;
        frequency[b][c] = reference.f_osc_hz;
        if (frequency[b][c] <= 0.0)
          $fatal(1, "band %0d code %0d of the model does not oscillate", b, c);
        if (c > 0 && frequency[b][c] >= frequency[b][c-1])
          $display("note: band %0d code %0d is not below code %0d in frequency", b, c, c - 1);
      end
    end
    reference_en = 1'b0;
    $display("model band 0 %.4f to %.4f GHz, band 1 %.4f to %.4f GHz",
             frequency[0][255] / 1e9, frequency[0][0] / 1e9, frequency[1][127] / 1e9, frequency[1][0] / 1e9);
  endtask

  task automatic apply_reset(input logic search_value, input logic [1:0] window_value,
                             input logic [12:0] target_value, input logic band_value,
                             input logic [7:0] code_value, input logic dbl_value = 1'b0);
    rst_n = 1'b0;
    search = search_value;
    dbl = dbl_value;
    window = window_value;
    target = target_value;
    band_in = band_value;
    code_in = code_value;
    repeat (2) @(negedge clk_ref);
    check(pwr_en === 1'b0 && vco_en === 1'b0 && dbl_en === 1'b0 && done === 1'b0 && stall === 1'b0 &&
          miss === 1'b0 && count === 13'd0, "pwr_en, vco_en, dbl_en, done, stall, miss or count not cleared in reset");
    check(band === band_value && code === {code_value[7] & ~band_value & ~dbl_value, code_value[6:0]},
          $sformatf("band %b code %0d in reset, inputs band %b code %0d dbl %b", band, code, band_value, code_value,
                    dbl_value));
    rst_n = 1'b1;
  endtask

  task automatic wait_done(output int cycles);
    int limit;
    limit = 2 * (BAND_WAIT + START_WAIT + 2) + 16 * (CODE_SETTLE + window_cycles(window) + 24);
    cycles = 0;
    while (done !== 1'b1 && cycles < limit) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(done === 1'b1, $sformatf("no done within %0d cycles", limit));
  endtask

  // the search's result against the frequency table
  task automatic check_search(input int cycles);
    logic expected_band;
    int   top;
    real  target_hz;
    real  code_hz;
    real  step_hz;
    real  resolution_hz;
    real  expected_count;
    string outcome;

    expected_band = !dbl && frequency_of(target, window) > BAND_SPLIT_HZ;
    top = dbl ? 127 : top_code(expected_band);
    target_hz = frequency_of(target, window);
    resolution_hz = 64.0 / window_s(window);
    check(done === 1'b1 && stall === 1'b0, $sformatf("done %b stall %b", done, stall));
    check(vco_en === 1'b1 && dbl_en === dbl, $sformatf("vco_en %b dbl_en %b with dbl %b", vco_en, dbl_en, dbl));
    check(band === expected_band, $sformatf("band %b, expected %b", band, expected_band));
    check(!$isunknown(code) && code <= top, $sformatf("code %0d outside the band", code));
    if ($isunknown(code) || code > top || band !== expected_band) begin
      end_case($sformatf("band %b code %0d miss %b", band, code, miss));
      return;
    end

    code_hz = frequency[band][code];
    step_hz = 0.0;
    if (code > 0)
      step_hz = abs_real(frequency[band][code - 1] - code_hz);
    if (code < top && abs_real(frequency[band][code + 1] - code_hz) > step_hz)
      step_hz = abs_real(frequency[band][code + 1] - code_hz);

    if (target_hz > frequency[band][0]) begin
      outcome = "above the band";
      check(code == 0, $sformatf("code %0d, expected 0 above the band", code));
    end else if (target_hz < frequency[band][top]) begin
      outcome = "below the band";
      check(code == top, $sformatf("code %0d, expected %0d below the band", code, top));
    end else begin
      // Every count is within one of its exact value, so the kept code can be
      // two counts further from the target than the nearest code.
      outcome = "in the band";
      check(abs_real(code_hz - target_hz) <= 0.5 * step_hz + 2.0 * resolution_hz,
            $sformatf("%.4f GHz for %.4f GHz, more than half a step (%.2f MHz) and two counts (%.2f MHz) off",
                      code_hz / 1e9, target_hz / 1e9, step_hz / 1e6, 2.0 * resolution_hz / 1e6));
      check(miss === 1'b0, "miss high in the band");
    end

    expected_count = code_hz / 64.0 * window_s(window);
    check(count >= expected_count - 1.0 && count <= expected_count + 1.0,
          $sformatf("count %0d, expected %.2f from the model", count, expected_count));
    check_miss(expected_count);
    end_case($sformatf({"%swindow %0d target %0d (%.4f GHz, %s) band %b code %0d at %.4f GHz count %0d miss %b, ",
                        "%0d cycles"}, dbl ? "doubler " : "", window_cycles(window), target, target_hz / 1e9, outcome,
                       band, code, code_hz / 1e9, count, miss, cycles));
  endtask

  // target_hz is the tank's frequency, half the LO's in doubler mode
  task automatic run_search(input string name, input logic [1:0] window_value, input real target_hz,
                            input logic band_value, input logic [7:0] code_value, input logic dbl_value = 1'b0);
    int cycles;
    start_case(name);
    apply_reset(1'b1, window_value, target_of(target_hz, window_value), band_value, code_value, dbl_value);
    wait_done(cycles);
    check_search(cycles);
  endtask

  // a fixed target beyond the reach of its band's end code by a count or more past the threshold
  task automatic run_beyond(input string name, input real target_hz, input int end_code, input logic band_value,
                            input logic [7:0] code_value, input logic dbl_value = 1'b0);
    logic target_band;
    real  reach_hz;
    real  beyond;
    int   cycles;

    start_case(name);
    target_band = !dbl_value && target_hz > BAND_SPLIT_HZ;
    reach_hz = frequency[target_band][end_code];
    beyond = (end_code == 0 ? target_hz - reach_hz : reach_hz - target_hz) / target_hz;
    check(beyond > 1.0 / 256.0 + 2.0 * 64.0 / window_s(2'd3) / target_hz,
          $sformatf("%.4f GHz is not beyond the reach of band %b code %0d (%.4f GHz), so the case proves nothing",
                    target_hz / 1e9, target_band, end_code, reach_hz / 1e9));
    apply_reset(1'b1, 2'd3, target_of(target_hz, 2'd3), band_value, code_value, dbl_value);
    wait_done(cycles);
    check(code === end_code[7:0], $sformatf("code %0d, band %b code %0d expected", code, target_band, end_code));
    check(miss === 1'b1, $sformatf("miss %b, %.2f%% beyond band %b code %0d", miss, 100.0 * beyond,
                                   target_band, end_code));
    check_search(cycles);
  endtask

  // a target on a code's own frequency
  task automatic run_on_code(input string name, input logic band_value, input logic [7:0] code_value,
                             input logic band_start);
    real target_hz;
    real error;
    int  cycles;

    start_case(name);
    apply_reset(1'b1, 2'd3, target_of(frequency[band_value][code_value], 2'd3), band_start, 8'd0);
    wait_done(cycles);
    target_hz = frequency_of(target, 2'd3);
    error = abs_real(frequency[band][code] - target_hz) / target_hz;
    check(band === band_value && code === code_value,
          $sformatf("band %b code %0d, band %b code %0d expected", band, code, band_value, code_value));
    check(miss === 1'b0, "miss high on a code's own frequency");
    check(error <= 0.5 * 64.0 / window_s(2'd3) / target_hz,
          $sformatf("%.4f%% off, more than the target's rounding", 100.0 * error));
    $display("  error %.4f%%", 100.0 * error);
    check_search(cycles);
  endtask

  // one count with search low
  task automatic run_single(input string name, input logic [1:0] window_value, input logic band_value,
                            input logic [7:0] code_value, input real target_hz);
    int   cycles;
    int   first;
    real  expected_count;
    logic [12:0] first_count;
    logic first_miss;

    start_case(name);
    apply_reset(1'b0, window_value, target_of(target_hz, window_value), band_value, code_value);
    wait_done(cycles);
    expected_count = frequency[band_value][code] / 64.0 * window_s(window_value);
    first = BAND_WAIT + START_WAIT + window_cycles(window_value);
    check(stall === 1'b0 && vco_en === 1'b1, $sformatf("stall %b vco_en %b", stall, vco_en));
    check(band === band_value && code === code_value, $sformatf("band %b code %0d changed", band, code));
    check(cycles > first && cycles <= first + 8, $sformatf("done after %0d cycles, expected %0d to %0d",
                                                           cycles, first + 1, first + 8));
    check(count >= expected_count - 1.0 && count <= expected_count + 1.0,
          $sformatf("count %0d, expected %.2f from the model", count, expected_count));
    check_miss(expected_count);

    // nothing more follows
    first_count = count;
    first_miss = miss;
    repeat (4 * window_cycles(window_value) + 64) @(negedge clk_ref);
    check(done === 1'b1 && stall === 1'b0 && count === first_count && miss === first_miss &&
          band === band_value && code === code_value, "a second count or a code change followed");
    end_case($sformatf({"window %0d band %b code %0d at %.4f GHz count %0d, expected %.2f, target %0d miss %b, ",
                        "%0d cycles"}, window_cycles(window_value), band, code, frequency[band_value][code] / 1e9,
                       count, expected_count, target, miss, cycles));
  endtask

  // search with div below clk_ref's rate through its last counts
  task automatic run_slow_div();
    int  cycles;
    real div_hz;
    start_case("div slower than clk_ref");
    apply_reset(1'b1, 2'd2, target_of(0.5 * (frequency[0][255] + frequency[0][254]), 2'd2), 1'b0, 8'd0);
    wait_done(cycles);
    div_hz = frequency[0][code] / 64.0;
    check(div_hz < 1e9 / REF_PERIOD, $sformatf("div at %.2f MHz is not below clk_ref", div_hz / 1e6));
    check_search(cycles);
  endtask

  // Low band code 112 is bit 4's trial once bit 7 is cleared and bits 6 and 5
  // are kept. The target lies a share of one short-window count above it,
  // where that count alone can't place the trial on either side.
  task automatic run_near_trial(input real share);
    logic [7:0] trial_code;
    real        target_hz;
    real        short_count_hz;
    int         cycles;

    start_case("trial within one short count of its target");
    trial_code = 8'h70;
    short_count_hz = 64.0 / (SHORT_WINDOW * REF_PERIOD * 1e-9);
    target_hz = frequency[0][trial_code] + share * short_count_hz;
    check(frequency[0][8'h80] < target_hz && frequency[0][8'h40] >= target_hz && frequency[0][8'h60] >= target_hz,
          $sformatf("%.4f GHz does not lead the search to trial code %0d, so the case proves nothing",
                    target_hz / 1e9, trial_code));
    check(frequency[0][trial_code - 1] < target_hz - 2.0 * 64.0 / window_s(2'd3),
          $sformatf("code %0d is within two counts of %.4f GHz, so the case proves nothing", trial_code - 1,
                    target_hz / 1e9));
    $display("  trial code %0d at %.4f GHz, %.2f short counts below %.4f GHz", trial_code,
             frequency[0][trial_code] / 1e9, share, target_hz / 1e9);
    apply_reset(1'b1, 2'd3, target_of(target_hz, 2'd3), 1'b1, 8'h00);
    wait_done(cycles);
    check(code < trial_code, $sformatf("code %0d kept the trial's bit", code));
    check_search(cycles);
  endtask

  // reset during the successive approximation, then a search to another band
  task automatic reset_after_changes(input int wanted, input logic [1:0] window_value);
    int cycles;
    @(negedge clk_ref);
    cycles = 1;
    while (changes < wanted && cycles < 2 * BAND_WAIT + wanted * (CODE_SETTLE + window_cycles(window_value) + 24)) begin
      @(negedge clk_ref);
      cycles++;
    end
    check(changes >= wanted, $sformatf("%0d band or code changes before the reset, %0d expected", changes, wanted));
    repeat (20) @(negedge clk_ref);
    check(done === 1'b0, "done before the reset");
  endtask

  task automatic run_reset_mid_search();
    int cycles;
    start_case("reset in mid-search");
    apply_reset(1'b1, 2'd2, target_of(5.2e9, 2'd2), 1'b0, 8'h80);
    reset_after_changes(5, 2'd2);
    check(band === 1'b1, $sformatf("band %b before the reset", band));
    $display("  reset at band %b code %0d count %0d", band, code, count);
    apply_reset(1'b1, 2'd2, target_of(2.45e9, 2'd2), 1'b1, 8'hff);
    wait_done(cycles);
    check_search(cycles);
  endtask

  // reset during a doubler search, then a search in the high band
  task automatic run_reset_doubler();
    int cycles;
    start_case("reset during a doubler search");
    apply_reset(1'b1, 2'd3, target_of(0.5 * 5.2e9, 2'd3), 1'b1, 8'hff, 1'b1);
    reset_after_changes(6, 2'd3);
    check(band === 1'b0 && code[7] === 1'b0 && dbl_en === 1'b1,
          $sformatf("band %b code %0d dbl_en %b before the reset", band, code, dbl_en));
    $display("  reset at band %b code %0d count %0d", band, code, count);
    apply_reset(1'b1, 2'd3, target_of(5.3e9, 2'd3), 1'b0, 8'hff, 1'b0);
    wait_done(cycles);
    check_search(cycles);
  endtask

  // a reset shorter than a clk_ref phase, band and code then held through the waits
  task automatic run_short_reset();
    int cycles;
    start_case("short reset with a new band_in");
    apply_reset(1'b1, 2'd0, target_of(2.45e9, 2'd0), 1'b0, 8'h80);
    repeat (BAND_WAIT + START_WAIT + 30) @(negedge clk_ref);
    #3;
    rst_n = 1'b0;
    band_in = 1'b1;
    code_in = 8'hd2;
    target = target_of(2.6e9, 2'd1);
    window = 2'd1;
    #2;
    check(band === 1'b1 && code === 8'h52 && vco_en === 1'b0 && done === 1'b0,
          $sformatf("band %b code %0d vco_en %b done %b in the short reset", band, code, vco_en, done));
    rst_n = 1'b1;

    // the inputs move from release on and must not be followed
    cycles = 0;
    while (done !== 1'b1 && cycles < 2 * (BAND_WAIT + 5) + 14 * (CODE_SETTLE + 64 + 24)) begin
      @(posedge clk_ref);
      #1;
      if (last_change < 0.0)
        check(band === 1'b1 && code === 8'h52, $sformatf("band %b code %0d before the first count's end",
                                                         band, code));
      band_in = ~band_in;
      code_in = code_in + 8'd37;
      cycles++;
    end
    @(negedge clk_ref);
    check(done === 1'b1, "no done after the short reset");
    check_search(cycles);
  endtask

  // a tank that never starts, div still or running free
  task automatic run_dead(input string name, input logic [1:0] window_value, input real target_hz,
                          input bit free_running);
    int cycles;
    start_case(name);
    apply_reset(1'b1, window_value, target_of(target_hz, window_value), 1'b0, 8'h80);
    wait_done(cycles);
    check(done === 1'b1 && stall === 1'b1, $sformatf("done %b stall %b", done, stall));
    if (free_running)
      check(count !== 13'd0 && !$isunknown(count), $sformatf("count %0d, a nonzero count expected", count));
    else
      check(count === 13'd0, $sformatf("count %0d, 0 expected", count));
    check(miss === miss_of(count, target), $sformatf("miss %b for count %0d and target %0d", miss, count, target));
    end_case($sformatf("window %0d band %b code %0d count %0d stall %b miss %b, %0d cycles",
                       window_cycles(window_value), band, code, count, stall, miss, cycles));
  endtask

  // a falling edge of rst_n, so that the div domain's flops are reset too
  initial #1 rst_n = 1'b0;

  initial begin
    #2;
    if ($test$plusargs("dl_vco_dead")) begin
      run_dead("dead tank, div still", 2'd1, 5.2e9, 1'b0);
      run_dead("dead tank, div still, window 2048", 2'd3, 2.45e9, 1'b0);
    end else if ($test$plusargs("dl_vco_free_run")) begin
      run_dead("dead tank, div free-running, low band", 2'd2, 2.45e9, 1'b1);
      run_dead("dead tank, div free-running, high band", 2'd3, 5.2e9, 1'b1);
    end else begin
      build_table();

      run_search("low band bottom 2.30 GHz", 2'd3, 2.30e9, 1'b0, 8'h80);
      run_search("low band top 2.60 GHz", 2'd3, 2.60e9, 1'b1, 8'h40);
      run_search("high band bottom 5.00 GHz", 2'd3, 5.00e9, 1'b0, 8'h80);
      run_search("high band top 5.45 GHz", 2'd3, 5.45e9, 1'b1, 8'h40);
      run_search("below the low band", 2'd3, 0.97 * frequency[0][255], 1'b0, 8'h80);
      run_search("above the low band", 2'd3, 1.03 * frequency[0][0], 1'b0, 8'h80);
      run_search("below the high band", 2'd3, 0.97 * frequency[1][127], 1'b1, 8'h40);
      run_search("above the high band", 2'd3, 1.03 * frequency[1][0], 1'b1, 8'h40);

      // fixed targets, each at least 4% beyond its end code's reach at tt
      run_beyond("between the bands, 3.2 GHz", 3.2e9, 0, 1'b1, 8'h7f);
      run_beyond("between the bands, 3.9 GHz", 3.9e9, 127, 1'b0, 8'h00);
      run_beyond("beyond the low band's code 0", 2.95e9, 0, 1'b0, 8'hff);
      run_beyond("beyond the low band's code 255", 1.90e9, 255, 1'b1, 8'h00);
      run_beyond("beyond the high band's code 0", 6.20e9, 0, 1'b0, 8'h80);
      run_beyond("beyond the high band's code 127", 4.30e9, 127, 1'b1, 8'h00);
      run_on_code("on low band code 100", 1'b0, 8'd100, 1'b1);
      run_on_code("on high band code 77", 1'b1, 8'd77, 1'b0);
      run_near_trial(0.6);

      // doubler mode: the tank at half the LO frequency
      run_search("doubler bottom 5.00 GHz", 2'd3, 0.5 * 5.00e9, 1'b1, 8'h00, 1'b1);
      run_search("doubler top 5.45 GHz", 2'd3, 0.5 * 5.45e9, 1'b0, 8'hff, 1'b1);
      run_beyond("doubler beyond code 0", 0.5 * 5.90e9, 0, 1'b1, 8'h7f, 1'b1);
      run_beyond("doubler beyond code 127", 0.5 * 4.45e9, 127, 1'b0, 8'hff, 1'b1);

      run_search("window 8", 2'd0, 5.2e9, 1'b0, 8'h80);
      run_search("window 64", 2'd1, 2.45e9, 1'b1, 8'h40);
      run_search("window 512", 2'd2, 5.2e9, 1'b0, 8'h80);

      run_slow_div();
      run_reset_mid_search();
      run_reset_doubler();
      run_short_reset();

      run_single("search low, high band", 2'd0, 1'b1, 8'h20, 0.0);
      run_single("search low, low band", 2'd2, 1'b0, 8'hff, frequency[0][255]);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #30ms;
    $display("  FAIL %s: watchdog at 30 ms", case_name);
    $display("case %s: FAIL  watchdog", case_name);
    $display("failures = %0d", failures + case_failures + 1);
    $finish;
  end

endmodule

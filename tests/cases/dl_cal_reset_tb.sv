`timescale 1ns/1ps

module dl_cal_reset_tb;

  localparam int CASES = 3;
  localparam int OUTPUT_BITS = 28;

  logic        clk_ref = 1'b0;
  logic        div = 1'b0;
  logic        rst_n = 1'b1;
  logic        search = 1'b1;
  logic [1:0]  window = 2'd0;
  logic [12:0] target = 13'd14;
  logic        band_in = 1'b1;
  logic [7:0]  code_in = 8'hC3;
  logic        div_tuned = 1'b0;

  int reset_unknowns = 0;
  int checked_instants = 0;
  int enable_failures = 0;

  always #12.5 clk_ref = ~clk_ref;

  initial begin
    #3.3;
    forever #6.25 div = ~div;
  end

  // case 0 runs the search on a div that slows as its code rises
  initial begin
    #5.1;
    forever #(6.25 + 0.01 * (unit[0].code === 8'bx ? 0 : unit[0].code)) div_tuned = ~div_tuned;
  end

  // case 0 sees both clocks, case 1 no clk_ref, case 2 neither; cases 1 and 2 are in doubler mode
  for (genvar i = 0; i < CASES; i++) begin : unit
    logic        pwr_en;
    logic        vco_en;
    logic        dbl_en;
    logic        band;
    logic [7:0]  code;
    logic [12:0] count;
    logic        done;
    logic        stall;
    logic        miss;
    wire  [OUTPUT_BITS-1:0] outputs = {pwr_en, vco_en, dbl_en, band, code, count, done, stall, miss};
    wire                    clk_unit;
    wire                    div_unit;
    wire                    dbl_unit;

    // Icarus merges both arms of a port's genvar ternary, so each case gets
    // its clocks and mode from a generate branch
    if (i == 0) begin : tuned
      assign clk_unit = clk_ref;
      assign div_unit = div_tuned;
      assign dbl_unit = 1'b0;
    end else if (i == 1) begin : fixed
      assign clk_unit = 1'b0;
      assign div_unit = div;
      assign dbl_unit = 1'b1;
    end else begin : still
      assign clk_unit = 1'b0;
      assign div_unit = 1'b0;
      assign dbl_unit = 1'b1;
    end

    dl_cal dut (
      .clk_ref(clk_unit), .rst_n(rst_n), .div(div_unit),
      .search(search), .dbl(dbl_unit), .window(window), .target(target), .band_in(band_in), .code_in(code_in),
      .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .count(count), .done(done),
      .stall(stall), .miss(miss)
    );
  end

  function automatic string case_name(input int index);
    case (index)
      0:       return "clocks running";
      1:       return "clk_ref stopped";
      default: return "no clocks";
    endcase
  endfunction

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] bits);
    int unknowns;
    unknowns = 0;
    for (int b = 0; b < OUTPUT_BITS; b++)
      if ($isunknown(bits[b])) unknowns++;
    return unknowns;
  endfunction

  function automatic logic [OUTPUT_BITS-1:0] outputs_of(input int index);
    case (index)
      0:       return unit[0].outputs;
      1:       return unit[1].outputs;
      default: return unit[2].outputs;
    endcase
  endfunction

  task automatic check(input string when);
    logic [OUTPUT_BITS-1:0] bits;
    int unknowns;
    for (int index = 0; index < CASES; index++) begin
      bits = outputs_of(index);
      unknowns = unknown_bits(bits);
      if (unknowns != 0)
        $display({"FAIL %0d unknown output bits, %s, %s: pwr_en %b vco_en %b dbl_en %b band %b code %b count %b ",
                  "done %b stall %b miss %b"}, unknowns, case_name(index), when, bits[27], bits[26], bits[25],
                 bits[24], bits[23:16], bits[15:3], bits[2], bits[1], bits[0]);
      reset_unknowns += unknowns;
    end
    checked_instants++;
  endtask

  // pwr_en follows rst_n, and dbl_en the doubler mode from release on, with or without clocks
  task automatic check_enables(input string when);
    logic [OUTPUT_BITS-1:0] bits;
    logic                   expected_dbl;
    for (int index = 0; index < CASES; index++) begin
      bits = outputs_of(index);
      expected_dbl = rst_n === 1'b1 && index != 0;
      if (bits[27] !== rst_n || bits[25] !== expected_dbl) begin
        $display("FAIL %s, %s: pwr_en %b dbl_en %b with rst_n %b", case_name(index), when, bits[27], bits[25],
                 rst_n);
        enable_failures++;
      end
    end
  endtask

  initial begin
    // every input driven, registers still unknown
    #40;
    for (int index = 0; index < CASES; index++) begin
      if (unknown_bits(outputs_of(index)) == 0) begin
        $display("FAIL %s: outputs known before reset, so the test proves nothing", case_name(index));
        $fatal(1);
      end
    end

    // reset between clk_ref edges
    rst_n = 1'b0;
    #1 check("1 ns after rst_n fell");
    check_enables("1 ns after rst_n fell");
    for (int cycle = 1; cycle <= 6; cycle++) begin
      @(negedge clk_ref);
      check($sformatf("reset cycle %0d", cycle));
      check_enables($sformatf("reset cycle %0d", cycle));
    end

    // release, then the first count and the search in case 0
    rst_n = 1'b1;
    #1 check("1 ns after release");
    check_enables("1 ns after release");
    for (int cycle = 1; cycle <= 1000 && unit[0].done !== 1'b1; cycle++) begin
      @(negedge clk_ref);
      check($sformatf("cycle %0d after release", cycle));
      check_enables($sformatf("cycle %0d after release", cycle));
    end
    if (unit[0].done !== 1'b1)
      $fatal(1, "%s: the search did not end within 1000 cycles", case_name(0));
    if (unit[1].vco_en !== 1'b0 || unit[2].vco_en !== 1'b0)
      $fatal(1, "vco_en rose without clk_ref, so the stopped-clock cases were clocked");
    for (int cycle = 1; cycle <= 10; cycle++) begin
      @(negedge clk_ref);
      check($sformatf("cycle %0d after done", cycle));
    end
    $display("%s: vco_en %b done %b stall %b miss %b band %b code %0d count %0d", case_name(0),
             unit[0].vco_en, unit[0].done, unit[0].stall, unit[0].miss, unit[0].band, unit[0].code, unit[0].count);
    $display("%s: pwr_en %b dbl_en %b, %s: pwr_en %b dbl_en %b", case_name(0), unit[0].pwr_en, unit[0].dbl_en,
             case_name(2), unit[2].pwr_en, unit[2].dbl_en);

    $display("checked_instants = %0d", checked_instants);
    $display("enable_failures = %0d", enable_failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

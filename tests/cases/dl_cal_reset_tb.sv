`timescale 1ns/1ps

module dl_cal_reset_tb;

  localparam int CASES = 3;
  localparam int OUTPUT_BITS = 25;

  logic        clk_ref = 1'b0;
  logic        div = 1'b0;
  logic        rst_n = 1'b1;
  logic        search = 1'b0;
  logic [1:0]  window = 2'd0;
  logic [12:0] target = 13'd160;
  logic        band_in = 1'b1;
  logic [7:0]  code_in = 8'hC3;

  int reset_unknowns = 0;
  int checked_instants = 0;

  always #12.5 clk_ref = ~clk_ref;

  initial begin
    #3.3;
    forever #6.25 div = ~div;
  end

  // case 0 sees both clocks, case 1 no clk_ref, case 2 neither
  for (genvar i = 0; i < CASES; i++) begin : unit
    logic        vco_en;
    logic        band;
    logic [7:0]  code;
    logic [12:0] count;
    logic        done;
    logic        stall;
    wire  [OUTPUT_BITS-1:0] outputs = {vco_en, band, code, count, done, stall};

    dl_cal dut (
      .clk_ref(i == 0 ? clk_ref : 1'b0), .rst_n(rst_n), .div(i == 2 ? 1'b0 : div),
      .search(search), .window(window), .target(target), .band_in(band_in), .code_in(code_in),
      .vco_en(vco_en), .band(band), .code(code), .count(count), .done(done), .stall(stall)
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
        $display("FAIL %0d unknown output bits, %s, %s: vco_en %b band %b code %b count %b done %b stall %b",
                 unknowns, case_name(index), when, bits[24], bits[23], bits[22:15], bits[14:2],
                 bits[1], bits[0]);
      reset_unknowns += unknowns;
    end
    checked_instants++;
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
    for (int cycle = 1; cycle <= 6; cycle++) begin
      @(negedge clk_ref);
      check($sformatf("reset cycle %0d", cycle));
    end

    // release, then one count in case 0
    rst_n = 1'b1;
    #1 check("1 ns after release");
    for (int cycle = 1; cycle <= 80; cycle++) begin
      @(negedge clk_ref);
      check($sformatf("cycle %0d after release", cycle));
    end
    $display("%s: vco_en %b done %b stall %b count %0d", case_name(0),
             unit[0].vco_en, unit[0].done, unit[0].stall, unit[0].count);

    $display("checked_instants = %0d", checked_instants);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module dl_cal_wait_tb;

  localparam real REF_PERIOD = 25.0;
  localparam real DIV_PERIOD = 12.5;
  localparam int BAND_WAIT = 48;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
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

  int failures = 0;

  dl_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .search(search), .dbl(dbl),
    .window(window), .target(target), .band_in(band_in), .code_in(code_in),
    .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .count(count),
    .done(done), .stall(stall), .miss(miss)
  );

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  initial begin
    #3.3;
    forever #(DIV_PERIOD / 2.0) div = ~div;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // reset, release lead_ns before a clk_ref edge, then move the inputs every cycle
  task automatic run_wait(input string name, input real lead_ns, input logic band_reset,
                          input logic [7:0] code_reset, input logic [7:0] code_expected);
    int   edges;
    int   low_edges;
    int   done_edges;
    real  expected;

    rst_n = 1'b0;
    band_in = band_reset;
    code_in = code_reset;
    repeat (3) @(posedge clk_ref);
    #1;
    check(pwr_en === 1'b0 && vco_en === 1'b0 && band === band_reset && code === code_expected,
          $sformatf("%s: pwr_en %b vco_en %b band %b code %h in reset", name, pwr_en, vco_en, band, code));

    // release
    @(posedge clk_ref);
    #(REF_PERIOD - lead_ns);
    rst_n = 1'b1;
    #0.5;
    band_in = ~band_reset;
    code_in = ~code_reset;
    #0.5;
    check(pwr_en === 1'b1 && vco_en === 1'b0 && band === band_reset && code === code_expected,
          $sformatf("%s: pwr_en %b vco_en %b band %b code %h right after release", name, pwr_en, vco_en, band, code));

    // band wait, settling and count, edge by edge
    edges = 0;
    low_edges = 0;
    done_edges = 0;
    while (done !== 1'b1 && edges < BAND_WAIT + 40) begin
      @(posedge clk_ref);
      edges++;
      #1;
      if (vco_en === 1'b0 && low_edges == edges - 1)
        low_edges = edges;
      if (done === 1'b1)
        done_edges = edges;
      check(pwr_en === 1'b1 && band === band_reset && code === code_expected,
            $sformatf("%s: pwr_en %b band %b code %h after edge %0d", name, pwr_en, band, code, edges));
      if (edges > low_edges)
        check(vco_en === 1'b1, $sformatf("%s: vco_en %b after edge %0d", name, vco_en, edges));
      band_in = ~band_in;
      code_in = code_in + 8'd37;
    end
    check(low_edges == BAND_WAIT,
          $sformatf("%s: vco_en low through %0d edges, expected %0d", name, low_edges, BAND_WAIT));

    // one count over the 8-cycle window
    expected = 8 * REF_PERIOD / DIV_PERIOD;
    check(done_edges > 0, {name, ": no done"});
    check(stall === 1'b0, {name, ": stall raised"});
    check(count >= expected - 1.0 && count <= expected + 1.0,
          $sformatf("%s: count %0d, expected %.2f", name, count, expected));
    check(band === band_reset && code === code_expected,
          $sformatf("%s: band %b code %h after done", name, band, code));
    $display("%-26s vco_en low %0d cycles  done after %0d cycles  count %0d",
             name, low_edges, done_edges, count);
  endtask

  initial begin
    run_wait("high band, mid-cycle",   REF_PERIOD / 2.0, 1'b1, 8'hC3, 8'h43);
    run_wait("low band, mid-cycle",    REF_PERIOD / 2.0, 1'b0, 8'hA5, 8'hA5);
    run_wait("high band, 2 ns to edge", 2.0,             1'b1, 8'h96, 8'h16);
    run_wait("low band, 2 ns to edge",  2.0,             1'b0, 8'h5A, 8'h5A);

    $display("failures = %0d", failures);
    $display("%s", failures == 0 ? "dl_cal_wait PASS" : "dl_cal_wait FAIL");
    $finish;
  end

  initial begin
    #100us;
    $display("FAIL watchdog");
    $display("failures = %0d", failures + 1);
    $display("dl_cal_wait FAIL");
    $finish;
  end

endmodule

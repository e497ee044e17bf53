`timescale 1ns/1ps

module logic_activity_tb;

  localparam real REF_HALF = 12.5;
  localparam real REF_FIRST_EDGE = 10.0;
  localparam real RELEASE = 5.1;
  localparam real DIV_START = 1213.3;
  localparam real DIV_HALF = 6.25;
  localparam real LAST_TIME = 3000.0;
  localparam int  COUNT_DUE = 16;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        div = 1'b0;
  wire         pwr_en;
  wire         vco_en;
  wire         dbl_en;
  wire         band;
  wire  [7:0]  code;
  wire  [12:0] count;
  wire         done;
  wire         stall;
  wire         miss;

  string vcd_file;

  // search low, doubler off, window 0, target 0, low band, code 0xa5
  dl_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .search(1'b0), .dbl(1'b0),
    .window(2'd0), .target(13'd0), .band_in(1'b0), .code_in(8'ha5),
    .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .count(count),
    .done(done), .stall(stall), .miss(miss)
  );

  initial begin
    #(REF_FIRST_EDGE);
    forever begin
      clk_ref = 1'b1;
      #(REF_HALF) clk_ref = 1'b0;
      #(REF_HALF);
    end
  end

  // div starts after vco_en, as the prescaler does
  initial begin
    #(DIV_START);
    if (vco_en !== 1'b1) begin
      $display("FAIL vco_en is %b when div starts", vco_en);
      $fatal(1);
    end
    forever begin
      div = 1'b1;
      #(DIV_HALF) div = 1'b0;
      #(DIV_HALF);
    end
  end

  // The dump opens at release and closes at done with no later change, because
  // the power report averages over the time from the first to the last stamp.
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("FAIL no +vcd=FILE given");
      $fatal(1);
    end
    #(RELEASE);
    rst_n = 1'b1;
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
  end

  // The run stops in the step where done rises, so that the dump ends there. The
  // count register changes in that same step, so it is read in the final block.
  initial begin
    @(posedge done);
    $display("t_done_ns = %0.3f", $realtime);
    $dumpflush;
    $finish;
  end

  final begin
    $display("count_read = %0d", count);
    $display("stall_end = %b", stall);
    if (done !== 1'b1 || count !== COUNT_DUE || stall !== 1'b0) begin
      $display("FAIL counted %0d (stall %b, done %b) where %0d was due", count, stall, done, COUNT_DUE);
      $fatal(1);
    end
  end

  initial begin
    #(LAST_TIME);
    $display("FAIL done did not rise by %0.0f ns", LAST_TIME);
    $fatal(1);
  end

endmodule

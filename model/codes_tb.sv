`timescale 1ns/1ps

module codes_tb;

  localparam int  DIV_PERIODS = 4;
  localparam real TIMEOUT_NS = 20.0e3;

  logic       vco_en = 1'b0;
  logic       band = 1'b0;
  logic [7:0] code = '0;
  logic       div;

  dl_vco_model vco (.vco_en(vco_en), .band(band), .code(code), .div(div));

  realtime first, last;
  bit      running;

  // every code of both bands: the model's frequency, and the rate of div measured over a few periods
  initial begin
    for (int b = 0; b < 2; b++) begin
      vco_en = 1'b0;
      band = b;
      code = '0;
      #100 vco_en = 1'b1;
      for (int c = 0; c < (b ? 128 : 256); c++) begin
        code = c;
        running = 1'b0;
        fork
          begin
            wait (vco.f_osc_hz > 0.0);
            @(posedge div) first = $realtime;
            repeat (DIV_PERIODS) @(posedge div);
            last = $realtime;
            running = 1'b1;
          end
          #(TIMEOUT_NS);
        join_any
        disable fork;
        if (!running)
          $fatal(1, "codes_tb: band %0d code %0d gave no div", b, c);
        $display("code %0d %0d %.9e %.9e", b, c, vco.f_osc_hz, DIV_PERIODS / (last - first) * 1.0e9);
      end
    end
    $finish;
  end

endmodule

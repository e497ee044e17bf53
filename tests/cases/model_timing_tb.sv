`timescale 1ns/1ps

// drives dl_vco_model through power-up, enable and a band change, and prints the state around each time limit
module model_timing_tb;

  logic       vco_en = 1'b0;
  logic       band = 1'b0;
  logic [7:0] code = 8'd5;
  logic       div;
  int         edges = 0;

  dl_vco_model vco (.vco_en(vco_en), .band(band), .code(code), .div(div));

  always @(div) edges++;

  task automatic report(input string name);
    $display("%s %.3f %.9e %0d %.6e", name, $realtime, vco.f_osc_hz, edges, vco.i_supply_a);
  endtask

  initial begin
    #1 report("powerup");
    #1999 report("idle");
    vco_en = 1'b1;
    #19.9 report("starting");
    #0.2 report("started");
    edges = 0;
    #1000 report("running");

    band = 1'b1;
    code = 8'd3;
    edges = 0;
    #460 report("settling");
    #1 report("settled");
    edges = 0;
    #1000 report("high");

    vco_en = 1'b0;
    edges = 0;
    #100 report("disabled");
    $finish;
  end

endmodule

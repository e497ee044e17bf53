`timescale 1ns/1ps

// drives dl_vco_model through power-up, enable, a band change, the doubler, vtune and power-down, and prints the
// state around each time limit
module model_timing_tb;

  logic       pwr_en = 1'b1;
  logic       vco_en = 1'b0;
  logic       dbl_en = 1'b0;
  logic       band = 1'b0;
  logic [7:0] code = 8'd5;
  real        vtune = 0.0;
  logic       div;
  real        f_lo, f_dbl, i_supply;
  int         edges = 0;

  dl_vco_model vco (.pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .vtune(vtune),
                    .div(div), .f_lo(f_lo), .f_dbl(f_dbl), .i_supply(i_supply));

  always @(div) edges++;

  task automatic report(input string name);
    $display("%s %.3f %.9e %0d %.6e %.9e %b", name, $realtime, f_lo, edges, i_supply, f_dbl, div);
  endtask

  initial begin
    wait (vco.vtune_mid > 0.0);
    vtune = vco.vtune_mid;
    #1 report("powerup");
    #1999 report("idle");
    vco_en = 1'b1;
    #19.9 report("starting");
    #0.2 report("started");
    edges = 0;
    #1000 report("running");

    dbl_en = 1'b1;
    #1 report("doubled");
    dbl_en = 1'b0;

    band = 1'b1;
    code = 8'd3;
    edges = 0;
    #460 report("settling");
    #1 report("settled");
    edges = 0;
    #1000 report("high");

    // vtune below mid-control, at 0, and beyond the rails
    vtune = 0.25 * vco.vtune_mid;
    #1 report("tuned");
    vtune = 0.0;
    #1 report("vtune_low");
    vtune = -1.0;
    #1 report("vtune_below");
    vtune = 4.0 * vco.vtune_mid;
    #1 report("vtune_beyond");
    vtune = vco.vtune_mid;

    // disabled while div is high, where div runs
    fork
      @(posedge div);
      #100;
    join_any
    disable fork;
    #0.001 vco_en = 1'b0;
    edges = 0;
    #100 report("disabled");

    // off, then on again with vco_en already high: the band switch settles again from pwr_en
    pwr_en = 1'b0;
    #100 report("off");
    vco_en = 1'b1;
    #100 report("off_enabled");
    pwr_en = 1'b1;
    #460 report("repowering");
    #1 report("repowered");
    $finish;
  end

endmodule

`timescale 1ns/1ps

module codes_tb;

  localparam int  DIV_PERIODS = 4;
  localparam real TIMEOUT_NS = 20.0e3;
  localparam int  VTUNE_STEPS = 20;

  logic       pwr_en = 1'b1;
  logic       vco_en = 1'b0;
  logic       dbl_en = 1'b0;
  logic       band = 1'b0;
  logic [7:0] code = '0;
  real        vtune = 0.0;
  logic       div;
  real        f_lo, f_dbl, i_supply;

  dl_vco_model vco (.pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code), .vtune(vtune),
                    .div(div), .f_lo(f_lo), .f_dbl(f_dbl), .i_supply(i_supply));

  realtime first, last;
  bit      running;

  // a band change stops the tank until the band switch has settled
  task automatic oscillating(input int b);
    #1;
    fork
      wait (f_lo > 0.0);
      #(TIMEOUT_NS);
    join_any
    disable fork;
    if (!(f_lo > 0.0))
      $fatal(1, "codes_tb: band %0d does not oscillate", b);
  endtask

  task automatic report_mode(input string name);
    #1 $display("mode %s %.9e %.9e %.9e %b", name, i_supply, f_lo, f_dbl, div);
  endtask

  initial begin
    wait (vco.vtune_mid > 0.0);
    vtune = vco.vtune_mid;

    // every code of both bands at mid-control: the model's frequency, and the rate of div over a few periods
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
            wait (f_lo > 0.0);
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
        $display("code %0d %0d %.9e %.9e", b, c, f_lo, DIV_PERIODS / (last - first) * 1.0e9);
      end
    end

    // doubler band: the low band with code[7] low
    band = 1'b0;
    dbl_en = 1'b1;
    code = '0;
    oscillating(0);
    for (int c = 0; c < 128; c++) begin
      code = c;
      #1 $display("doubler %0d %.9e %.9e", c, f_lo, f_dbl);
    end
    dbl_en = 1'b0;

    // tuning law at the end codes and at the vtune bench's middle codes, where the file has the varactor's table
    for (int b = 0; b < 2; b++) begin
      int swept [3];
      if (vco.vtune_size[b] == 0) continue;
      swept = '{0, b ? 64 : 128, b ? 127 : 255};
      band = b;
      code = '0;
      oscillating(b);
      for (int i = 0; i < 3; i++) begin
        code = swept[i];
        for (int step = 0; step <= VTUNE_STEPS; step++) begin
          vtune = 2.0 * vco.vtune_mid * step / VTUNE_STEPS;
          #1 $display("vtune %0d %0d %.6f %.9e", b, swept[i], vtune, f_lo);
        end
      end
    end
    vtune = vco.vtune_mid;

    // supply current of each mode
    band = 1'b0;
    code = '0;
    oscillating(0);
    report_mode("low");
    dbl_en = 1'b1;
    report_mode("doubler");
    dbl_en = 1'b0;
    band = 1'b1;
    oscillating(1);
    report_mode("high");
    vco_en = 1'b0;
    report_mode("idle_high");
    band = 1'b0;
    report_mode("idle_low");
    pwr_en = 1'b0;
    report_mode("off");
    $finish;
  end

endmodule

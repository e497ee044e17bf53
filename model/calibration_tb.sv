`timescale 1ns/1ps

module calibration_tb;

  localparam real REF_HZ = 40.0e6;
  localparam int  WINDOW_CYCLES = 2048;
  localparam real TIMEOUT_NS = 3.0e6;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        dbl = 1'b0;
  logic [12:0] target = '0;
  logic        band_in = 1'b0;
  logic [7:0]  code_in = '0;
  logic        pwr_en, vco_en, dbl_en, band, div, done, stall, miss;
  logic [7:0]  code;
  logic [12:0] count;

  always #(0.5e9 / REF_HZ) clk_ref = ~clk_ref;

  dl_cal cal (
    .clk_ref(clk_ref), .rst_n(rst_n), .div(div), .search(1'b1), .dbl(dbl), .window(2'd3), .target(target),
    .band_in(band_in), .code_in(code_in), .pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band),
    .code(code), .count(count), .done(done), .stall(stall), .miss(miss)
  );

  dl_vco_model vco (.pwr_en(pwr_en), .vco_en(vco_en), .dbl_en(dbl_en), .band(band), .code(code),
                   .vtune(vco.vtune_mid), .div(div));

  // windows opened, and those that ran to their end
  int      windows = 0;
  int      full_windows = 0;
  realtime opened_at = 0.0;

  always @(posedge cal.open) begin
    windows++;
    opened_at = $realtime;
  end

  always @(negedge cal.open)
    if ($realtime - opened_at > (WINDOW_CYCLES - 0.5) * 1.0e9 / REF_HZ)
      full_windows++;

  string   path;
  string   modes_path;
  int      fd;
  int      modes_fd;
  real     target_hz;
  int      doubler;
  bit      finished;
  bit      target_band;
  int      index = 0;
  realtime released_at;
  realtime done_at;

  initial begin
    if (!$value$plusargs("targets=%s", path))
      $fatal(1, "calibration_tb: no +targets=PATH");
    if (!$value$plusargs("doubler=%s", modes_path))
      $fatal(1, "calibration_tb: no +doubler=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "calibration_tb: cannot open %s", path);
    modes_fd = $fopen(modes_path, "r");
    if (modes_fd == 0)
      $fatal(1, "calibration_tb: cannot open %s", modes_path);

    // a falling edge of rst_n, so that the div domain's flops are reset too
    #1;
    while ($fscanf(fd, "%g", target_hz) == 1) begin
      if ($fscanf(modes_fd, "%d", doubler) != 1)
        $fatal(1, "calibration_tb: %s has fewer lines than %s", modes_path, path);
      // Every other search starts from the slowest code of the other band, so
      // that it changes band and waits for the band switch. target_hz is the
      // tank's frequency, half the LO's in doubler mode.
      rst_n = 1'b0;
      dbl = doubler != 0;
      target_band = !dbl && target_hz > 3.8e9;
      band_in = index % 2 ? !target_band : target_band;
      code_in = index % 2 ? 8'hff : 8'h00;
      index++;
      target = $rtoi(target_hz / 64.0 * WINDOW_CYCLES / REF_HZ + 0.5);
      repeat (4) @(posedge clk_ref);
      #1 rst_n = 1'b1;
      released_at = $realtime;
      windows = 0;
      full_windows = 0;

      finished = 1'b0;
      fork
        begin
          wait (done === 1'b1);
          done_at = $realtime;
          finished = 1'b1;
        end
        #(TIMEOUT_NS);
      join_any
      disable fork;

      // done must hold, and the result must stand still, for a while after it rises
      repeat (32) @(posedge clk_ref);
      if (!finished || done !== 1'b1)
        $display("timeout %.9e %0d", target_hz, doubler);
      else
        $display("result %.9e %0d %0d %.9e %0d %0d %0d %0d %0d %.1f %0d %0d", target_hz, band, code,
                 vco.resonance(band, code), stall, count, miss, band_in, dbl_en, done_at - released_at, windows,
                 full_windows);
    end
    $fclose(fd);
    $fclose(modes_fd);
    $finish;
  end

endmodule

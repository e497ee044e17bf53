`timescale 1ns/1fs

module dl_vco_model (
  input  logic       pwr_en,
  input  logic       vco_en,
  input  logic       dbl_en,
  input  logic       band,
  input  logic [7:0] code,
  input  real        vtune,
  output logic       div,
  output real        f_lo,
  output real        f_dbl,
  output real        i_supply
);

  localparam int  TABLE_SIZE = 1024;
  localparam int  VTUNE_SIZE = 64;
  localparam real TWO_PI = 6.283185307179586;
  localparam real LN_10 = 2.302585092994046;

  real vdd;
  real c_fixed [2];
  real c_var [2];
  real c_bit [2][8];
  real tau_settle [2];
  real t_start [2];
  real i_running [2];
  real i_idle [2];
  real f_div_free_hz;
  real table_f [2][TABLE_SIZE];
  real table_b [2][TABLE_SIZE];
  int  table_size [2];
  real table_v [2][VTUNE_SIZE];
  real table_c [2][VTUNE_SIZE];
  int  vtune_size [2];

  // supply current in reset (dl_vco held off, the reference's 100 uA included) and the doubler's own current,
  // added in doubler mode; both from the block runs, and required
  real i_off = 0.0;
  real i_doubler = 0.0;
  bit  got_off = 0;
  bit  got_doubler = 0;

  // mid-control, for testbenches that hold vtune there
  real vtune_mid = 0.0;

  real f_osc_hz = 0.0;

  bit      dead;
  bit      free_run;
  bit      running = 1'b0;
  realtime enabled_at = 0.0;
  realtime settled_at = 0.0;
  event    wake;

  // parameter file

  string tokens [4];
  bit    got_vdd;
  bit    got_fixed [2];
  bit    got_var [2];
  bit    got_bit [2][8];
  bit    got_tau [2];
  bit    got_start [2];
  bit    got_supply [2];
  bit    got_idle [2];
  bit    got_free;

  task automatic read_number(input string token, output bit ok, output real value);
    string rest;
    ok = $sscanf(token, "%g%s", value, rest) == 1;
  endtask

  task automatic split(input string line, output int count);
    int start;
    start = -1;
    count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) begin
        if (start >= 0) begin
          if (count < 4) tokens[count] = line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  task automatic require(input bit present, input string path, input string name);
    if (!present) $fatal(1, "dl_vco_model: %s has no %s", path, name);
  endtask

  task automatic read_parameters();
    string path, line, name;
    real   value, x;
    bit    ok_value, ok_x;
    int    fd, count, line_number, b;

    if (!$value$plusargs("dl_vco_params=%s", path))
      $fatal(1, "dl_vco_model: no +dl_vco_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "dl_vco_model: cannot open %s", path);
    table_size[0] = 0;
    table_size[1] = 0;
    vtune_size[0] = 0;
    vtune_size[1] = 0;
    line_number = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      split(line, count);
      if (count == 0) continue;
      name = tokens[0];

      // tables: yl_bN frequency susceptance, cv_bN vtune capacitance
      if (name.len() == 5 && (name.substr(0, 3) == "yl_b" || name.substr(0, 3) == "cv_b")) begin
        b = name[4] - "0";
        ok_value = 0;
        ok_x = 0;
        if (count == 3) begin
          read_number(tokens[1], ok_x, x);
          read_number(tokens[2], ok_value, value);
        end
        if ((b != 0 && b != 1) || !ok_x || !ok_value)
          $fatal(1, "dl_vco_model: %s line %0d can't be read: %s", path, line_number, line);
        if (name[0] == "y") begin
          if (table_size[b] == TABLE_SIZE)
            $fatal(1, "dl_vco_model: %s holds more than %0d %s points", path, TABLE_SIZE, name);
          if (table_size[b] > 0 && x <= table_f[b][table_size[b] - 1])
            $fatal(1, "dl_vco_model: %s line %0d: %s is not sorted by frequency", path, line_number, name);
          table_f[b][table_size[b]] = x;
          table_b[b][table_size[b]] = value;
          table_size[b]++;
        end else begin
          if (vtune_size[b] == VTUNE_SIZE)
            $fatal(1, "dl_vco_model: %s holds more than %0d %s points", path, VTUNE_SIZE, name);
          if (vtune_size[b] > 0 && x <= table_v[b][vtune_size[b] - 1])
            $fatal(1, "dl_vco_model: %s line %0d: %s is not sorted by vtune", path, line_number, name);
          table_v[b][vtune_size[b]] = x;
          table_c[b][vtune_size[b]] = value;
          vtune_size[b]++;
        end
        continue;
      end

      ok_value = 0;
      if (count == 2) read_number(tokens[1], ok_value, value);
      if (!ok_value)
        $fatal(1, "dl_vco_model: %s line %0d can't be read: %s", path, line_number, line);
      if (name == "vdd") begin vdd = value; got_vdd = 1; end
      if (name == "f_div_free_hz") begin f_div_free_hz = value; got_free = 1; end
      if (name == "i_off") begin i_off = value; got_off = 1; end
      if (name == "i_doubler") begin i_doubler = value; got_doubler = 1; end
      for (b = 0; b < 2; b++) begin
        if (name == $sformatf("c_fixed_b%0d", b)) begin c_fixed[b] = value; got_fixed[b] = 1; end
        if (name == $sformatf("c_var_b%0d", b)) begin c_var[b] = value; got_var[b] = 1; end
        if (name == $sformatf("tau_settle_b%0d", b)) begin tau_settle[b] = value; got_tau[b] = 1; end
        if (name == $sformatf("t_start_b%0d", b)) begin t_start[b] = value; got_start[b] = 1; end
        if (name == $sformatf("i_supply_b%0d", b)) begin i_running[b] = value; got_supply[b] = 1; end
        if (name == $sformatf("i_idle_b%0d", b)) begin i_idle[b] = value; got_idle[b] = 1; end
        for (int k = 0; k < 8; k++)
          if (name == $sformatf("c_bit_b%0d_%0d", b, k)) begin c_bit[b][k] = value; got_bit[b][k] = 1; end
      end
    end
    $fclose(fd);

    // every name of the interface must be there; others are ignored
    require(got_vdd, path, "vdd");
    require(got_free, path, "f_div_free_hz");
    require(got_off, path, "i_off");
    require(got_doubler, path, "i_doubler");
    for (b = 0; b < 2; b++) begin
      if (table_size[b] < 2)
        $fatal(1, "dl_vco_model: %s has fewer than two yl_b%0d points", path, b);
      // without a cv table the varactor is known at mid-control only
      if (vtune_size[b] == 1)
        $fatal(1, "dl_vco_model: %s has one cv_b%0d point", path, b);
      if (vtune_size[b] > 1 && (table_v[b][0] > 0.0 || table_v[b][vtune_size[b] - 1] < vdd * (1.0 - 1.0e-9)))
        $fatal(1, "dl_vco_model: %s: cv_b%0d does not span 0 to vdd", path, b);
      require(got_fixed[b], path, $sformatf("c_fixed_b%0d", b));
      require(got_var[b], path, $sformatf("c_var_b%0d", b));
      require(got_tau[b], path, $sformatf("tau_settle_b%0d", b));
      require(got_start[b], path, $sformatf("t_start_b%0d", b));
      require(got_supply[b], path, $sformatf("i_supply_b%0d", b));
      for (int k = 0; k < 8; k++)
        require(got_bit[b][k], path, $sformatf("c_bit_b%0d_%0d", b, k));
      // without an idle current, the running one is reported while disabled
      if (!got_idle[b]) i_idle[b] = i_running[b];
    end
    vtune_mid = vdd / 2.0;
  endtask

  // tank: Im Y(f) = 2 pi f C(band, code, vtune) + Im Y_L(band, f), which rises through zero at resonance

  // The varactor is read linearly between its table's points and held at its ends beyond 0 and vdd, where it is
  // fully inverted or depleted.
  function automatic real varactor(input int b, input real v);
    int i;
    if (vtune_size[b] == 0) return c_var[b];
    if (v <= table_v[b][0]) return table_c[b][0];
    if (v >= table_v[b][vtune_size[b] - 1]) return table_c[b][vtune_size[b] - 1];
    i = 1;
    while (table_v[b][i] < v) i++;
    return table_c[b][i - 1] + (table_c[b][i] - table_c[b][i - 1]) * (v - table_v[b][i - 1])
           / (table_v[b][i] - table_v[b][i - 1]);
  endfunction

  function automatic real capacitance(input int b, input logic [7:0] bits, input real v);
    real total;
    total = c_fixed[b] + varactor(b, v);
    for (int k = 0; k < 8; k++)
      if (bits[k]) total += c_bit[b][k];
    return total;
  endfunction

  function automatic real resonance_at(input int b, input logic [7:0] bits, input real v);
    real c, below, above;
    c = capacitance(b, bits, v);
    for (int i = 0; i + 1 < table_size[b]; i++) begin
      below = TWO_PI * table_f[b][i] * c + table_b[b][i];
      above = TWO_PI * table_f[b][i + 1] * c + table_b[b][i + 1];
      if (below <= 0.0 && above > 0.0)
        return table_f[b][i] + (table_f[b][i + 1] - table_f[b][i]) * -below / (above - below);
    end
    return 0.0;
  endfunction

  // at the present vtune, for testbenches that read a code's frequency without running it
  function automatic real resonance(input int b, input logic [7:0] bits);
    return resonance_at(b, bits, vtune);
  endfunction

  // state

  function automatic real oscillation();
    real f;
    if (!running || (^{band, code}) === 1'bx || dead || free_run) return 0.0;
    if ($realtime < enabled_at + t_start[band] * 1.0e9 || $realtime < settled_at) return 0.0;
    if (vtune_size[band] == 0 && (vtune > vtune_mid + 1.0e-6 || vtune < vtune_mid - 1.0e-6))
      $fatal(1, "dl_vco_model: vtune is %g V, and the parameter file holds band %0d's varactor at mid-control only",
             vtune, band);
    f = resonance(band, code);
    if (f == 0.0)
      $fatal(1, "dl_vco_model: band %0d code %0d vtune %g V resonates outside the yl_b%0d table", band, code,
             vtune, band);
    return f;
  endfunction

  function automatic real supply();
    real total;
    if (pwr_en !== 1'b1) return i_off;
    if (band !== 1'b0 && band !== 1'b1) return 0.0;
    total = vco_en === 1'b1 ? i_running[band] : i_idle[band];
    if (dbl_en === 1'b1) total += i_doubler;
    return total;
  endfunction

  // wakes the state update when the start-up or the band settling runs out
  event rearm;

  initial begin : alarms
    realtime due;
    forever begin
      due = settled_at;
      if (running && (band === 1'b0 || band === 1'b1) && enabled_at + t_start[band] * 1.0e9 > due)
        due = enabled_at + t_start[band] * 1.0e9;
      if (due > $realtime) begin
        // rounded up a time step, so the update sees the time as passed
        fork
          #(due - $realtime + 0.001) ->wake;
          @(rearm);
        join_any
        disable fork;
      end else begin
        @(rearm);
      end
    end
  end

  initial begin
    read_parameters();
    dead = $test$plusargs("dl_vco_dead");
    free_run = $test$plusargs("dl_vco_free_run");

    // power-up counts as a band change
    if (band === 1'b0 || band === 1'b1)
      settled_at = tau_settle[band] * LN_10 * 1.0e9;
    running = pwr_en === 1'b1 && vco_en === 1'b1;
    ->rearm;
    ->wake;
  end

  // the start-up runs from the later of pwr_en and vco_en
  always @(pwr_en, vco_en) begin
    if (pwr_en === 1'b1 && vco_en === 1'b1 && !running) enabled_at = $realtime;
    running = pwr_en === 1'b1 && vco_en === 1'b1;
    ->rearm;
  end

  // a band change, or power-up, leaves the switch's terminals off their rails until the pulls recharge the
  // blocking caps
  always @(band, posedge pwr_en) begin
    if (band === 1'b0 || band === 1'b1) begin
      settled_at = $realtime + tau_settle[band] * LN_10 * 1.0e9;
      ->rearm;
    end
  end

  initial begin
    f_lo = 0.0;
    f_dbl = 0.0;
    i_supply = 0.0;
  end

  always @(pwr_en, vco_en, dbl_en, band, code, vtune, wake) begin
    #0;
    f_osc_hz = oscillation();
    f_lo = f_osc_hz;
    f_dbl = dbl_en === 1'b1 ? 2.0 * f_osc_hz : 0.0;
    i_supply = supply();
    if (!running)
      set_rate(0.0, 1'b1);
    else if (free_run)
      set_rate(2.0 * f_div_free_hz, 1'b0);
    else
      set_rate(f_osc_hz / 32.0, 1'b0);
  end

  // div: one edge every 32 periods, phase kept across changes of rate
  // Between changes of rate the loop waits a fixed half period and reads no simulation time, which keeps the
  // per-edge work small; the femtosecond precision keeps the rounding of that wait below 1e-6 of a period.

  real     edge_rate = 0.0;
  real     half_ns = 0.0;
  realtime edge_due = 0.0;
  realtime wait_ns = 0.0;
  bit      held_low = 1'b1;
  event    retime;

  task automatic set_rate(input real rate, input bit low);
    realtime now;
    if (rate == edge_rate && low == held_low) return;
    now = $realtime;
    // the share of the half period still to run carries over to the new rate
    if (rate == 0.0) wait_ns = 0.0;
    else if (edge_rate == 0.0) wait_ns = 1.0e9 / rate;
    else wait_ns = (edge_due - now) / half_ns * 1.0e9 / rate;
    // An edge due in this very time step can leave a remainder just below zero, which a delay would read as a
    // huge unsigned time and stop div for good.
    if (wait_ns < 0.0) wait_ns = 0.0;
    edge_rate = rate;
    held_low = low;
    half_ns = rate == 0.0 ? 0.0 : 1.0e9 / rate;
    edge_due = now + wait_ns;
    ->retime;
  endtask

  // a change of rate restarts the loop
  always @(retime) disable edges;

  initial div = 1'b0;

  // with the macro off or disabled the prescaler holds div low; a dead tank leaves it where it stopped
  always begin : edges
    if (edge_rate > 0.0) begin
      #(wait_ns) div = ~div;
      forever begin
        edge_due += half_ns;
        #(half_ns) div = ~div;
      end
    end else begin
      if (held_low) div = 1'b0;
      @(retime);
    end
  end

endmodule

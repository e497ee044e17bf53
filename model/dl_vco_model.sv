`timescale 1ns/1fs

module dl_vco_model (
  input  logic       vco_en,
  input  logic       band,
  input  logic [7:0] code,
  output logic       div
);

  localparam int  TABLE_SIZE = 1024;
  localparam real TWO_PI = 6.283185307179586;
  localparam real LN_10 = 2.302585092994046;

  real c_fixed [2];
  real c_var [2];
  real c_bit [2][8];
  real tau_settle [2];
  real t_start [2];
  real i_supply [2];
  real i_idle [2];
  real f_div_free_hz;
  real table_f [2][TABLE_SIZE];
  real table_b [2][TABLE_SIZE];
  int  table_size [2];

  real f_osc_hz = 0.0;
  real i_supply_a = 0.0;

  bit      dead;
  bit      free_run;
  realtime enabled_at = 0.0;
  realtime settled_at = 0.0;
  event    wake;

  // parameter file

  string tokens [4];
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
    real   value, frequency;
    bit    ok_value, ok_frequency;
    int    fd, count, line_number, b;

    if (!$value$plusargs("dl_vco_params=%s", path))
      $fatal(1, "dl_vco_model: no +dl_vco_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "dl_vco_model: cannot open %s", path);
    table_size[0] = 0;
    table_size[1] = 0;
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

      if (name.len() == 5 && name.substr(0, 3) == "yl_b") begin
        b = name[4] - "0";
        ok_value = 0;
        ok_frequency = 0;
        if (count == 3) begin
          read_number(tokens[1], ok_frequency, frequency);
          read_number(tokens[2], ok_value, value);
        end
        if ((b != 0 && b != 1) || !ok_frequency || !ok_value)
          $fatal(1, "dl_vco_model: %s line %0d can't be read: %s", path, line_number, line);
        if (table_size[b] == TABLE_SIZE)
          $fatal(1, "dl_vco_model: %s holds more than %0d yl_b%0d points", path, TABLE_SIZE, b);
        if (table_size[b] > 0 && frequency <= table_f[b][table_size[b] - 1])
          $fatal(1, "dl_vco_model: %s line %0d: yl_b%0d is not sorted by frequency", path, line_number, b);
        table_f[b][table_size[b]] = frequency;
        table_b[b][table_size[b]] = value;
        table_size[b]++;
        continue;
      end

      ok_value = 0;
      if (count == 2) read_number(tokens[1], ok_value, value);
      if (!ok_value)
        $fatal(1, "dl_vco_model: %s line %0d can't be read: %s", path, line_number, line);
      if (name == "f_div_free_hz") begin
        f_div_free_hz = value;
        got_free = 1;
      end
      for (b = 0; b < 2; b++) begin
        if (name == $sformatf("c_fixed_b%0d", b)) begin c_fixed[b] = value; got_fixed[b] = 1; end
        if (name == $sformatf("c_var_b%0d", b)) begin c_var[b] = value; got_var[b] = 1; end
        if (name == $sformatf("tau_settle_b%0d", b)) begin tau_settle[b] = value; got_tau[b] = 1; end
        if (name == $sformatf("t_start_b%0d", b)) begin t_start[b] = value; got_start[b] = 1; end
        if (name == $sformatf("i_supply_b%0d", b)) begin i_supply[b] = value; got_supply[b] = 1; end
        if (name == $sformatf("i_idle_b%0d", b)) begin i_idle[b] = value; got_idle[b] = 1; end
        for (int k = 0; k < 8; k++)
          if (name == $sformatf("c_bit_b%0d_%0d", b, k)) begin c_bit[b][k] = value; got_bit[b][k] = 1; end
      end
    end
    $fclose(fd);

    // every name of the interface must be there; others are ignored
    require(got_free, path, "f_div_free_hz");
    for (b = 0; b < 2; b++) begin
      if (table_size[b] < 2)
        $fatal(1, "dl_vco_model: %s has fewer than two yl_b%0d points", path, b);
      require(got_fixed[b], path, $sformatf("c_fixed_b%0d", b));
      require(got_var[b], path, $sformatf("c_var_b%0d", b));
      require(got_tau[b], path, $sformatf("tau_settle_b%0d", b));
      require(got_start[b], path, $sformatf("t_start_b%0d", b));
      require(got_supply[b], path, $sformatf("i_supply_b%0d", b));
      for (int k = 0; k < 8; k++)
        require(got_bit[b][k], path, $sformatf("c_bit_b%0d_%0d", b, k));
      // without an idle current, the running one is reported while disabled
      if (!got_idle[b]) i_idle[b] = i_supply[b];
    end
  endtask

  // tank: Im Y(f) = 2 pi f C(band, code) + Im Y_L(band, f), which rises through zero at resonance

  function automatic real capacitance(input int b, input logic [7:0] bits);
    real total;
    total = c_fixed[b] + c_var[b];
    for (int k = 0; k < 8; k++)
      if (bits[k]) total += c_bit[b][k];
    return total;
  endfunction

  function automatic real resonance(input int b, input logic [7:0] bits);
    real c, below, above;
    c = capacitance(b, bits);
    for (int i = 0; i + 1 < table_size[b]; i++) begin
      below = TWO_PI * table_f[b][i] * c + table_b[b][i];
      above = TWO_PI * table_f[b][i + 1] * c + table_b[b][i + 1];
      if (below <= 0.0 && above > 0.0)
        return table_f[b][i] + (table_f[b][i + 1] - table_f[b][i]) * -below / (above - below);
    end
    return 0.0;
  endfunction

  // state

  function automatic real oscillation();
    real f;
    if (vco_en !== 1'b1 || (^{band, code}) === 1'bx || dead || free_run) return 0.0;
    if ($realtime < enabled_at + t_start[band] * 1.0e9 || $realtime < settled_at) return 0.0;
    f = resonance(band, code);
    if (f == 0.0)
      $fatal(1, "dl_vco_model: band %0d code %0d resonates outside the yl_b%0d table", band, code, band);
    return f;
  endfunction

  // wakes the state update when the start-up or the band settling runs out
  event rearm;

  initial begin : alarms
    realtime due;
    forever begin
      due = settled_at;
      if (vco_en === 1'b1 && (band === 1'b0 || band === 1'b1) && enabled_at + t_start[band] * 1.0e9 > due)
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
    if (band === 1'b0 || band === 1'b1) begin
      settled_at = tau_settle[band] * LN_10 * 1.0e9;
      ->rearm;
    end
  end

  always @(posedge vco_en) begin
    enabled_at = $realtime;
    ->rearm;
  end

  // a band change leaves the switch's terminals off their rails until the pulls recharge the blocking caps
  always @(band) begin
    if (band === 1'b0 || band === 1'b1) begin
      settled_at = $realtime + tau_settle[band] * LN_10 * 1.0e9;
      ->rearm;
    end
  end

  always @(vco_en, band, code, wake) begin
    #0;
    f_osc_hz = oscillation();
    i_supply_a = (band !== 1'b0 && band !== 1'b1) ? 0.0 : vco_en === 1'b1 ? i_supply[band] : i_idle[band];
    if (free_run && vco_en === 1'b1)
      set_rate(2.0 * f_div_free_hz);
    else
      set_rate(f_osc_hz / 32.0);
  end

  // div: one edge every 32 periods, phase kept across changes of rate
  // Between changes of rate the loop waits a fixed half period and reads no simulation time, which keeps the
  // per-edge work small; the femtosecond precision keeps the rounding of that wait below 1e-6 of a period.

  real     edge_rate = 0.0;
  real     half_ns = 0.0;
  realtime edge_due = 0.0;
  realtime wait_ns = 0.0;
  event    retime;

  task automatic set_rate(input real rate);
    realtime now;
    if (rate == edge_rate) return;
    now = $realtime;
    // the share of the half period still to run carries over to the new rate
    if (rate == 0.0) wait_ns = 0.0;
    else if (edge_rate == 0.0) wait_ns = 1.0e9 / rate;
    else wait_ns = (edge_due - now) / half_ns * 1.0e9 / rate;
    // An edge due in this very time step can leave a remainder just below zero, which a delay would read as a
    // huge unsigned time and stop div for good.
    if (wait_ns < 0.0) wait_ns = 0.0;
    edge_rate = rate;
    half_ns = rate == 0.0 ? 0.0 : 1.0e9 / rate;
    edge_due = now + wait_ns;
    ->retime;
  endtask

  // a change of rate restarts the loop
  always @(retime) disable edges;

  initial div = 1'b0;

  always begin : edges
    if (edge_rate > 0.0) begin
      #(wait_ns) div = ~div;
      forever begin
        edge_due += half_ns;
        #(half_ns) div = ~div;
      end
    end else begin
      @(retime);
    end
  end

endmodule

`timescale 1ns/1ps

module dl_cal (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        div,
  input  logic        search,
  input  logic        dbl,
  input  logic [1:0]  window,
  input  logic [12:0] target,
  input  logic        band_in,
  input  logic [7:0]  code_in,
  output logic        pwr_en,
  output logic        vco_en,
  output logic        dbl_en,
  output logic        band,
  output logic [7:0]  code,
  output logic [12:0] count,
  output logic        done,
  output logic        stall,
  output logic        miss
);

  localparam int BAND_WAIT_CYCLES = 48;
  localparam int SETTLE_CYCLES = 3;
  localparam int CODE_SETTLE_CYCLES = 8;
  localparam int TIMEOUT_EXTRA = 16;
  localparam int GUARD_COUNTS = 2;

  typedef enum logic [2:0] {IDLE, PICK, BAND_WAIT, SETTLE, WINDOW, CLOSE, DECIDE, FINISH} state_t;
  typedef enum logic [2:0] {FASTEST, SLOWEST, APPROXIMATE, CHOOSE, KEPT_FULL, CLEARED_FULL} step_t;

  state_t      state;
  step_t       step;
  logic [1:0]  run_sync;
  logic [1:0]  window_q;
  logic        search_q;
  logic [11:0] timer;
  logic [11:0] window_last;
  logic        open;
  logic [1:0]  closed_sync;
  logic        reopened;

  logic        band_latch;
  logic [7:0]  code_latch;
  logic        dbl_latch;
  logic        own;
  logic        band_q;
  logic [7:0]  code_q;
  logic [7:0]  trial_bit;

  // partial counts and the search's two candidates
  logic        mark;
  logic        asked;
  logic [1:0]  marked_sync;
  logic [2:0]  mark_shift;
  logic        cut;
  logic [12:0] reading;
  logic [2:0]  reading_shift;
  logic [17:0] fast_scaled;
  logic [7:0]  kept_code;
  logic [12:0] kept_count;
  logic        kept_full;
  logic [7:0]  cleared_code;
  logic [12:0] cleared_count;
  logic        cleared_full;
  logic        cleared_any;

  logic [1:0]  open_sync;
  logic        armed;
  logic        closed;
  logic [12:0] edges;
  logic [1:0]  mark_sync;
  logic        marked;
  logic [12:0] snapshot;

  // modes
  // The latches are open during reset only, so band, code and the doubler
  // mode hold the inputs' values at release with no clk_ref edge. band_in,
  // code_in and dbl must be steady while rst_n rises. The search's registers
  // take over band and code from the latches on their first write.
  wire [7:0] code_in_masked = {code_in[7] & ~band_in & ~dbl, code_in[6:0]};

  always_latch begin
    if (!rst_n) begin
      band_latch <= band_in;
      code_latch <= code_in_masked;
      dbl_latch  <= dbl;
    end
  end

  // pwr_en is rst_n itself, so the blocks have the whole band wait to wake
  assign pwr_en = rst_n;
  assign dbl_en = rst_n & dbl_latch;
  assign band = own ? band_q : band_latch;
  assign code = own ? code_q : code_latch;

  // last cycle of the window
  always_comb begin
    case (window_q)
      2'd0:    window_last = 12'd7;
      2'd1:    window_last = 12'd63;
      2'd2:    window_last = 12'd511;
      default: window_last = 12'd2047;
    endcase
  end

  // count of 3.8 GHz over the window, 11.875 rounded down at 8 cycles
  logic [12:0] band_threshold;

  always_comb begin
    case (window_q)
      2'd0:    band_threshold = 13'd11;
      2'd1:    band_threshold = 13'd95;
      2'd2:    band_threshold = 13'd760;
      default: band_threshold = 13'd3040;
    endcase
  end

  // partial counts
  // A count may be read while its window runs, after 64 cycles and every
  // fourfold after that, as if a shorter window had closed there. shift scales
  // such a reading to the full window. Windows of 64 cycles or less are only
  // read at their end.
  logic       checkpoint;
  logic [2:0] checkpoint_shift;

  always_comb begin
    checkpoint = 1'b0;
    checkpoint_shift = 3'd0;
    case (timer)
      12'd63: begin
        checkpoint = window_q >= 2'd2;
        checkpoint_shift = window_q == 2'd3 ? 3'd5 : 3'd3;
      end
      12'd255: begin
        checkpoint = window_q >= 2'd2;
        checkpoint_shift = window_q == 2'd3 ? 3'd3 : 3'd1;
      end
      12'd1023: begin
        checkpoint = window_q == 2'd3;
        checkpoint_shift = 3'd1;
      end
      default: ;
    endcase
  end

  // A reading still owed when its window ended is dropped at the next window's
  // start, and no new checkpoint is asked for until it has come back.
  wire        pending = mark != marked_sync[1];
  wire        answered = asked && !pending;
  wire        early = step == FASTEST || step == SLOWEST || step == APPROXIMATE;

  // search arithmetic
  // One reading is judged at a time: the partial reading while a window runs,
  // the count as its window closes, and the held reading after that. Scaled to
  // the full window, it is compared with the target. A partial reading only
  // decides when it lies more than GUARD_COUNTS of its own counts from the
  // scaled target, because each count can be one off.
  logic [12:0] value;
  logic [2:0]  value_shift;

  always_comb begin
    case (state)
      WINDOW: begin
        value = snapshot;
        value_shift = mark_shift;
      end
      CLOSE: begin
        value = edges;
        value_shift = 3'd0;
      end
      default: begin
        value = reading;
        value_shift = reading_shift;
      end
    endcase
  end

  // For whole counts, an error above target >> 8 (rounded down) is exactly an
  // error above target / 256.
  function automatic logic off_target(input logic [17:0] error);
    return error > {13'd0, target[12:8]};
  endfunction

  function automatic logic [12:0] error_of(input logic [12:0] count_value);
    return count_value >= target ? count_value - target : target - count_value;
  endfunction

  wire [17:0] scaled = {5'd0, value} << value_shift;
  wire [18:0] offset = {1'b0, scaled} - {6'd0, target};
  wire        keep = !offset[18];
  wire [17:0] distance = keep ? offset[17:0] : 18'd0 - offset[17:0];
  wire        clear = distance > (18'(GUARD_COUNTS) << value_shift);
  wire        off = off_target(distance);

  // A count that does not fall by more than 1/32 of the target from code 0 to
  // the band's top code comes from the prescaler running free on a dead tank.
  wire        dead = {1'b0, fast_scaled} <= {1'b0, scaled} + {10'd0, target[12:5]};

  wire        doubled = band_q | dbl_latch;
  wire        high_band = !dbl_latch && target > band_threshold;
  wire [7:0]  code_top = {~doubled, 7'h7f};
  wire [7:0]  trial_first = doubled ? 8'h40 : 8'h80;
  wire        counted = closed_sync[1] && reopened;
  wire        reading_full = reading_shift == 3'd0;
  wire [7:0]  next_trial = (keep ? code_q : code_q & ~trial_bit) | (trial_bit >> 1);
  wire [12:0] kept_error = error_of(kept_count);
  wire [12:0] cleared_error = error_of(cleared_count);
  wire        take_cleared = cleared_any && cleared_error < kept_error;

  // a partial reading that ends its count early
  wire        stop_early = step == FASTEST || (step == SLOWEST && !dead) || (step == APPROXIMATE && clear);

  // reset release
  // Every clk_ref flop below only moves once run_sync[1] is high, so the
  // asynchronous release of rst_n itself can't upset them.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      run_sync <= 2'b00;
    else
      run_sync <= {run_sync[0], 1'b1};
  end

  // count sequence and search
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      step          <= FASTEST;
      vco_en        <= 1'b0;
      window_q      <= 2'd0;
      search_q      <= 1'b0;
      timer         <= 12'd0;
      open          <= 1'b0;
      reopened      <= 1'b0;
      count         <= 13'd0;
      done          <= 1'b0;
      stall         <= 1'b0;
      miss          <= 1'b0;
      own           <= 1'b0;
      band_q        <= 1'b0;
      code_q        <= 8'd0;
      trial_bit     <= 8'd0;
      mark          <= 1'b0;
      asked         <= 1'b0;
      mark_shift    <= 3'd0;
      cut           <= 1'b0;
      reading       <= 13'd0;
      reading_shift <= 3'd0;
      fast_scaled   <= 18'd0;
      kept_code     <= 8'd0;
      kept_count    <= 13'd0;
      kept_full     <= 1'b0;
      cleared_code  <= 8'd0;
      cleared_count <= 13'd0;
      cleared_full  <= 1'b0;
      cleared_any   <= 1'b0;
    end else begin
      if (answered)
        asked <= 1'b0;

      case (state)
        // The wait counts from release, so vco_en stays low through the first
        // BAND_WAIT_CYCLES clk_ref edges: timer starts at the edges already
        // taken, two in the synchroniser and this one.
        IDLE: begin
          if (run_sync[1]) begin
            window_q <= window;
            search_q <= search;
            timer    <= 12'd3;
            if (search)
              state <= PICK;
            else
              state <= BAND_WAIT;
          end
        end

        // band from the target and its code 0, with the wait restarted on a band change
        PICK: begin
          own    <= 1'b1;
          band_q <= high_band;
          code_q <= 8'd0;
          timer  <= high_band != band ? 12'd1 : timer + 12'd1;
          state  <= BAND_WAIT;
        end

        // The settling wait after a code change is CODE_SETTLE_CYCLES long;
        // after enable it is SETTLE_CYCLES, so timer starts past the cycles
        // that the shorter wait leaves out.
        BAND_WAIT: begin
          timer <= timer + 12'd1;
          if (timer == BAND_WAIT_CYCLES) begin
            vco_en <= 1'b1;
            timer  <= 12'(CODE_SETTLE_CYCLES - SETTLE_CYCLES);
            state  <= SETTLE;
          end
        end

        SETTLE: begin
          timer <= timer + 12'd1;
          if (timer == CODE_SETTLE_CYCLES - 1) begin
            timer    <= 12'd0;
            open     <= 1'b1;
            reopened <= 1'b0;
            asked    <= 1'b0;
            state    <= WINDOW;
          end
        end

        // closed is still high from the last count until the div domain sees
        // the new window, so it only counts once it has been seen low
        WINDOW: begin
          timer <= timer + 12'd1;
          if (!closed_sync[1])
            reopened <= 1'b1;
          if (search_q && early && checkpoint && !pending && !asked) begin
            mark       <= ~mark;
            asked      <= 1'b1;
            mark_shift <= checkpoint_shift;
          end
          if (timer == window_last) begin
            open  <= 1'b0;
            state <= CLOSE;
          end else if (answered && stop_early) begin
            open          <= 1'b0;
            cut           <= 1'b1;
            reading       <= snapshot;
            reading_shift <= mark_shift;
            timer         <= window_last + 12'd1;
            state         <= CLOSE;
          end
        end

        // a count cut short waits for its window to close like a full one
        CLOSE: begin
          timer <= timer + 12'd1;
          if (!closed_sync[1])
            reopened <= 1'b1;
          if (counted) begin
            cut <= 1'b0;
            if (!cut) begin
              count         <= edges;
              reading       <= edges;
              reading_shift <= 3'd0;
            end
            if (search_q) begin
              state <= DECIDE;
            end else begin
              done  <= 1'b1;
              miss  <= off;
              state <= FINISH;
            end
          end else if (timer == window_last + TIMEOUT_EXTRA) begin
            count <= 13'd0;
            stall <= 1'b1;
            done  <= 1'b1;
            miss  <= target != 13'd0;
            state <= FINISH;
          end
        end

        DECIDE: begin
          timer <= 12'd0;
          state <= SETTLE;
          case (step)
            // the band's two end codes
            FASTEST: begin
              fast_scaled <= scaled;
              kept_code   <= code_q;
              kept_count  <= reading;
              kept_full   <= reading_full;
              code_q      <= code_top;
              step        <= SLOWEST;
            end

            // a dead tank ends the search with the top code's full count
            SLOWEST: begin
              if (dead) begin
                stall <= 1'b1;
                done  <= 1'b1;
                miss  <= off;
                state <= FINISH;
              end else begin
                trial_bit <= trial_first;
                code_q    <= trial_first;
                step      <= APPROXIMATE;
              end
            end

            // A bit stays set while the count is still at or above the target.
            // The last code kept and the last code cleared end up one code
            // apart, on either side of the target.
            APPROXIMATE: begin
              if (keep) begin
                kept_code  <= code_q;
                kept_count <= reading;
                kept_full  <= reading_full;
              end else begin
                cleared_code  <= code_q;
                cleared_count <= reading;
                cleared_full  <= reading_full;
                cleared_any   <= 1'b1;
              end
              if (trial_bit[0]) begin
                step  <= CHOOSE;
                state <= DECIDE;
              end else begin
                trial_bit <= trial_bit >> 1;
                code_q    <= next_trial;
              end
            end

            // each candidate counted over the full window, then the nearer one
            CHOOSE: begin
              if (!kept_full) begin
                code_q <= kept_code;
                step   <= KEPT_FULL;
              end else if (cleared_any && !cleared_full) begin
                code_q <= cleared_code;
                step   <= CLEARED_FULL;
              end else begin
                code_q <= take_cleared ? cleared_code : kept_code;
                count  <= take_cleared ? cleared_count : kept_count;
                miss   <= off_target({5'd0, take_cleared ? cleared_error : kept_error});
                done   <= 1'b1;
                state  <= FINISH;
              end
            end

            KEPT_FULL: begin
              kept_count <= reading;
              kept_full  <= 1'b1;
              step       <= CHOOSE;
              state      <= DECIDE;
            end

            default: begin
              cleared_count <= reading;
              cleared_full  <= 1'b1;
              step          <= CHOOSE;
              state         <= DECIDE;
            end
          endcase
        end

        FINISH: ;

        default: state <= IDLE;
      endcase
    end
  end

  // div domain handshakes back into clk_ref
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      closed_sync <= 2'b00;
      marked_sync <= 2'b00;
    end else begin
      closed_sync <= {closed_sync[0], closed};
      marked_sync <= {marked_sync[0], marked};
    end
  end

  // div domain
  // No reset synchroniser is needed here: open and mark stay low for several
  // div periods after reset, so every flop's next value equals its reset
  // value when rst_n is released. A mark is taken two div edges after its
  // toggle, as a close is, so a partial reading spans exactly the cycles up to
  // its checkpoint.
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      open_sync <= 2'b00;
      armed     <= 1'b0;
      closed    <= 1'b0;
      edges     <= 13'd0;
      mark_sync <= 2'b00;
      marked    <= 1'b0;
      snapshot  <= 13'd0;
    end else begin
      open_sync <= {open_sync[0], open};
      mark_sync <= {mark_sync[0], mark};
      marked    <= mark_sync[1];
      if (mark_sync[1] != marked)
        snapshot <= armed ? edges : 13'd0;
      if (open_sync[1]) begin
        edges  <= armed ? edges + 13'd1 : 13'd1;
        armed  <= 1'b1;
        closed <= 1'b0;
      end else if (armed) begin
        armed  <= 1'b0;
        closed <= 1'b1;
      end
    end
  end

endmodule

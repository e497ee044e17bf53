`timescale 1ns/1ps

module dl_cal (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        div,
  input  logic        search,
  input  logic [1:0]  window,
  input  logic [12:0] target,
  input  logic        band_in,
  input  logic [7:0]  code_in,
  output logic        vco_en,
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

  typedef enum logic [2:0] {IDLE, BAND_WAIT, SETTLE, WINDOW, CLOSE, DECIDE, FINISH} state_t;
  typedef enum logic [2:0] {FIRST, FASTEST, SLOWEST, APPROXIMATE, LOWER, UPPER} step_t;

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
  logic        own;
  logic        band_q;
  logic [7:0]  code_q;
  logic [7:0]  trial_bit;
  logic        result_zero;
  logic [7:0]  best_code;
  logic [12:0] best_count;

  logic [1:0]  open_sync;
  logic        armed;
  logic        closed;
  logic [12:0] edges;

  // band and code
  // The latches are open during reset only, so band and code hold the inputs'
  // values at release with no clk_ref edge. band_in and code_in must be steady
  // while rst_n rises. The search's registers take over from the latches on
  // its first write.
  wire [7:0] code_in_masked = {code_in[7] & ~band_in, code_in[6:0]};

  always_latch begin
    if (!rst_n) begin
      band_latch <= band_in;
      code_latch <= code_in_masked;
    end
  end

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

  // search arithmetic
  // In CLOSE the difference is taken on edges once the window has closed (0
  // on a timeout), so that miss can rise in the same cycle as done.
  wire        counted = closed_sync[1] && reopened;
  wire [12:0] measured = state != CLOSE ? count : counted ? edges : 13'd0;
  wire        high_band = target > band_threshold;
  wire [7:0]  code_top = {~band_q, 7'h7f};
  wire [7:0]  trial_first = band_q ? 8'h40 : 8'h80;
  wire [13:0] offset = {1'b0, measured} - {1'b0, target};
  wire [13:0] best_offset = {1'b0, best_count} - {1'b0, target};
  wire [12:0] error = offset[13] ? 13'd0 - offset[12:0] : offset[12:0];
  wire [12:0] best_error = best_offset[13] ? 13'd0 - best_offset[12:0] : best_offset[12:0];
  wire        better = error < best_error;
  wire [7:0]  kept = offset[13] ? code_q & ~trial_bit : code_q;
  wire [8:0]  code_up = {1'b0, code_q} + 9'd2;

  // A count that does not fall by more than 1/32 of the target from code 0 to
  // the band's top code comes from the prescaler running free on a dead tank.
  // The search then ends with stall and done, and count keeps that last count,
  // which a stopped div (count 0) never gives. best_count still holds code 0's
  // count when the top code's count is checked.
  wire        dead_tank = {1'b0, best_count} <= {1'b0, count} + {6'd0, target[12:5]};

  // error of the count held once done rises
  // For whole counts, an error above target >> 8 (rounded down) is exactly an
  // error above target / 256.
  wire [12:0] final_error = step == UPPER && !better ? best_error : error;
  wire        off_target = final_error > {8'd0, target[12:8]};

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
      step          <= FIRST;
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
      result_zero   <= 1'b0;
      best_code     <= 8'd0;
      best_count    <= 13'd0;
    end else begin
      case (state)
        // The wait counts from release, so vco_en stays low through the first
        // BAND_WAIT_CYCLES clk_ref edges: timer starts at the edges already
        // taken, two in the synchroniser and this one.
        IDLE: begin
          if (run_sync[1]) begin
            window_q <= window;
            search_q <= search;
            timer    <= 12'd3;
            state    <= BAND_WAIT;
          end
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
            state    <= WINDOW;
          end
        end

        // closed is still high from the last count until the div domain sees
        // the new window, so it only counts once it has been seen low
        WINDOW: begin
          timer <= timer + 12'd1;
          if (!closed_sync[1])
            reopened <= 1'b1;
          if (timer == window_last) begin
            open  <= 1'b0;
            state <= CLOSE;
          end
        end

        CLOSE: begin
          timer <= timer + 12'd1;
          if (!closed_sync[1])
            reopened <= 1'b1;
          if (counted) begin
            count <= edges;
            if (search_q) begin
              state <= DECIDE;
            end else begin
              done  <= 1'b1;
              miss  <= off_target;
              state <= FINISH;
            end
          end else if (timer == window_last + TIMEOUT_EXTRA) begin
            count <= 13'd0;
            stall <= 1'b1;
            done  <= 1'b1;
            miss  <= off_target;
            state <= FINISH;
          end
        end

        DECIDE: begin
          timer <= 12'd0;
          state <= SETTLE;
          case (step)
            // band from the target, then the band's two end codes
            FIRST: begin
              own    <= 1'b1;
              band_q <= high_band;
              code_q <= 8'd0;
              step   <= FASTEST;
              if (high_band != band) begin
                vco_en <= 1'b0;
                timer  <= 12'd1;
                state  <= BAND_WAIT;
              end
            end

            FASTEST: begin
              best_code  <= code_q;
              best_count <= count;
              code_q     <= code_top;
              step       <= SLOWEST;
            end

            SLOWEST: begin
              if (better) begin
                best_code  <= code_q;
                best_count <= count;
              end
              if (dead_tank) begin
                stall <= 1'b1;
                done  <= 1'b1;
                miss  <= off_target;
                state <= FINISH;
              end else begin
                trial_bit <= trial_first;
                code_q    <= trial_first;
                step      <= APPROXIMATE;
              end
            end

            // a bit stays set while the count is still at or above the target
            APPROXIMATE: begin
              if (better) begin
                best_code  <= code_q;
                best_count <= count;
              end
              if (trial_bit[0]) begin
                result_zero <= kept == 8'd0;
                code_q      <= kept == 8'd0 ? 8'd0 : kept - 8'd1;
                step        <= LOWER;
              end else begin
                trial_bit <= trial_bit >> 1;
                code_q    <= kept | (trial_bit >> 1);
              end
            end

            // neighbours of the result, within the band
            LOWER: begin
              if (better) begin
                best_code  <= code_q;
                best_count <= count;
              end
              if (result_zero)
                code_q <= 8'd1;
              else if (code_up > {1'b0, code_top})
                code_q <= code_top;
              else
                code_q <= code_up[7:0];
              step <= UPPER;
            end

            default: begin
              code_q <= better ? code_q : best_code;
              count  <= better ? count : best_count;
              done   <= 1'b1;
              miss   <= off_target;
              state  <= FINISH;
            end
          endcase
        end

        FINISH: ;

        default: state <= IDLE;
      endcase
    end
  end

  // end of window back into clk_ref
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      closed_sync <= 2'b00;
    else
      closed_sync <= {closed_sync[0], closed};
  end

  // div domain
  // No reset synchroniser is needed here: open stays low for several div
  // periods after reset, so every flop's next value equals its reset value
  // when rst_n is released.
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      open_sync <= 2'b00;
      armed     <= 1'b0;
      closed    <= 1'b0;
      edges     <= 13'd0;
    end else begin
      open_sync <= {open_sync[0], open};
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

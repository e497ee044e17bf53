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
  output logic        stall
);

  localparam int BAND_WAIT_CYCLES = 48;
  localparam int SETTLE_CYCLES = 3;
  localparam int TIMEOUT_EXTRA = 16;

  typedef enum logic [2:0] {IDLE, BAND_WAIT, SETTLE, WINDOW, CLOSE, FINISH} state_t;

  state_t      state;
  logic [1:0]  run_sync;
  logic [1:0]  window_q;
  logic [11:0] timer;
  logic [11:0] window_last;
  logic        open;
  logic [1:0]  closed_sync;

  logic [1:0]  open_sync;
  logic        armed;
  logic        closed;
  logic [12:0] edges;

  // band and code
  // The latches are open during reset only, so band and code hold the inputs'
  // values at release with no clk_ref edge. band_in and code_in must be steady
  // while rst_n rises.
  wire [7:0] code_in_masked = {code_in[7] & ~band_in, code_in[6:0]};

  always_latch begin
    if (!rst_n) begin
      band <= band_in;
      code <= code_in_masked;
    end
  end

  // last cycle of the window
  always_comb begin
    case (window_q)
      2'd0:    window_last = 12'd7;
      2'd1:    window_last = 12'd63;
      2'd2:    window_last = 12'd511;
      default: window_last = 12'd2047;
    endcase
  end

  // reset release
  // Every clk_ref flop below only moves once run_sync[1] is high, so the
  // asynchronous release of rst_n itself can't upset them.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      run_sync <= 2'b00;
    else
      run_sync <= {run_sync[0], 1'b1};
  end

  // count sequence
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      vco_en   <= 1'b0;
      window_q <= 2'd0;
      timer    <= 12'd0;
      open     <= 1'b0;
      count    <= 13'd0;
      done     <= 1'b0;
      stall    <= 1'b0;
    end else begin
      case (state)
        // The wait counts from release, so vco_en stays low through the first
        // BAND_WAIT_CYCLES clk_ref edges: timer starts at the edges already
        // taken, two in the synchroniser and this one.
        IDLE: begin
          if (run_sync[1]) begin
            window_q <= window;
            timer    <= 12'd3;
            state    <= BAND_WAIT;
          end
        end

        BAND_WAIT: begin
          timer <= timer + 12'd1;
          if (timer == BAND_WAIT_CYCLES) begin
            vco_en <= 1'b1;
            timer  <= 12'd0;
            state  <= SETTLE;
          end
        end

        SETTLE: begin
          timer <= timer + 12'd1;
          if (timer == SETTLE_CYCLES - 1) begin
            timer <= 12'd0;
            open  <= 1'b1;
            state <= WINDOW;
          end
        end

        WINDOW: begin
          timer <= timer + 12'd1;
          if (timer == window_last) begin
            open  <= 1'b0;
            state <= CLOSE;
          end
        end

        CLOSE: begin
          timer <= timer + 12'd1;
          if (closed_sync[1]) begin
            count    <= edges;
            done     <= 1'b1;
            state    <= FINISH;
          end else if (timer == window_last + TIMEOUT_EXTRA) begin
            count    <= 13'd0;
            stall    <= 1'b1;
            done     <= 1'b1;
            state    <= FINISH;
          end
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

// Honquad test-mode counter

`timescale 1ns / 1ps

module honquad_count #(
    parameter int GATE_CYCLES = 1024
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,
    input  logic div8,
    output logic sdo,
    output logic sdo_valid,
    output logic done
);

  localparam int COUNT_BITS = 24;
  localparam int LOW_BITS = 4;
  localparam int FRAME_BITS = COUNT_BITS + 1;
  localparam int TIMER_BITS = $clog2(GATE_CYCLES + FRAME_BITS + 1);

  // The gate stays low this long before it opens, so that the div8 side sees it closed even on a restart
  localparam int PREPARE_CYCLES = 4;

  // Gate close to capture, enough for both synchronisers and the last carry with div8 above 20 MHz
  localparam int SETTLE_CYCLES = 4;

  // The gate's return is taken only up to the third clk_ref edge after the gate opens. That is its latency through
  // both synchronisers when div8 makes two edges in the first cycle, so a div8 that starts later reads dead.
  localparam int RETURN_WINDOW = 3;
  localparam int WINDOW_BITS = $clog2(RETURN_WINDOW + 1);

  typedef enum logic [2:0] {
    IDLE,
    PREPARE,
    GATE,
    SETTLE,
    SHIFT
  } state_t;

  // Reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] count_reset_sync;
  logic ref_rst_n;
  logic count_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) count_reset_sync <= '0;
    else count_reset_sync <= {count_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign count_rst_n = count_reset_sync[1];

  // Gate into the div8 domain
  logic gate;
  logic [1:0] gate_sync;
  logic gate_last;
  logic counting;
  logic opening;

  assign counting = gate_sync[1];
  assign opening = gate_sync[1] & ~gate_last;

  // Count div8 edges
  // Only the low bits count every edge. The high bits take a carry registered one edge earlier, so their adder
  // has a whole div8 period and the count settles one edge after the gate closes.
  logic [LOW_BITS-1:0] count_low;
  logic [COUNT_BITS-LOW_BITS-1:0] count_high;
  logic carry;

  always_ff @(posedge div8 or negedge count_rst_n)
    if (!count_rst_n) begin
      gate_sync <= '0;
      gate_last <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      carry <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_last <= gate_sync[1];
      if (opening) begin
        count_low <= LOW_BITS'(1);
        count_high <= '0;
        carry <= 1'b0;
      end else begin
        if (counting) count_low <= count_low + 1'b1;
        carry <= counting && &count_low;
        if (carry) count_high <= count_high + 1'b1;
      end
    end

  // Sample start and the gate's return
  logic [1:0] start_sync;
  logic start_last;
  logic [1:0] return_sync;
  logic return_last;
  logic start_synced;
  logic return_synced;
  logic start_edge;
  logic returned;

  assign start_synced = start_sync[1];
  assign return_synced = return_sync[1];
  assign start_edge = start_synced & ~start_last;
  assign returned = return_synced & ~return_last;

  // Sequence the measurement
  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [WINDOW_BITS-1:0] return_window;
  logic alive_seen;
  logic alive;
  logic [FRAME_BITS-1:0] frame;

  // The count is read only once it has stopped moving, and is zero when div8 was not seen
  assign alive = alive_seen & ~return_synced;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      start_sync <= '0;
      start_last <= 1'b0;
      return_sync <= '0;
      return_last <= 1'b0;
      state <= IDLE;
      timer <= '0;
      return_window <= '0;
      gate <= 1'b0;
      alive_seen <= 1'b0;
      frame <= '0;
      sdo_valid <= 1'b0;
      done <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_synced;
      return_sync <= {return_sync[0], counting};
      return_last <= return_synced;

      if (start_edge) begin
        state <= PREPARE;
        timer <= TIMER_BITS'(PREPARE_CYCLES - 1);
        return_window <= '0;
        gate <= 1'b0;
        alive_seen <= 1'b0;
        frame <= '0;
        sdo_valid <= 1'b0;
        done <= 1'b0;
      end else begin
        // Take the return in its window only, whether the gate is still open or not
        if (return_window != 0) begin
          return_window <= return_window - 1'b1;
          if (returned) alive_seen <= 1'b1;
        end

        case (state)
          PREPARE:
          if (timer == 0) begin
            state <= GATE;
            timer <= TIMER_BITS'(GATE_CYCLES - 1);
            return_window <= WINDOW_BITS'(RETURN_WINDOW);
            gate <= 1'b1;
          end else timer <= timer - 1'b1;

          GATE: begin
            if (timer == 0) begin
              state <= SETTLE;
              timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
              gate <= 1'b0;
            end else timer <= timer - 1'b1;
          end

          SETTLE: begin
            if (timer == 0) begin
              state <= SHIFT;
              timer <= TIMER_BITS'(FRAME_BITS - 1);
              frame <= {alive, alive ? {count_high, count_low} : COUNT_BITS'(0)};
              sdo_valid <= 1'b1;
              done <= 1'b1;
            end else timer <= timer - 1'b1;
          end

          SHIFT: begin
            frame <= frame << 1;
            if (timer == 0) begin
              state <= IDLE;
              sdo_valid <= 1'b0;
            end else timer <= timer - 1'b1;
          end

          default: ;
        endcase
      end
    end

  assign sdo = frame[FRAME_BITS-1];

endmodule

// Honquad count logic, slow div8 sweep

`timescale 1ns / 1ps

module honquad_count_sweep_tb;

  localparam int GATE_CYCLES = 64;
  localparam int SHORT_GATE_CYCLES = 2;
  localparam real REF_PERIOD = 100.0;
  localparam int PHASES = 32;

  // Sweep in MHz
  localparam real LOWEST = 4.0;
  localparam real HIGHEST = 30.0;
  localparam real STEP = 0.5;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic div8 = 1'b0;
  logic sdo, sdo_valid, done;
  logic short_sdo, short_sdo_valid, short_done;

  honquad_count #(.GATE_CYCLES(GATE_CYCLES)) dut (
      .clk_ref, .rst_n, .start, .div8, .sdo, .sdo_valid, .done
  );

  honquad_count #(.GATE_CYCLES(SHORT_GATE_CYCLES)) short_gate (
      .clk_ref, .rst_n, .start, .div8,
      .sdo(short_sdo), .sdo_valid(short_sdo_valid), .done(short_done)
  );

  frame_receiver receiver (.clk_ref, .sdo, .sdo_valid);
  frame_receiver short_receiver (.clk_ref, .sdo(short_sdo), .sdo_valid(short_sdo_valid));

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // Behavioural div8 with edges at absolute times
  real div8_half = 0.0;
  real div8_next = 0.0;
  event div8_retune;

  always begin
    fork
      begin
        if (div8_half > 0.0) #(div8_next - $realtime);
        else @(div8_retune);
      end
      @(div8_retune);
    join_any
    disable fork;
    if (div8_half > 0.0 && $realtime >= div8_next - 0.0005) begin
      div8 = ~div8;
      div8_next = div8_next + div8_half;
    end
  end

  task automatic run_div8(input real mhz, input real phase_ns);
    div8_half = 500.0 / mhz;
    div8_next = $realtime + phase_ns;
    ->div8_retune;
  endtask

  // Classify the last frame of one instance as alive, dead or wrong
  function automatic int verdict(input int length, input logic [24:0] frame, input real ideal);
    if (length != 25) return 2;
    if (frame[24] == 1'b0) return frame[23:0] == 0 ? 0 : 2;
    return (frame[23:0] >= $floor(ideal + 1.0e-6) && frame[23:0] <= $ceil(ideal - 1.0e-6)) ? 1 : 2;
  endfunction

  initial begin
    int steps;
    int alive, short_alive, wrong;
    int result;
    real mhz;
    real all_alive_from;
    real all_dead_to;
    int total_wrong;

    $display("honquad_count slow div8 sweep, GATE_CYCLES %0d and %0d, %0d phases", GATE_CYCLES,
             SHORT_GATE_CYCLES, PHASES);

    // Reset with both clocks stopped
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    all_alive_from = -1.0;
    all_dead_to = -1.0;
    total_wrong = 0;
    steps = $rtoi((HIGHEST - LOWEST) / STEP + 0.5);
    for (int i = 0; i <= steps; i++) begin
      mhz = LOWEST + i * STEP;
      alive = 0;
      short_alive = 0;
      wrong = 0;
      for (int phase = 0; phase < PHASES; phase++) begin
        // Start div8 a few cycles ahead of start, at a phase spread over its period
        @(posedge clk_ref);
        run_div8(mhz, (phase + 0.5) * 1000.0 / (mhz * PHASES));
        repeat (3) @(posedge clk_ref);
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref);
        @(negedge clk_ref) start = 1'b0;
        repeat (GATE_CYCLES + 50) @(posedge clk_ref);

        result = verdict(receiver.last_length, receiver.last_frame, mhz * GATE_CYCLES * REF_PERIOD / 1000.0);
        alive += result == 1;
        wrong += result == 2;
        result = verdict(short_receiver.last_length, short_receiver.last_frame,
                         mhz * SHORT_GATE_CYCLES * REF_PERIOD / 1000.0);
        short_alive += result == 1;
        wrong += result == 2;
      end

      $display("div8 %5.1f MHz: alive %0d of %0d with the 64-cycle gate, %0d of %0d with the 2-cycle gate, %0d wrong",
               mhz, alive, PHASES, short_alive, PHASES, wrong);
      total_wrong += wrong;
      if (alive + short_alive == 0) all_dead_to = mhz;
      if (alive + short_alive < 2 * PHASES) all_alive_from = -1.0;
      else if (all_alive_from < 0.0) all_alive_from = mhz;
    end

    $display("every phase reads dead up to %.1f MHz", all_dead_to);
    $display("every phase reads alive from %.1f MHz", all_alive_from);
    $display("frames with a wrong count or flag: %0d", total_wrong);
    $finish;
  end

endmodule

// Honquad count logic testbench

`timescale 1ns / 1ps

module frame_receiver (
    input logic clk_ref,
    input logic sdo,
    input logic sdo_valid
);

  int frames = 0;
  int bits = 0;
  int last_length = 0;
  int unreadable = 0;
  logic [24:0] shifted = '0;
  logic [24:0] last_frame = '0;

  // Sample on the falling edge, half a cycle after sdo moves
  always @(negedge clk_ref)
    if (sdo_valid === 1'b1) begin
      if (sdo !== 1'b0 && sdo !== 1'b1) unreadable++;
      shifted = {shifted[23:0], sdo};
      bits++;
    end else begin
      if (sdo_valid !== 1'b0) unreadable++;
      if (bits != 0) begin
        last_frame = shifted;
        last_length = bits;
        frames++;
        bits = 0;
      end
    end

endmodule

module honquad_count_tb;

  localparam int GATE_CYCLES = 64;
  localparam int PRODUCT_GATE_CYCLES = 1024;
  localparam real REF_PERIOD = 100.0;

  // done follows the first clk_ref edge that samples start by the gate and this many cycles
  localparam int DONE_ALLOWANCE = 10;
  localparam int FRAME_WAIT = 30;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic div8 = 1'b0;
  logic sdo, sdo_valid, done;
  logic product_sdo, product_sdo_valid, product_done;

  int failures = 0;
  int cycle = 0;

  honquad_count #(.GATE_CYCLES(GATE_CYCLES)) dut (
      .clk_ref, .rst_n, .start, .div8, .sdo, .sdo_valid, .done
  );

  honquad_count #(.GATE_CYCLES(PRODUCT_GATE_CYCLES)) product (
      .clk_ref, .rst_n, .start, .div8,
      .sdo(product_sdo), .sdo_valid(product_sdo_valid), .done(product_done)
  );

  // Gate of the test-mode bench on the whole circuit, shorter than the flag's round trip
  localparam int SHORT_GATE_CYCLES = 2;
  logic short_sdo, short_sdo_valid, short_done;

  honquad_count #(.GATE_CYCLES(SHORT_GATE_CYCLES)) short_gate (
      .clk_ref, .rst_n, .start, .div8,
      .sdo(short_sdo), .sdo_valid(short_sdo_valid), .done(short_done)
  );

  frame_receiver short_receiver (.clk_ref, .sdo(short_sdo), .sdo_valid(short_sdo_valid));
  frame_receiver receiver (.clk_ref, .sdo, .sdo_valid);
  frame_receiver product_receiver (.clk_ref, .sdo(product_sdo), .sdo_valid(product_sdo_valid));

  // Reference clock
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;
  always @(posedge clk_ref) cycle++;

  // Behavioural div8
  // Edges are placed at absolute times, so that the 1 ps rounding does not build up over a gate.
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

  task automatic stop_div8(input logic level);
    div8_half = 0.0;
    div8 = level;
    ->div8_retune;
  endtask

  // Checks
  task automatic check(input bit condition, input string name, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic pulse_start;
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref);
    @(negedge clk_ref) start = 1'b0;
  endtask

  // One measurement on the short-gate instance
  task automatic measure(input string name, input real mhz, input bit expect_alive);
    int frames_before, start_cycle, done_cycle;
    real ideal;
    logic [23:0] count;

    @(negedge clk_ref) start = 1'b1;
    @(posedge clk_ref);
    #1 start_cycle = cycle;
    @(negedge clk_ref) start = 1'b0;

    // Count frames from the restart on, so that a frame that it cuts short is not counted
    repeat (3) @(posedge clk_ref);
    #1;
    check(done === 1'b0 && sdo_valid === 1'b0, name, "done or sdo_valid still high after start");
    frames_before = receiver.frames;

    done_cycle = -1;
    repeat (GATE_CYCLES + DONE_ALLOWANCE + 8) begin
      @(posedge clk_ref);
      #1;
      if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;
    end
    repeat (FRAME_WAIT) @(posedge clk_ref);

    check(done_cycle >= 0, name, "done never rose");
    check(done_cycle < 0 || done_cycle - start_cycle == GATE_CYCLES + DONE_ALLOWANCE, name,
          $sformatf("done rose %0d cycles after start, not %0d", done_cycle - start_cycle,
                    GATE_CYCLES + DONE_ALLOWANCE));
    check(done === 1'b1, name, "done fell before the next start");
    check(receiver.frames == frames_before + 1, name,
          $sformatf("%0d frames after start, not 1", receiver.frames - frames_before));
    check(receiver.last_length == 25, name,
          $sformatf("sdo_valid high for %0d cycles, not 25", receiver.last_length));
    check(receiver.unreadable == 0, name, "sdo or sdo_valid unknown while sampled");

    count = receiver.last_frame[23:0];
    check(receiver.last_frame[24] == expect_alive, name,
          $sformatf("alive flag %0b, not %0b", receiver.last_frame[24], expect_alive));
    if (expect_alive) begin
      ideal = mhz * GATE_CYCLES * REF_PERIOD / 1000.0;
      check(count >= ideal - 1.0 && count <= ideal + 1.0, name,
            $sformatf("count %0d against ideal %.3f", count, ideal));
      $display("%s: count %0d, ideal %.3f, alive %0b", name, count, ideal, receiver.last_frame[24]);
    end else begin
      check(count == 0, name, $sformatf("count %0d from a dead div8, not 0", count));
      $display("%s: count %0d, alive %0b", name, count, receiver.last_frame[24]);
    end
  endtask


  // Last frame of the two-cycle gate, after a measurement that gave it time to finish
  task automatic check_short(input string name, input real mhz, input bit expect_alive);
    real ideal;
    logic [23:0] count;

    count = short_receiver.last_frame[23:0];
    check(short_receiver.last_length == 25, {name, "_short_gate"},
          $sformatf("sdo_valid high for %0d cycles, not 25", short_receiver.last_length));
    check(short_receiver.last_frame[24] == expect_alive, {name, "_short_gate"},
          $sformatf("alive flag %0b, not %0b", short_receiver.last_frame[24], expect_alive));
    if (expect_alive) begin
      ideal = mhz * SHORT_GATE_CYCLES * REF_PERIOD / 1000.0;
      check(count >= ideal - 1.0 && count <= ideal + 1.0, {name, "_short_gate"},
            $sformatf("count %0d against ideal %.3f", count, ideal));
    end else check(count == 0, {name, "_short_gate"}, $sformatf("count %0d from a dead div8, not 0", count));
  endtask

  // Frequencies in MHz, up to 200 MHz, the div8 of a 1.6 GHz core, the highest rate that the prescaler was shown to
  // divide and that the trim tool accepts; the fastest core reaches 1.570 GHz (fast, code 0, 1.6 V, so 196.2 MHz)
  real frequencies[8] = '{25.0, 100.0, 133.3, 152.6, 160.0, 181.2, 195.4, 200.0};
  real phases[3] = '{0.37, 1.91, 3.05};

  initial begin
    int product_frames;
    real ideal;
    logic [23:0] count;

    $display("honquad_count testbench, GATE_CYCLES %0d and %0d", GATE_CYCLES, PRODUCT_GATE_CYCLES);

    // Reset with div8 stopped
    $display("reset with div8 stopped");
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1;
    check(sdo === 1'b0 && sdo_valid === 1'b0 && done === 1'b0, "reset_stopped",
          $sformatf("outputs %b%b%b in reset, not 000", sdo, sdo_valid, done));
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    // Dead div8 from reset
    $display("div8 dead since reset");
    measure("dead_since_reset", 0.0, 1'b0);
    check_short("dead_since_reset", 0.0, 1'b0);

    // Frequencies and phases
    foreach (frequencies[i])
      foreach (phases[j]) begin
        run_div8(frequencies[i], phases[j]);
        measure($sformatf("count_%0.1f_mhz_phase_%0.2f", frequencies[i], phases[j]), frequencies[i], 1'b1);
        check_short($sformatf("count_%0.1f_mhz_phase_%0.2f", frequencies[i], phases[j]), frequencies[i], 1'b1);
      end

    // Dead div8 after a live count, held low and then high
    $display("div8 stopped after a count");
    stop_div8(1'b0);
    measure("dead_low", 0.0, 1'b0);
    check_short("dead_low", 0.0, 1'b0);
    stop_div8(1'b1);
    measure("dead_high", 0.0, 1'b0);

    // div8 stops during the gate
    run_div8(140.0, 0.8);
    fork
      measure("dies_during_gate", 0.0, 1'b0);
      begin
        repeat (GATE_CYCLES / 2) @(posedge clk_ref);
        stop_div8(1'b0);
      end
    join

    // Restart during the gate, at a new frequency
    $display("restart during the gate");
    run_div8(120.0, 1.3);
    pulse_start;
    repeat (GATE_CYCLES / 2) @(posedge clk_ref);
    run_div8(170.0, 2.2);
    measure("restart_in_gate", 170.0, 1'b1);

    // Restart during the shift
    $display("restart during the shift");
    run_div8(90.0, 0.5);
    pulse_start;
    repeat (GATE_CYCLES + DONE_ALLOWANCE + 6) @(posedge clk_ref);
    check(sdo_valid === 1'b1, "restart_in_shift", "no frame under way at the restart");
    product_frames = receiver.frames;
    run_div8(110.0, 4.1);
    measure("restart_in_shift", 110.0, 1'b1);
    check(receiver.frames == product_frames + 2, "restart_in_shift",
          $sformatf("%0d frames, not the cut one and the new one", receiver.frames - product_frames));

    // Reset during a measurement with div8 stopped, then a dead and a live count
    $display("reset with div8 stopped during a count");
    run_div8(150.0, 0.2);
    pulse_start;
    repeat (GATE_CYCLES / 2) @(posedge clk_ref);
    stop_div8(1'b0);
    @(negedge clk_ref) rst_n = 1'b0;
    #1;
    check(sdo === 1'b0 && sdo_valid === 1'b0 && done === 1'b0, "reset_in_count",
          $sformatf("outputs %b%b%b in reset, not 000", sdo, sdo_valid, done));
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    measure("dead_after_reset", 0.0, 1'b0);
    run_div8(150.0, 0.2);
    measure("live_after_reset", 150.0, 1'b1);

    // Product gate at the highest frequency
    $display("product gate at 195.4 MHz");
    run_div8(195.4, 1.7);
    product_frames = product_receiver.frames;
    pulse_start;
    repeat (PRODUCT_GATE_CYCLES + DONE_ALLOWANCE + FRAME_WAIT) @(posedge clk_ref);
    count = product_receiver.last_frame[23:0];
    ideal = 195.4 * PRODUCT_GATE_CYCLES * REF_PERIOD / 1000.0;
    check(product_receiver.frames == product_frames + 1 && product_receiver.last_length == 25, "product_gate",
          "no single 25-bit frame");
    check(product_receiver.last_frame[24] == 1'b1, "product_gate", "alive flag low");
    check(count >= ideal - 1.0 && count <= ideal + 1.0, "product_gate",
          $sformatf("count %0d against ideal %.3f", count, ideal));
    $display("product_gate: count %0d, ideal %.3f", count, ideal);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

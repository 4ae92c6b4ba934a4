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
  int outside = 0;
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
      if (sdo !== 1'b0) outside++;
      if (bits != 0) begin
        last_frame = shifted;
        last_length = bits;
        frames++;
        bits = 0;
      end
    end

endmodule

// Latency of a two-flop synchroniser
module sync_monitor (
    input logic clock,
    input logic domain_rst_n,
    input logic source,
    input logic synced
);

  int checks = 0;
  int changes = 0;
  int errors = 0;
  int edges = 0;
  logic [1:0] sampled = '0;

  // Compare the output before each edge with the source as it stood two edges earlier
  always @(posedge clock)
    if (domain_rst_n !== 1'b1) edges = 0;
    else begin
      if (edges >= 2) begin
        checks++;
        if (synced !== sampled[1]) errors++;
        if (sampled[1] !== sampled[0]) changes++;
      end
      sampled = {sampled[0], source};
      edges++;
    end

endmodule

// Assertion and release of a reset synchroniser
module reset_monitor (
    input logic clock,
    input logic rst_n,
    input logic domain_rst_n
);

  int releases = 0;
  int errors = 0;
  int edges = 0;

  // Check that the domain reset follows rst_n low at once
  always @(negedge rst_n) begin
    edges = 0;
    #0.01 if (domain_rst_n !== 1'b0) errors++;
  end

  // Check that it is released by the second clock edge after rst_n rises, and not before
  always @(posedge clock)
    if (rst_n === 1'b1) begin
      if (domain_rst_n !== (edges >= 2)) errors++;
      if (edges == 2) releases++;
      edges++;
    end else begin
      if (domain_rst_n !== 1'b0) errors++;
      edges = 0;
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

  // Synchroniser latencies, from the internal signals of the 64-cycle instance
  sync_monitor start_latency (
      .clock(clk_ref), .domain_rst_n(dut.ref_rst_n), .source(start), .synced(dut.start_synced)
  );
  sync_monitor gate_latency (
      .clock(div8), .domain_rst_n(dut.count_rst_n), .source(dut.gate), .synced(dut.counting)
  );
  sync_monitor return_latency (
      .clock(clk_ref), .domain_rst_n(dut.ref_rst_n), .source(dut.counting), .synced(dut.return_synced)
  );
  reset_monitor ref_reset_latency (.clock(clk_ref), .rst_n, .domain_rst_n(dut.ref_rst_n));
  reset_monitor count_reset_latency (.clock(div8), .rst_n, .domain_rst_n(dut.count_rst_n));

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

  // A count must be the floor or the ceiling of its ideal, and exactly the ideal when that is a whole number
  function automatic bit count_fits(input logic [23:0] count, input real ideal);
    return count >= $floor(ideal + 1.0e-6) && count <= $ceil(ideal - 1.0e-6);
  endfunction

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
      check(count_fits(count, ideal), name, $sformatf("count %0d against ideal %.3f", count, ideal));
      $display("%s: count %0d, ideal %.3f, alive %0b", name, count, ideal, receiver.last_frame[24]);
    end else begin
      check(count == 0, name, $sformatf("count %0d from a dead div8, not 0", count));
      $display("%s: count %0d, alive %0b", name, count, receiver.last_frame[24]);
    end
  endtask


  // One synchroniser's record, which must have seen its source move
  task automatic check_latency(input string name, input int checks, input int changes, input int errors);
    $display("%s synchroniser: %0d edges or releases checked, %0d changes, %0d wrong", name, checks, changes, errors);
    check(errors == 0 && changes > 0, {name, "_synchroniser"},
          $sformatf("%0d of %0d wrong against a latency of two edges, %0d changes seen", errors, checks, changes));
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
      check(count_fits(count, ideal), {name, "_short_gate"}, $sformatf("count %0d against ideal %.3f", count, ideal));
    end else check(count == 0, {name, "_short_gate"}, $sformatf("count %0d from a dead div8, not 0", count));
  endtask

  // One measurement on the product-gate instance
  task automatic measure_product(input string name, input real mhz, input bit expect_alive);
    int frames_before;
    real ideal;
    logic [23:0] count;

    frames_before = product_receiver.frames;
    pulse_start;
    repeat (PRODUCT_GATE_CYCLES + DONE_ALLOWANCE + FRAME_WAIT) @(posedge clk_ref);
    count = product_receiver.last_frame[23:0];
    check(product_receiver.frames == frames_before + 1 && product_receiver.last_length == 25, name,
          "no single 25-bit frame");
    check(product_receiver.last_frame[24] == expect_alive, name,
          $sformatf("alive flag %0b, not %0b", product_receiver.last_frame[24], expect_alive));
    if (expect_alive) begin
      ideal = mhz * PRODUCT_GATE_CYCLES * REF_PERIOD / 1000.0;
      check(count_fits(count, ideal), name, $sformatf("count %0d against ideal %.3f", count, ideal));
      $display("%s: count %0d, ideal %.3f, alive %0b", name, count, ideal, product_receiver.last_frame[24]);
    end else begin
      check(count == 0, name, $sformatf("count %0d from a dead div8, not 0", count));
      $display("%s: count %0d, alive %0b", name, count, product_receiver.last_frame[24]);
    end
  endtask

  // Frequencies in MHz, up to 200 MHz, the div8 of a 1.6 GHz core, the highest rate that the prescaler was shown to
  // divide and that the trim tool accepts; the fastest core reaches 1.570 GHz (fast, code 0, 1.6 V, so 196.2 MHz)
  // 75, 80 and 159.84375 MHz end the 64-cycle count on 480, 512 and 1023 and the two-cycle count on 15, 16 and 31 or
  // 32, so that the last carry falls on the gate's end with a low nibble of 15 and of 0
  real frequencies[11] = '{25.0, 75.0, 80.0, 100.0, 133.3, 152.6, 159.84375, 160.0, 181.2, 195.4, 200.0};
  real phases[3] = '{0.37, 1.91, 3.05};

  // Product-gate counts of 20008.96, 16384 and 16383
  real product_frequencies[3] = '{195.4, 160.0, 159.990234375};

  // Cycles after the gate opens at which div8 starts
  int late_starts[3] = '{1, 32, 63};

  initial begin
    int product_frames;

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

    // div8 starts during the gate, and just before it
    $display("div8 starts during the gate");
    foreach (late_starts[i]) begin
      // Let the div8 side see the gate closed before div8 stops
      run_div8(152.5, 0.5);
      repeat (4) @(posedge clk_ref);
      stop_div8(1'b0);
      fork
        measure($sformatf("starts_in_gate_cycle_%0d", late_starts[i]), 0.0, 1'b0);
        begin
          @(posedge dut.gate);
          repeat (late_starts[i]) @(posedge clk_ref);
          run_div8(152.5, 30.0);
        end
      join
      check_short($sformatf("starts_in_gate_cycle_%0d", late_starts[i]), 0.0, 1'b0);
    end
    stop_div8(1'b0);
    fork
      measure("starts_before_gate", 152.5, 1'b1);
      begin
        @(posedge start);
        repeat (3) @(posedge clk_ref);
        run_div8(152.5, 30.0);
      end
    join
    check_short("starts_before_gate", 152.5, 1'b1);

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

    // Product gate
    $display("product gate");
    foreach (product_frequencies[i]) begin
      run_div8(product_frequencies[i], 1.7);
      measure_product($sformatf("product_gate_%0.3f_mhz", product_frequencies[i]), product_frequencies[i], 1'b1);
    end

    // div8 dead at start and at 152.5 MHz from 100 cycles later
    stop_div8(1'b0);
    fork
      measure_product("product_gate_starts_late", 0.0, 1'b0);
      begin
        @(posedge start);
        repeat (100) @(posedge clk_ref);
        run_div8(152.5, 0.3);
      end
    join

    // sdo outside the frames
    check(receiver.outside == 0 && short_receiver.outside == 0 && product_receiver.outside == 0, "sdo_outside_frame",
          $sformatf("sdo high in %0d, %0d and %0d samples outside the frames of the 64, 2 and 1024-cycle gates",
                    receiver.outside, short_receiver.outside, product_receiver.outside));

    // Synchroniser latencies
    check_latency("start", start_latency.checks, start_latency.changes, start_latency.errors);
    check_latency("gate", gate_latency.checks, gate_latency.changes, gate_latency.errors);
    check_latency("return", return_latency.checks, return_latency.changes, return_latency.errors);
    check_latency("clk_ref_reset", ref_reset_latency.releases, ref_reset_latency.releases, ref_reset_latency.errors);
    check_latency("div8_reset", count_reset_latency.releases, count_reset_latency.releases,
                  count_reset_latency.errors);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

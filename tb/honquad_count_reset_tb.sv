// Honquad count logic reset test

`timescale 1ns / 1ps

module honquad_count_reset_tb;

  localparam int GATE_CYCLES = 16;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic div8 = 1'b0;
  logic sdo, sdo_valid, done;
  logic ref_running = 1'b0;

  // An output counts once, however many checks find it unknown
  bit unknown_sdo = 0;
  bit unknown_sdo_valid = 0;
  bit unknown_done = 0;

  // Internal registers, each counted once in the same way
  localparam int REGISTERS = 19;
  bit unknown_register[REGISTERS];

  honquad_count #(.GATE_CYCLES(GATE_CYCLES)) dut (
      .clk_ref, .rst_n, .start, .div8, .sdo, .sdo_valid, .done
  );

  always #50 if (ref_running) clk_ref = ~clk_ref;

  task automatic check_outputs(input string when);
    if ($isunknown(sdo)) begin
      unknown_sdo = 1;
      $display("unknown sdo %s", when);
    end
    if ($isunknown(sdo_valid)) begin
      unknown_sdo_valid = 1;
      $display("unknown sdo_valid %s", when);
    end
    if ($isunknown(done)) begin
      unknown_done = 1;
      $display("unknown done %s", when);
    end
  endtask

  task automatic flag_register(input int index, input string name, input bit unknown, input string when);
    if (unknown) begin
      if (!unknown_register[index]) $display("unknown register %s %s", name, when);
      unknown_register[index] = 1;
    end
  endtask

  // Read every register of the design, since an unknown state or gate can leave the outputs low
  task automatic check_registers(input string when);
    flag_register(0, "ref_reset_sync", $isunknown(dut.ref_reset_sync), when);
    flag_register(1, "count_reset_sync", $isunknown(dut.count_reset_sync), when);
    flag_register(2, "gate_sync", $isunknown(dut.gate_sync), when);
    flag_register(3, "gate_last", $isunknown(dut.gate_last), when);
    flag_register(4, "count_low", $isunknown(dut.count_low), when);
    flag_register(5, "count_high", $isunknown(dut.count_high), when);
    flag_register(6, "carry", $isunknown(dut.carry), when);
    flag_register(7, "start_sync", $isunknown(dut.start_sync), when);
    flag_register(8, "start_last", $isunknown(dut.start_last), when);
    flag_register(9, "return_sync", $isunknown(dut.return_sync), when);
    flag_register(10, "return_last", $isunknown(dut.return_last), when);
    flag_register(11, "state", $isunknown(dut.state), when);
    flag_register(12, "timer", $isunknown(dut.timer), when);
    flag_register(13, "return_window", $isunknown(dut.return_window), when);
    flag_register(14, "gate", $isunknown(dut.gate), when);
    flag_register(15, "alive_seen", $isunknown(dut.alive_seen), when);
    flag_register(16, "frame", $isunknown(dut.frame), when);
    flag_register(17, "sdo_valid", $isunknown(dut.sdo_valid), when);
    flag_register(18, "done", $isunknown(dut.done), when);
  endtask

  task automatic check_all(input string when);
    check_outputs(when);
    check_registers(when);
  endtask

  initial begin
    int unknown_outputs;
    int unknown_registers;

    $display("honquad_count reset test");

    // Reset with no clock at all
    $display("reset with both clocks stopped");
    #10 rst_n = 1'b0;
    #10 check_all("in reset with both clocks stopped");

    // Release with clk_ref running and div8 stopped
    $display("release with div8 stopped");
    ref_running = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1 check_all("in reset with clk_ref running");
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (GATE_CYCLES + 40) begin
      @(negedge clk_ref);
      check_all("after release with div8 stopped");
    end

    // Reset during a count once div8 has stopped
    $display("reset during a count with div8 stopped");
    fork
      forever #2.6 div8 = ~div8;
      begin
        @(negedge clk_ref) start = 1'b1;
        repeat (10) @(negedge clk_ref);
      end
    join_any
    disable fork;
    div8 = 1'b0;
    rst_n = 1'b0;
    #1 check_all("in reset during a count");
    repeat (3) begin
      @(negedge clk_ref);
      check_all("in reset during a count");
    end
    start = 1'b0;
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_ref);
      check_all("after release during a count");
    end

    unknown_outputs = unknown_sdo + unknown_sdo_valid + unknown_done;
    $display("unknown_outputs = %0d", unknown_outputs);
    unknown_registers = 0;
    foreach (unknown_register[i]) unknown_registers += unknown_register[i];
    $display("unknown_registers = %0d", unknown_registers);
    $finish;
  end

endmodule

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

  initial begin
    int unknown_outputs;

    $display("honquad_count reset test");

    // Reset with no clock at all
    $display("reset with both clocks stopped");
    #10 rst_n = 1'b0;
    #10 check_outputs("in reset with both clocks stopped");

    // Release with clk_ref running and div8 stopped
    $display("release with div8 stopped");
    ref_running = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1 check_outputs("in reset with clk_ref running");
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (GATE_CYCLES + 40) begin
      @(negedge clk_ref);
      check_outputs("after release with div8 stopped");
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
    #1 check_outputs("in reset during a count");
    repeat (3) begin
      @(negedge clk_ref);
      check_outputs("in reset during a count");
    end
    start = 1'b0;
    rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk_ref);
      check_outputs("after release during a count");
    end

    unknown_outputs = unknown_sdo + unknown_sdo_valid + unknown_done;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

Test-mode count logic
=====================

The count logic (module honquad_count in rtl/honquad_count.sv) measures the prescaled I core. It counts the rising
edges of div8 in a 24-bit counter over a gate of GATE_CYCLES cycles of the 10 MHz reference, then shifts out a 25-bit
frame that holds a div8-alive flag and the count. A tester reads the frame and turns the counts of each band code into
a choice of code with the trim tool (``python3 -m honquad.trim``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk_ref
     - in
     - 10 MHz reference clock. Every output changes just after its rising edge
   * - rst_n
     - in
     - Asynchronous reset, active low. It is asserted at once and released through a two-flop synchroniser in each
       clock domain
   * - start
     - in
     - A rising edge starts a measurement. It is sampled on clk_ref through a two-flop synchroniser
   * - div8
     - in
     - The I core divided by 8, up to 196.2 MHz (a 1.570 GHz core at fast, code 0, 1.6 V tuning, Tuning curves on commit c02d3db); the testbench counts up to 200 MHz
   * - sdo
     - out
     - Serial frame, alive flag first, then count[23] to count[0]. Low outside the frame
   * - sdo_valid
     - out
     - High for exactly the 25 cycles of the frame
   * - done
     - out
     - Rises with the first bit of the frame and stays high until the next start or reset

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - GATE_CYCLES
     - 1024
     - Gate length in clk_ref cycles. The product uses 1024 and the regular cosimulation 16

Every output comes from a register that rst_n clears, so sdo, sdo_valid and done are low during reset even when
neither clock runs.

Measurement
-----------

You start a measurement with a rising edge on start. The logic then runs these steps in the clk_ref domain:

1. The gate is held low for 4 cycles, so that the div8 side sees it closed even on a restart.
2. The gate opens for exactly GATE_CYCLES cycles. It reaches the div8 domain through a two-flop synchroniser, and the
   counter restarts from one on the first div8 edge that sees it open.
3. The gate closes, and the logic waits 4 cycles for both synchronisers and the last carry of the counter.
4. The alive flag and the count are loaded into the shift register, done rises, and the frame is shifted out.

done rises on the rising edge of clk_ref that comes GATE_CYCLES + 10 cycles after the first edge that samples start
high, whether div8 runs or not. With the product gate that is 1034 cycles, or 103.4 us.

A rising edge on start at any point of a measurement, including during the frame, starts a clean new one. done and
sdo_valid fall, a frame under way is cut short, and the counter is cleared when the new gate opens.

Frame timing
------------

sdo and sdo_valid change just after a rising edge of clk_ref. Sample both on the falling edge, half a cycle later.
The first bit of the frame is the alive flag, and the count follows MSB first. honquad/frame.py decodes a frame from
sampled waveforms in this way (``frame.decode_frame``) and refuses a frame that is not exactly 25 bits, a record
without a frame, and a level that is neither low nor high.

Count and frequency
-------------------

Both ends of the gate pass through the same synchroniser, so the count lies within one of the ideal count:

.. math::

   N = \frac{f_{div8} \cdot \mathrm{GATE\_CYCLES}}{f_{ref}}, \qquad
   f_{core} = \frac{8 \cdot N \cdot f_{ref}}{\mathrm{GATE\_CYCLES}}

The output runs at twice the core. With the product gate one count is 78.125 kHz of core frequency and 156.25 kHz at
the output. ``frame.core_mhz`` gives the core frequency and ``trim.output_mhz`` the output frequency of a count.

The low 4 bits of the counter count every div8 edge. The upper 20 bits take a carry registered one edge earlier, so
their adder has a whole div8 period and the counter closes timing at 5.0 ns. The count settles one div8 edge after the
last counted edge.

Alive flag
----------

The gate is returned from the div8 domain to the clk_ref domain through a second two-flop synchroniser. The alive flag
is high only when that return rose during the gate or the wait after it, and had fallen again when the frame was
loaded, so div8 toggled at both ends of the gate. The wait counts because the return of a gate of a few cycles comes
back only after the gate has closed (the two-cycle gate of the test-mode bench on the whole circuit). A frame whose
flag is low carries a count of zero. The trim tool refuses such a count.

div8 must make at least three edges in two clk_ref cycles for the return to fall in time, so a div8 below about
15 MHz reads as dead. The testbench covers div8 from 25 to 200 MHz, with gates of 2, 64 and 1024 cycles.

Clocks and constraints
----------------------

The flow (flow/run.sh, with flow/config.mk and flow/constraint.sdc) takes the logic through the stock OpenROAD flow on
sky130hd. div8 is constrained at 5.0 ns and clk_ref at 100 ns, as two asynchronous clocks, with a 5% derate and
margins of 0.1 ns on setup and hold. The slow corner uses the ss, 1.60 V, 100 C Liberty, which is slower for these
cells than ss at -40 C, and the fast corner the ff, 1.95 V, -40 C Liberty, the fastest.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme
     - Constraint
   * - gate into the div8 domain
     - two-flop synchroniser
     - 5.0 ns maximum delay, no hold check
   * - gate return into the clk_ref domain
     - two-flop synchroniser
     - 5.0 ns maximum delay, no hold check
   * - count into the frame
     - loaded 4 clk_ref cycles after the gate closes, when the count no longer moves
     - 50 ns maximum delay, no hold check
   * - rst_n
     - asserted at once, released through a synchroniser in each domain
     - false path
   * - start
     - two-flop synchroniser
     - timed against clk_ref with 10 ns of input delay

The outputs are timed to the falling edge of clk_ref with 20 ns of output delay.

Verification
------------

The testbench (tb/honquad_count_tb.sv) checks the count within one of ideal at 25, 100, 133.3, 152.6, 160, 181.2,
195.4 and 200 MHz, each at three phases against clk_ref, and once with the product gate at 195.4 MHz. It also checks a div8
that is dead from reset, stopped low or high after a count, or stopped during the gate, a restart during the gate and
during the frame, and reset during a count with div8 stopped. Each case checks when done rises, the length of the
frame and the alive flag. The reset test (tb/honquad_count_reset_tb.sv) counts the outputs that are unknown in reset
and after it, with both clocks stopped and with div8 stopped.

The cosimulation (benches/cosim.py) runs the logic with GATE_CYCLES = 16 in ngspice through d_cosim around the
Verilog-A model at code 8 and 0.9 V tuning. It decodes the frame with honquad/frame.py and compares the count with the
model's own div8 frequency, measured from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Command
   * - Failed checks in the testbench (logic.failures)
     - 0
     - 0
     - ``python3 benches/logic.py``
   * - Outputs unknown after reset (logic.unknown_outputs)
     - 0
     - 0
     - ``python3 benches/logic.py``
   * - Count error against the model (cosim.count_error)
     - at most 2 counts
     - 0.001 (count 248, div8 155.0007 MHz)
     - ``python3 benches/cosim.py``
   * - Setup slack, slow (flow.setup_slack_slow_ns)
     - at least 0 ns
     - 1.072 ns
     - ``python3 benches/flow.py``
   * - Hold slack, slow (flow.hold_slack_slow_ns)
     - at least 0 ns
     - 0.177 ns
     - ``python3 benches/flow.py``
   * - Setup slack, fast (flow.setup_slack_fast_ns)
     - at least 0 ns
     - 3.878 ns
     - ``python3 benches/flow.py``
   * - Hold slack, fast (flow.hold_slack_fast_ns)
     - at least 0 ns
     - 0.092 ns
     - ``python3 benches/flow.py``
   * - Router, antenna and KLayout DRC violations (flow.route_violations)
     - 0
     - 0
     - ``python3 benches/flow.py``

Every result comes from commit bc337fa, with NUM_CORES=2 for the flow. Synthesis gives 368 cells, and the routed
block is 105 um square. The worst hold slack at fast is a removal check of the domain resets. The planted fault
tests/faults/count_carry_width.patch takes the carry into the upper bits from the low three bits only, and the
testbench then reports 25 failed checks.

Reusing the cosimulation
------------------------

honquad/cosim.py holds the d_cosim part. ``cosim.compile_logic(folder, gate_cycles)`` compiles the RTL for Icarus with
the gate length that you give, and ``cosim.logic_lines(image, gate_cycles, div8=NODE)`` returns the deck lines that
place the logic between analog nodes (clk_ref, rst_n, start and div8 in, sdo, sdo_valid and done out). The inputs pass
through an adc_bridge at half the supply with 10 ps of delay, and the outputs through a dac_bridge with 1 ns edges.
If the deck's supply parameter has another name, pass it as vdd, and give each instance its own name if you place
more than one. The deck needs nothing else for the logic, because ivlng is installed with ngspice.

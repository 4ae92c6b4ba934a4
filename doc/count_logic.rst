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
   counter restarts from one on the first div8 edge that sees it open. The gate's return from the div8 domain is
   accepted only up to the third clk_ref edge after the gate opens.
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

Both ends of the gate pass through the same synchroniser, so the count is the floor or the ceiling of the ideal
count:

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
is high only when that return rose within three clk_ref edges after the gate opened, and had fallen again when the
frame was loaded, so div8 toggled at both ends of the gate. Three edges are the return's latency when div8 makes two
edges in the first cycle of the gate. The window is counted from the opening and not from the gate's state, because
the return of a gate of a few cycles comes back after the gate has closed (the two-cycle gate of the test-mode bench on
the whole circuit). A frame whose flag is low carries a count of zero, and the trim tool refuses such a count.

A div8 that starts after the first cycle of the gate reads dead. A div8 that starts within the first cycle, early
enough to make two edges before the next clk_ref edge, can read alive with a count that misses the edges before it
started, which is fewer than the edges of one clk_ref cycle (about 0.1% of a product count).

div8 must make two edges within the first clk_ref cycle of the gate, and two edges within two cycles after it closes,
so the flag depends on the div8 frequency as follows. The figures come from the slow div8 sweep
(tb/honquad_count_sweep_tb.sv), run with 32 phases of div8 at each frequency from 4 to 30 MHz in steps of 0.5 MHz,
with gates of 64 and 2 cycles.

.. list-table::
   :header-rows: 1

   * - div8
     - Alive flag
   * - 10 MHz and below
     - Dead at every phase
   * - 10.5 to 19.5 MHz
     - Alive at some phases (1 of 32 at 10.5 MHz, 31 of 32 at 19.0 MHz), dead at the others
   * - 20 MHz and above
     - Alive at every phase

No frame of the sweep read alive with a count off the floor or ceiling of its ideal, or dead with a count other than
zero. The sweep is run with

.. code-block:: sh

   iverilog -g2012 -Wall -s honquad_count_sweep_tb -o sweep.vvp rtl/honquad_count.sv tb/honquad_count_tb.sv \
       tb/honquad_count_sweep_tb.sv
   vvp -n sweep.vvp

and the figures above come from that run on the working tree of branch count-logic on top of commit 67d49da. The
testbench covers div8 from 25 to 200 MHz, with gates of 2, 64 and 1024 cycles.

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
     - 5.0 ns maximum delay from register to register, no hold check
   * - gate return into the clk_ref domain
     - two-flop synchroniser
     - 5.0 ns maximum delay from register to register, no hold check
   * - count into the frame
     - loaded 4 clk_ref cycles after the gate closes, when the count no longer moves
     - 50 ns maximum delay from register to register, no hold check
   * - rst_n
     - asserted at once, released through a synchroniser in each domain
     - false path
   * - start
     - two-flop synchroniser
     - timed against clk_ref with 10 ns of input delay

The outputs are timed to the falling edge of clk_ref with 20 ns of output delay. The maximum delays of the crossings
carry -ignore_clock_latency, so the clock trees do not enter them, and OpenSTA reports them in a path group named
"path delay". The flow writes check_setup and the worst slack of every path group at each corner into
6_corner_slack.rpt. The flow bench fails when check_setup prints anything, or when the div8 or clk_ref group is
missing from the setup or hold paths of a corner.

Verification
------------

The testbench (tb/honquad_count_tb.sv) runs the logic with gates of 64, 2 and 1024 cycles side by side on one div8. It
checks the count at 25, 75, 80, 100, 133.3, 152.6, 159.84375, 160, 181.2, 195.4 and 200 MHz, each at three phases
against clk_ref, and with the product gate at 195.4, 160 and 159.990234375 MHz. Every count must be the floor or the
ceiling of its ideal value, and exactly the ideal when that is a whole number. The frequencies of 75, 80 and 159.84375
MHz end the 64-cycle count on 480, 512 and 1023 and the two-cycle count on 15, 16 and 31 or 32, and the product gate
ends on 16384 and 16383, so that the last carry falls on the gate's end with a low nibble of 0 and of 15.

The testbench also checks a div8 that is dead from reset, stopped low or high after a count, stopped during the gate,
or started in cycle 1, 32 or 63 of the 64-cycle gate (so during and after the two-cycle gate), all of which must read
dead, and a div8 that starts just before the gate, which must read alive. With the product gate it checks div8 dead at
start and at 152.5 MHz from 100 cycles later, which must read dead. It restarts during the gate and during the frame,
and resets during a count with div8 stopped. Each case checks when done rises, the length of the frame and the alive
flag, and sdo must be low at every falling edge of clk_ref outside the frames of all three instances.

The latency of every synchroniser is checked on the 64-cycle instance from its internal signals, which the testbench
reads by name, so they must keep these names.

.. list-table::
   :header-rows: 1

   * - Synchroniser
     - Internal signals
     - Check
   * - start
     - start_synced
     - equals start as sampled two clk_ref edges earlier
   * - gate
     - gate, counting
     - counting equals gate as sampled two div8 edges earlier
   * - gate return
     - counting, return_synced
     - return_synced equals counting as sampled two clk_ref edges earlier
   * - clk_ref reset
     - ref_rst_n
     - low at once with rst_n, high from the second clk_ref edge after rst_n rises
   * - div8 reset
     - count_rst_n
     - low at once with rst_n, high from the second div8 edge after rst_n rises

Each of them must also have seen its source move. The reset test (tb/honquad_count_reset_tb.sv) counts the outputs
that are unknown in reset and after it, with both clocks stopped and with div8 stopped, and at the same checks counts
the internal registers that are unknown. An unknown state or gate can leave every output low, so only the register
count finds a missing reset.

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
     - ``signoff sim signoff/honquad.toml logic``
   * - Outputs unknown after reset (logic.unknown_outputs)
     - 0
     - 0
     - ``signoff sim signoff/honquad.toml logic``
   * - Internal registers unknown after reset (logic.unknown_registers)
     - 0
     - 0
     - ``signoff sim signoff/honquad.toml logic``
   * - Count error against the model (cosim.count_error)
     - at most 2 counts
     - 0.18 (count 240, div8 149.8878 MHz)
     - ``signoff sim signoff/honquad.toml cosim --corner tt``
   * - Setup slack, slow (flow.setup_slack_slow_ns)
     - at least 0 ns
     - 0.822 ns
     - ``signoff sim signoff/honquad.toml flow``
   * - Hold slack, slow (flow.hold_slack_slow_ns)
     - at least 0 ns
     - 0.269 ns
     - ``signoff sim signoff/honquad.toml flow``
   * - Setup slack, fast (flow.setup_slack_fast_ns)
     - at least 0 ns
     - 3.811 ns
     - ``signoff sim signoff/honquad.toml flow``
   * - Hold slack, fast (flow.hold_slack_fast_ns)
     - at least 0 ns
     - 0.139 ns
     - ``signoff sim signoff/honquad.toml flow``
   * - Router, antenna and KLayout DRC violations (flow.route_violations)
     - 0
     - 0
     - ``signoff sim signoff/honquad.toml flow``

Every result comes from the working tree of branch count-logic on top of commit 67d49da, with NUM_CORES=2 for the
flow. ``python3 benches/logic.py`` on the same tree printed the same three logic figures, and ``make flow`` the same
corner report. Synthesis gives 370 cells. check_setup printed nothing. The worst setup slack at slow lies in the div8
group, and the crossings' path delay group has 3.581 ns at slow and 4.567 ns at fast. The worst hold slack at fast is
a removal check of the domain resets. The sign-off has no row on logic.unknown_registers yet. On the same tree,
``signoff sim signoff/honquad.toml testmode_count --corner tt`` (the whole circuit with the two-cycle gate) read a
live frame with count 30 against 29.858 core cycles over 8, an error of 0.142 counts. In that record div8 runs from
997 ns and the gate opens at 1052 ns. The slow and fast corners of that bench were not run.

The planted fault tests/faults/count_carry_width.patch takes the carry into the upper bits from the low three bits
only, and the testbench then reports 71 failed checks.

Mutated copies
--------------

Copies of the RTL, each with one fault, were run through ``python3 benches/logic.py`` on the same tree. They are
development runs, kept out of the project, and are not planted faults of the sign-off. The bench catches every one.

.. list-table::
   :header-rows: 1

   * - Copy
     - Caught by
   * - gate synchroniser cut to one stage
     - logic.failures = 1 (gate synchroniser latency)
   * - gate return synchroniser cut to one stage
     - logic.failures = 5 (return synchroniser latency, and a div8 that starts in cycle 1 reads alive with both gates)
   * - clk_ref reset synchroniser cut to one stage
     - logic.failures = 1 (clk_ref reset latency)
   * - div8 reset synchroniser cut to one stage
     - logic.failures = 1 (div8 reset latency)
   * - no reset in the div8 domain
     - logic.unknown_registers = 7
   * - state not reset
     - logic.unknown_registers = 1
   * - timer not reset
     - logic.unknown_registers = 1
   * - gate not reset
     - logic.unknown_registers = 1
   * - start synchroniser cut to one stage
     - logic.failures = 46 (done one cycle early, start synchroniser latency)
   * - return taken over the whole gate and wait, as before the window
     - logic.failures = 10 (every late start, with the 64, 2 and 1024-cycle gates)
   * - return window of four edges
     - logic.failures = 4 (a div8 that starts in cycle 1 reads alive with both gates)
   * - last carry dropped once the gate has closed
     - logic.failures = 33
   * - carry registered while the gate is closed
     - logic.failures = 9
   * - frame shifted with ones behind it
     - logic.failures = 1 (sdo high outside the frame)

The four copies without a reset give no failed check and no unknown output, because X-optimism leaves their outputs
low. They are caught only by logic.unknown_registers.

Reusing the cosimulation
------------------------

honquad/cosim.py holds the d_cosim part. ``cosim.compile_logic(folder, gate_cycles)`` compiles the RTL for Icarus with
the gate length that you give, and ``cosim.logic_lines(image, gate_cycles, div8=NODE)`` returns the deck lines that
place the logic between analog nodes (clk_ref, rst_n, start and div8 in, sdo, sdo_valid and done out). The inputs pass
through an adc_bridge at half the supply with 10 ps of delay, and the outputs through a dac_bridge with 1 ns edges.
If the deck's supply parameter has another name, pass it as vdd, and give each instance its own name if you place
more than one. The deck needs nothing else for the logic, because ivlng is installed with ngspice.

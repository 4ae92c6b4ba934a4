Honquad datasheet
=================

Honquad is a 2.4 GHz differential LO source for a SKY130 low-power radio transceiver. An NMOS LC quadrature VCO runs
near 1.22 GHz, and each of its two cores carries a push-push doubler stacked on top of it, so that the doubler and its
core share one supply current. The I and Q second harmonics are 180 degrees apart, so the two doubler drains form a
differential 2.44 GHz output into a centre-tapped output coil. A 4-bit band code and a 0.2 to 1.6 V tuning voltage
place the output anywhere in the 2.400 to 2.4835 GHz band at every corner. In test mode a TSPC prescaler divides the I
core by 8 for an on-chip counter, so that a tester can measure each band code against a 10 MHz reference and choose
the code.

The IP is delivered as transistor-level subcircuits (cells/), the drawn core (layout/honquad_core.py), the count logic
in SystemVerilog (rtl/honquad_count.sv) with its OpenROAD flow (flow/), a Verilog-A model (model/honquad.va) and the
trim tool (``python3 -m honquad.trim``).

Pins
----

The analog cell honquad:

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - The one supply and the substrate ground
   * - iref
     - in
     - 20 uA, sunk
     - Reference current into the gate-bias mirror. Every bias of the core, vbias among them, is set from it
   * - en
     - in
     - CMOS
     - High turns on the gate bias and both stacks
   * - test_en
     - in
     - CMOS
     - High, while en is high, turns on both clock buffers and the divider
   * - b3, b2, b1, b0
     - in
     - CMOS, static
     - Band code, b3 the MSB. A set bit adds capacitance and lowers the frequency
   * - vtune
     - in
     - 0.2 to 1.6 V
     - Varactor well voltage. A higher voltage raises the frequency
   * - ti_p, ti_n, ct_i
     - coil
     - about 0.6 V
     - I tank nodes and the centre tap of the I coil
   * - tq_p, tq_n, ct_q
     - coil
     - about 0.6 V
     - Q tank nodes and the centre tap of the Q coil
   * - outp, outn
     - out
     - about vdd
     - Differential 2.44 GHz output into the output coil, whose centre tap is on vdd
   * - div8
     - out
     - CMOS
     - I core frequency divided by 8 in test mode, low otherwise

The count logic honquad_count:

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - in
     - 10 MHz reference. sdo, sdo_valid and done change just after its rising edge
   * - rst_n
     - in
     - Asynchronous reset, active low. Hold it low over at least two clk_ref edges
   * - start
     - in
     - A rising edge, sampled on clk_ref, starts a measurement. Another one restarts it
   * - div8
     - in
     - The prescaled I core, up to 196.2 MHz
   * - sdo
     - out
     - 25-bit frame, the div8-alive flag first, then count[23:0] MSB first. Sample it on the falling edge of clk_ref
   * - sdo_valid
     - out
     - High for exactly the 25 cycles of the frame
   * - done
     - out
     - Rises with the first bit of the frame, GATE_CYCLES + 10 cycles after start is sampled, even when div8 is dead

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 20 uA into iref
   * - I and Q coils
     - 11 nH differential, Q 10 at 1.22 GHz, centre-tapped
   * - Output coil
     - 12 nH differential, Q 10 at 2.44 GHz, centre tap on vdd
   * - Output load
     - 200 fF from each output to vss
   * - Reference clock
     - 10 MHz, for the count logic in test mode

The figures below were simulated at three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).

Results
-------

The README's results table gives every figure of the specification and of the project's own rows at tt, slow and
fast, with the code and tuning of each amplitude figure and the run that made it. The corner crossings (ss and ff at
1.62 V and 85 C, the passives against the transistors, and the skewed processes) are in Corner crossings. The
plots below come from the runs named under each of them.

Tuning
------

.. image:: tuning_curves.png

Each band code covers 6 to 10% of its frequency over the tuning range, and neighbouring codes lie 30 to 45 MHz apart
at the output (closer at the high codes), so the band lies inside the range of some code at every corner. The curves
are the Verilog-A model fitted at each corner, and the crosses are the extracted core's own points of each fit (``make
model-fit`` on commit 3d85f50). The trim table lists the model's
output over all codes at 0.2, 0.9 and 1.6 V, and Tuning curves the transistors' curves at codes 0, 8 and 15.

Output
------

.. image:: output_waveform.png

The differential output at tt, at the code that places 0.9 V in mid band (bench lo in the clean-clone CI on commit
f1df854). The output is the second harmonic of the cores, and the leaked fundamental lies more than 40 dB below it in
every mismatch sample.

Start-up
--------

.. image:: startup.png

The core grows from device noise after en rises (bench startup at slow in the clean-clone CI on commit f1df854). At
the slow corner it reaches 90% of its final amplitude within the start-up time of the results table.

Phase noise
-----------

.. image:: phase_noise.png

The phase noise is a Leeson estimate from the device noise across the tank at the carrier (.noise at the biased
operating point), the tank's measured Q and the core amplitude, doubled for the output (bench noise in the
clean-clone CI on commit f1df854). It covers the 1/f^2 region only.

Supply pushing
--------------

.. image:: supply_step.png

The doubler gates are biased from a replica of the doubler on a replica of its centre tap, fed from iref, so the
tanks' DC level is set against vss and not against the supply. A supply step still reaches the tanks through the
doublers' drains and the bias mirrors. The plot shows the output frequency after a 50 mV step on a 1 ns edge, against
the same run without the step, at code 9 and 0.9 V. The pushing is the change at the end of the record over the step.

The doubler gates and the varactor gates are biased through 5.5 kohm, so that a step of the tanks' DC level leaves
the gates within tens of nanoseconds instead of being fed back and held. The pushing read 150 to 170 ns after the
step is -7.1, -7.9 and -5.8 MHz/V at tt, slow and fast (bench supply_step in the clean-clone CI on commit f1df854),
where the bias is still settling, so it reads somewhat above the settled pushing. The peak deviation within 170 ns of
the step is in the results table.

Test mode and trim
------------------

A part is trimmed once, at 27 C and 1.8 V, and keeps its band code. To trim it:

1. Raise en and test_en, and set vtune to 0.2 V.
2. For a band code, pulse start and wait for done. Read the 25-bit frame from sdo on the falling edges of clk_ref
   while sdo_valid is high. The first bit is the alive flag, and the next 24 bits are the count, MSB first.
3. Repeat at 1.6 V, and for each code of a binary search over the 16 codes.
4. Write the counts into a CSV file with the columns code, vtune, count and alive, and run
   ``python3 -m honquad.trim FILE``. It prints the chosen code and its margin, and exits with 0 when the band is
   covered, 3 when no code covers it and 1 when it refuses the counts.

A count over a gate of GATE_CYCLES reference cycles gives the I core frequency

    f_core = 8 x count x f_ref / GATE_CYCLES

and the output runs at twice that. With the product gate (1024 cycles at 10 MHz) one count is 78.1 kHz of core
frequency, and a core at 1.2 GHz reads about 15,360. The trim tool refuses a frame whose alive flag is low, a count
above the 1.6 GHz core at which the prescaler was shown to divide, a count below the 0.9 GHz under which no code and
corner runs (a halved count), and a code whose frequency does not rise from 0.2 to 1.6 V (swapped tuning ends).

Test mode loads both tanks equally, so the trimmed frequency moves by less than 0.1% between test and normal mode.

Supply current with en low
--------------------------

With en low the gate bias opens its mirror supply and clamps iref and every bias output to vss, so neither stack
conducts. The clock buffers and the divider run only while test_en and en are both high (cell test_enable), so
test_en alone turns nothing on. The supply current with en low is:

.. list-table::
   :header-rows: 1

   * - Pins
     - tt
     - slow
     - fast
   * - en low, test_en low
     - 11.6 nA
     - 0.27 nA
     - 3.65 uA
   * - en low, test_en high
     - 11.6 nA
     - 0.27 nA
     - 3.65 uA

The project's limit is 5 uA at every corner. The bench sinks 20 uA from iref, which the clamp returns from vss, so it
is not part of these figures. Each figure is the mean current from vdd over 10 to 20 ns of a transient that starts
at the operating point (bench shutdown in the clean-clone CI on commit f1df854).

Power-on with en tied to vdd
----------------------------

You can tie en to vdd. The core then starts by itself while the supply rises, and needs no enable edge. In the
record below the supply rises from 0 V to its corner value in 2 us, en is tied to vdd through 1 kohm, test_en is
low, the band code is 8 with its pins following the supply, and vtune is 0.9 V. The reference is modelled as a
current that holds 20 uA once the supply passes 1.2 V and falls in proportion below it, sunk through an nfet
mirror, which delivers 19.3 uA at slow and 20.1 uA at fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Output at 90% of its final amplitude, from the start of the ramp
     - 1875 ns
     - 1865 ns
   * - Output amplitude at the end, differential peak
     - 587 mV
     - 415 mV
   * - Oscillating at the end
     - yes
     - yes
   * - Peak supply current, mean over 5 ns
     - 3.12 mA
     - 3.52 mA
   * - vbias at the end
     - 1.359 V
     - 1.262 V
   * - vvar at the end
     - 1.238 V
     - 1.147 V
   * - vtail at the end
     - 0.812 V
     - 0.741 V

The output reaches 90% before the supply does, at about 1.5 V at slow and 1.84 V at fast. The biases move by less
than 0.01 mV between the last two 100 ns of the record. At fast they lie within 2 mV of bench gate_bias, which holds
the cores still (vbias 1.261 V, vvar 1.145 V, vtail 0.741 V, ``signoff sim signoff/honquad.toml gate_bias --corner
fast --samples 0`` on the same tree). Bench gate_bias stopped with an ngspice error at slow on that tree, so slow has
no such comparison. The record runs 600 ns past the ramp at a 20 ps step, because it reads no frequency. The figures
come from ``make power-on`` (``signoff sim signoff/honquad.toml power_on --corner slow,fast --samples 0 -j 2``) on
the working tree of commit f8b83c5, about 4,400 s of CPU for both corners.

The drawn core
--------------

.. image:: core_layout.png

The core (both QVCO cores, both doublers, both band banks, the centring, output and tuning-line MIMs) is 221 x 188 um.
The coils attach at the left edge (ti_p, ti_n, ct_i), the right edge (tq_p, tq_n, ct_q) and the top edge (outp,
outn), and the bias, code, tuning and supply pins leave at the bottom edge.

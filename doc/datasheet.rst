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

Every figure below comes from one clean-clone CI run (``HOME=$(mktemp -d) CI=true bash .ci/run``) on commit c02d3db,
before the ct replica was clamped and the band re-centred. The README's results table gives the figures of the
clean-clone CI run on commit c7b0b7d, which replace these.
"Extracted" means the drawn core as Magic extracts it (capacitance only), with the gate bias, the clock buffers and
the divider as schematics with estimated wire loads. "Schematic" means a bench of the buffer and divider alone,
driven from a 300 ohm sine. "Model" means the Verilog-A model fitted on the extracted core at that corner, and
"routed" the count logic after the OpenROAD flow on sky130hd. Rows over mismatch give the worst of ten samples.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13 15

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Simulated on
   * - Output frequency at 0.9 V, chosen code
     - 2.400 to 2.4835 GHz at tt
     - 2.4464 GHz (code 9)
     - 
     - 
     - extracted (bench lo)
   * - Band coverage margin of the trimmed code
     - at least 0 MHz
     - 42.7 MHz (code 10)
     - 37.3 MHz (code 7)
     - 43.2 MHz (code 14)
     - extracted (bench trim)
   * - Coverage of the code trimmed at 27 C, 1.8 V and held
     - at least 0 MHz
     - 40.5 MHz (code 10)
     - 33.6 MHz (code 7)
     - 43.1 MHz (code 14)
     - extracted (bench trim)
   * - Output over I core frequency
     - 1.999 to 2.001
     - 1.9999
     - 1.9999
     - 1.9999
     - extracted (bench lo)
   * - Output amplitude, differential peak
     - at least 150 mV
     - 589 mV
     - 591 mV
     - 501 mV
     - extracted (bench lo)
   * - Drawn core alone: output amplitude
     - at least 150 mV
     - 607 mV
     - 639 mV
     - 622 mV
     - extracted (bench core)
   * - Fundamental rejection, worst of 10 samples
     - at least 20 dB
     - 44.4 dB
     - 43.2 dB
     - 44.1 dB
     - extracted (bench lo, mismatch)
   * - Quadrature error, worst of 10 samples
     - at most 5 deg
     - 2.47 deg
     - 2.59 deg
     - 2.42 deg
     - extracted (bench lo, mismatch)
   * - Start-up to 90% amplitude
     - at most 150 ns at slow
     - 
     - 115.1 ns
     - 
     - extracted (bench startup)
   * - Prescaler ratio at 1.0 and 1.35 GHz
     - 7.99 to 8.01
     - 8.000
     - 8.000
     - 8.000
     - schematic (bench prescaler)
   * - Prescaler ratio at 1.6 GHz
     - 7.99 to 8.01
     - 8.000
     - 8.000
     - 8.000
     - schematic (bench prescaler)
   * - Supply power, normal mode
     - at most 6.5 mW at tt
     - 6.12 mW
     - 
     - 
     - extracted (bench lo)
   * - Model against the extracted core at code 8, 0.9 V
     - at most 1%
     - 0.131%
     - 0.121%
     - 0.332%
     - model (bench model)
   * - Decoded count around the model, 16-cycle gate
     - at most 2 counts at tt
     - 0.035 counts
     - 
     - 
     - model and RTL (bench cosim)
   * - Decoded count on the whole circuit, 2-cycle gate
     - at most 1 count
     - 0.01 counts
     - 0.12 counts
     - 0.19 counts
     - extracted and RTL (bench testmode_count)
   * - Failed checks of the logic testbench
     - 0
     - 0
     - 
     - 
     - RTL (bench logic)
   * - Outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - RTL (bench logic)
   * - Setup slack, slow Liberty corner
     - at least 0 ns
     - 1.398 ns
     - 
     - 
     - routed (bench flow)
   * - Hold slack, slow Liberty corner
     - at least 0 ns
     - 0.243 ns
     - 
     - 
     - routed (bench flow)
   * - Setup slack, fast Liberty corner
     - at least 0 ns
     - 3.921 ns
     - 
     - 
     - routed (bench flow)
   * - Hold slack, fast Liberty corner
     - at least 0 ns
     - 0.126 ns
     - 
     - 
     - routed (bench flow)
   * - Routing and DRC violations of the logic
     - 0
     - 0
     - 
     - 
     - routed (bench flow)
   * - Phase noise at 1 MHz, estimate from .noise (stretch)
     - at most -105 dBc/Hz
     - -104.55
     - -106.00
     - -104.24
     - extracted (bench noise)
   * - FOM, estimate (stretch)
     - at most -166 dBc/Hz
     - -164.5
     - -166.3
     - -163.9
     - extracted (bench noise)
   * - Output spread between the two starts, same rotation
     - at most 1 MHz
     - 0.41 MHz
     - 0.35 MHz
     - 0.28 MHz
     - extracted (bench rotation)
   * - Test mode: core over div8, worst of codes 0, 8 and 15
     - 7.99 to 8.01
     - 8.0014
     - 8.0014
     - 8.0012
     - extracted (bench testmode)
   * - Test mode: pull of the core frequency
     - at most 0.1%
     - 0.029%
     - 0.017%
     - 0.041%
     - extracted (bench testmode)
   * - Stack current rise when oscillating
     - at most 10%
     - 2.0%
     - 3.6%
     - 1.3%
     - extracted (bench lo)
   * - Tail headroom of the quiescent stack
     - at least 0.15 V
     - 0.219 V
     - 0.163 V
     - 0.269 V
     - extracted (bench gate_bias)
   * - Tank load change between modes, each side
     - at most 6 fF
     - 2.34 fF
     - 1.73 fF
     - 2.99 fF
     - schematic (bench buffer_load)
   * - Peak output deviation after a 50 mV, 1 ns supply step
     - at most 2 MHz
     - 1.33 MHz
     - 1.61 MHz
     - 1.14 MHz
     - extracted (bench supply_step)
   * - Static supply pushing at code 9, 0.9 V
     - none
     - -7.5 MHz/V
     - -7.9 MHz/V
     - -6.2 MHz/V
     - extracted (bench supply_step)

Every binding row is met at every corner. The stretch rows (phase noise and FOM), which gate nothing, miss where the
table shows; the shorter gate networks, which meet the supply-step row, cost about 0.7 dB of the phase-noise
estimate at tt against the 22 kohm networks. An empty cell means the row is judged only at the corner shown.

Tuning
------

.. image:: tuning_curves.png

Each band code covers 6 to 10% of its frequency over the tuning range, and neighbouring codes lie 30 to 45 MHz apart
at the output (closer at the high codes), so the band lies inside the range of some code at every corner. The curves are the Verilog-A model fitted
at each corner, and the crosses are the extracted core's own points of each fit. The trim table lists the model's
output over all codes at 0.2, 0.9 and 1.6 V, and Tuning curves the transistors' curves at codes 0, 8 and 15.

Output
------

.. image:: output_waveform.png

The differential output at tt, at the code that places 0.9 V in mid band. The output is the second harmonic of the
cores, and the leaked fundamental lies more than 40 dB below it in every mismatch sample.

Start-up
--------

.. image:: startup.png

The core grows from device noise after en rises. At the slow corner it reaches 90% of its final amplitude within the
start-up time of the results table.

Phase noise
-----------

.. image:: phase_noise.png

The phase noise is a Leeson estimate from the device noise across the tank at the carrier (.noise at the biased
operating point), the tank's measured Q and the core amplitude, doubled for the output. It covers the 1/f^2 region
only.

Supply pushing
--------------

.. image:: supply_step.png

The doubler gates are biased from a replica of the doubler on a replica of its centre tap, fed from iref, so the
tanks' DC level is set against vss and not against the supply. A supply step still reaches the tanks through the
doublers' drains and the bias mirrors. The plot shows the output frequency after a 50 mV step on a 1 ns edge, against
the same run without the step, at code 9 and 0.9 V. The static pushing is the settled change over the step.

The doubler gates are biased through 5.5 kohm and the varactor gates through 11 kohm, so that a step of the tanks'
DC level leaves the gates within tens of nanoseconds instead of being fed back and held. The static pushing is
-7.5, -7.9 and -6.2 MHz/V at tt, slow and fast (bench supply_step, CI run on commit c02d3db). The peak deviation
within 300 ns of the step is in the results table.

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
     - 11.3 nA
     - 0.27 nA
     - 3.53 uA
   * - en low, test_en high
     - 11.3 nA
     - 0.27 nA
     - 3.53 uA

The project's limit is 5 uA at every corner. The bench sinks 20 uA from iref, which the clamp returns from vss, so it
is not part of these figures. Each figure is the mean current from vdd over 10 to 20 ns of a transient that starts
at the operating point (bench shutdown, ``signoff sim signoff/honquad.toml shutdown --corner tt,slow,fast --samples
0`` on the working tree of commit f8b83c5).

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

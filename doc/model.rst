Behavioural model
=================

The Verilog-A module honquad_model (model/honquad.va) stands in for the whole LO in runs that are too long for the
transistors, such as the count cosimulation and the trim table. It computes the core frequency from the band code and
the tuning voltage through the tank equation, runs an amplitude-regulated oscillator at an eighth of that frequency,
and derives from it the 2f output with its leaked fundamental and the prescaled div8 signal. Its parameters are
fitted at each corner against the extracted core, and the specification holds the model's frequency within 1% of
the transistors at codes 5, 8 and 10 with 0.9 V tuning (row model_agreement).

Using the model
---------------

Compile the model with OpenVAF and load it in ngspice::

    make model        # openvaf model/honquad.va -o build/model/honquad.osdi

    .control
    pre_osdi build/model/honquad.osdi
    .endc
    .model honquad honquad_model
    n1 vdd 0 en test_en b0 b1 b2 b3 vtune outp outn div8 honquad

The sign-off configuration loads build/model/honquad.osdi into every deck through its [spice] osdi list, so
``make check`` compiles the model before the sign-off, and the model and cosim benches use that build. Outside the sign-off you can also put ``osdi build/model/honquad.osdi`` into the .spiceinit of the run folder. Without parameters on the
.model line the model takes its tt fit. For another corner, put the name=value pairs of model.param from the model
bench's run folder at that corner (signoff sim ... model --corner slow) on the .model line. The same folder holds
fit.json with the fit points and the check points, each with the model's and the transistors' frequencies.

Ports
-----

========  =========  ==============================================================================
Port      Direction  Function
========  =========  ==============================================================================
vdd, vss  supply     Supply. The pins below are read against half of V(vdd, vss)
en        in         High runs the oscillator. Low lets it decay to rest within about 20 ns
test_en   in         High enables div8
b0 to b3  in         Band code, b3 the MSB. A set bit adds c_lsb times its weight (1, 2, 4, 8)
vtune     in         Tuning voltage against vss, 0.2 to 1.6 V
outp      out        vdd plus half of the differential output
outn      out        vdd less half of the differential output
div8      out        Core frequency over 8, rail to rail, while en and test_en are high, low otherwise
========  =========  ==============================================================================

The inputs draw no current and the outputs are ideal voltages, so give them the bench's own source and load.

Equations
---------

The bank bits and the enables pass through a smooth threshold at half the supply, of width v_edge, so the code is
an integer away from the threshold. The differential tank capacitance and the core frequency are

.. math::

   C = c_{fixed} + \mathrm{code}\, c_{lsb} - \frac{c_{var}}{2} \tanh\frac{v_{tune} - v_{var}}{w_{var}},
   \qquad f = \frac{1}{2 \pi \sqrt{l_{tank} C}}

so c_var is the varactor's swing from the bottom to the top of its S, v_var its centre and w_var its width.

The oscillator is a unit circle on the internal nodes x and y at the angular frequency omega = 2 pi f / 8:

.. math::

   \dot x = -\omega y + (g - x^2 - y^2)\, x / \tau_{amp} + s, \qquad
   \dot y = \omega x + (g - x^2 - y^2)\, y / \tau_{amp}

with g = 1 while en is high and g = -1 while it is low. The seed s drives the circle at its own frequency only while
it is near rest, so the circle starts from its operating point and again after every rise of en. With z = x + j y,
the differential output and the prescaled output are

.. math::

   v_{out} = A \left( \mathrm{Re}\, z^{16} + 10^{-R/20}\, \mathrm{Re}\, z^{8} \right), \qquad
   v_{div8} = V_{dd} \cdot \frac{1}{2} \left( 1 + \tanh\frac{x}{x_e} \right)

where A is amplitude, R is fund_rejection_db and x_e is set from t_rise so that div8 rises from 10% to 90% in
t_rise. z to the 16th runs at 2f and z to the 8th at f.

Parameters
----------

The defaults are the tt fit on the extracted core, and model/corner_fits.json holds the fit of each corner, which the
model bench checks. Both come from ``make model-fit`` (``signoff sim signoff/honquad.toml model_fit --corner
tt,slow,fast --samples 0`` on commit 3d85f50). For another corner, put its parameters on the .model line.

=================  ====  ===========  ===========  ===========  ===============================================
Parameter          Unit  tt, default  slow         fast         Meaning
=================  ====  ===========  ===========  ===========  ===============================================
l_tank             H     11n          11n          11n          Differential coil, held at its drawn value
c_fixed            F     1.25829p     1.35811p     1.16208p     Tank capacitance at code 0 and vtune = v_var
c_lsb              F     42.5359f     49.4566f     36.2635f     Capacitance of the bank's LSB
c_var              F     223.722f     222.426f     222.336f     Varactor swing over its S
v_var              V     0.934483     0.874854     0.999882     Centre of the S
w_var              V     0.259420     0.254932     0.258261     Width of the S
amplitude          V     0.654        0.669        0.588        Differential peak at 2f, median of the fit runs
fund_rejection_db  dB    42.29        44.36        48.29        Fundamental below 2f, least of the fit runs
tau_amp            s     2n                                     Growth and decay time of the circle
t_rise             s     100p                                   Rise time of div8
v_edge             V     10m                                    Width of the input threshold
=================  ====  ===========  ===========  ===========  ===============================================

The fit
-------

The fit bench (benches/model_fit.py) runs the whole circuit of the lo bench on the extracted core at twelve points,
four at a time. The points at 0.2 and 1.6 V run 36 ns and are measured from 20 ns, where the varactor's C-V is flat;
the others run 116 ns and are measured from 100 ns, once the bias has settled after the start kick (Design failures,
Frequency settling). Seven tuning voltages at code 0 (0.2, 0.6, 0.8, 0.9, 1.0, 1.2 and 1.6 V) set the varactor's S,
and code 15 at 0.2 and 1.6 V sets the bank. The fit searches v_var and w_var on a narrowing grid and solves c_fixed,
c_lsb and c_var by least squares in relative capacitance at each grid point. l_tank is held, because only the
product l_tank C is seen. The amplitude and the rejection are taken from the same nine runs. A fit from the two
tuning ends alone would put the tank at the mean of their capacitances at 0.9 V, which misses the S as its step
moves with the corner, so the shape is always fitted from the sweep.

The fit bench also runs the model at codes 5, 8 and 10 with 0.9 V tuning, which lie outside the fit. The fit's codes
0 and 15 set every bank bit alike, so a bank bit on a neighbour's pin shows only at those codes, which set
neighbouring bits unequal.

======  =================  ===================  =======================  ========================  ===========
Corner  Fit residual, rms  Fit residual, worst  Model at code 8, 0.9 V   Transistors at code 8      Worst check
======  =================  ===================  =======================  ========================  ===========
tt      0.047%             0.068%               2389.4 MHz               2384.0 MHz                0.227%
slow    0.030%             0.050%               2299.0 MHz               2297.6 MHz                0.058%
fast    0.055%             0.095%               2483.7 MHz               2475.2 MHz                0.355%
======  =================  ===================  =======================  ========================  ===========

The worst check is the largest magnitude of the model's error against the transistors at codes 5, 8 and 10, all
from the fit runs on commit 3d85f50.

The check
---------

The model bench (benches/model.py), which row model_agreement reads, takes the committed fit of its corner and runs
the transistors at codes 5, 8 and 10 with 0.9 V tuning, one after the other, and the model at the same points.
freq_error_pct is the worst magnitude of the model's error. A point beyond 1% fails the row whatever the others give,
so the check stops there and reports that point. A circuit change that moves the band therefore fails the row until
``make model-fit`` is run again, and a planted bank fault costs one transistor run a corner.

Long records
------------

The model costs two internal nodes and a few outputs, so a 1 us record takes seconds. Note that the outputs are
algebraic in x and y, so their waveform is only as fine as the time step. Give the transient a maximum step of a few
picoseconds for the 2f output (the project's model runs use 2 ps) and no more than a tenth of t_rise for div8. The
output first reaches 90% of its amplitude about 19 ns after en rises, and the project measures the model's frequency
from 40 ns on.

Limits
------

- The parameters hold at the corner that they were fitted at. The supply and the temperature do not enter the
  equations, so a supply step or a temperature sweep needs another fit.
- The amplitude and the rejection are constants. On the transistors the output amplitude moves with the code and the
  tuning (274 to 772 mV over the fit points at tt on commit 3d85f50), and the rejection does not include mismatch.
- The tanh is symmetric, while the varactor's S rises faster below its centre than it flattens above it. The fit
  residual stays within 0.1% at the fit points. Between them the model is compared with the transistors only at
  codes 5, 8 and 10 with 0.9 V tuning.
- The model has no phase noise, no quadrature outputs, no rotation and no pulling by the load, and its start-up time
  is tau_amp's, not the transistors'.

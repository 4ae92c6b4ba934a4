Behavioural model
=================

The Verilog-A module honquad_model (model/honquad.va) stands in for the whole LO in runs that are too long for the
transistors, such as the count cosimulation and the trim table. It computes the core frequency from the band code and
the tuning voltage through the tank equation, runs an amplitude-regulated oscillator at an eighth of that frequency,
and derives from it the 2f output with its leaked fundamental and the prescaled div8 signal. Its parameters are
fitted at each corner by the model bench against the extracted core, and the specification holds the model's
frequency within 1% of the transistors at mid code (row model_agreement).

Using the model
---------------

Compile the model with OpenVAF and load it in ngspice::

    make model        # openvaf model/honquad.va -o build/model/honquad.osdi

    .control
    pre_osdi build/model/honquad.osdi
    .endc
    .model honquad honquad_model
    n1 vdd 0 en test_en b0 b1 b2 b3 vtune outp outn div8 honquad

You can also put ``osdi build/model/honquad.osdi`` into the .spiceinit of the run folder. Without parameters on the
.model line the model takes its tt fit. For another corner, put the name=value pairs of model.param from the model
bench's run folder at that corner (signoff sim ... model --corner slow) on the .model line. The same folder holds fit.json with the fit points,
the model's and the transistors' frequencies, and the check at mid code.

Ports
-----

========  ========  =================  ===================  ===================  ====================  ==============
Corner  Fit residual, rms  Fit residual, worst  Model at code 8      Transistors at code 8  freq_error_pct
======  =================  ===================  ===================  ====================  ==============
tt      0.115%             0.167%               2480.1 MHz           2478.7 MHz            0.058%
slow    0.092%             0.140%               2382.2 MHz           2386.6 MHz            0.183%
fast    0.121%             0.204%               2583.5 MHz           2576.2 MHz            0.283%
======  =================  ===================  ===================  ====================  ==============

The code 8 columns are at 0.9 V. Each row comes from ``signoff sim`` of the bench model at its corner with
``--samples 0``, on the extracted core of commit eae8b50, whose circuit and layout are those of 6afc904.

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
  tuning (355 to 749 mV over the fit points at tt), and the rejection does not include mismatch.
- The tanh is symmetric, while the varactor's S rises faster below its centre than it flattens above it. The fit
  residual stays within 0.21% at the fit points. Between them the model is compared with the transistors only at
  code 8 and 0.9 V.
- The model has no phase noise, no quadrature outputs, no rotation and no pulling by the load, and its start-up time
  is tau_amp's, not the transistors'.

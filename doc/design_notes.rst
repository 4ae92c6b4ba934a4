Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from ``signoff sim`` runs on the schematic at the
corner named.

Stack headroom
--------------

The plan's stack (tail, switch pair with its gates on the tank, doubler above it) did not fit under the supply. At tt
the switch pair needs a Vgs of 0.83 V and the doubler 0.83 to 0.95 V with body effect, so a quiescent stack of 1.5 mA
needed a doubler gate of 1.87 V at tt and 2.04 V at slow. The tail fell to 0.1 V at tt and into deep triode at slow,
where the stack carried 0.45 mA (bench gate_bias with the plan's stack). The fix has three parts. The doubler pair sits
in an isolated p-well with its body on ct, the switch and coupling gates are AC-coupled and biased from a replica one
switch Vgs above a tail Vds of about 0.2 V (vgsw), and the doubler gates were held at 0.915 of the supply (now from a
replica, see supply step below). The tank's
DC level is then vbias less the doubler's Vgs, not a threshold below the switch gates. With vgsw near 1.095 V at every
corner, the tank sits at 0.85 V at tt (0.24 V below the switch gates), 0.63 V at slow and 1.07 V at fast (operating
points of bench startup). Bench gate_bias gives 1.51, 1.42 and 1.58 mA a stack at tt, slow and fast, measured in the
real core since the bench biases the real cells.

Coexisting rotations
--------------------

With a 2 kohm resistor in each coupling gate, both rotations ran at once at tt (1.18 and 1.26 GHz in the same record),
and the output carried two tones. The phase lag of the coupling path was too small to favour one mode. A 6.5 kohm
resistor (res_high_po, w=1 l=20) leaves one mode with Q lagging I, from either start (bench rotation at tt).

Common bias start-up
--------------------

The first gate bias made vbias with a current sink slaved to vtail, and held the tail diode's drain with a cascode
biased from the replica. While the replica was still low the cascode was off, vtail ran to the rail, the sink pulled
vbias to 0.2 V and the doublers never let the stack start. The cascode was removed (the diode is made 10% narrower to
make up for its higher Vds) and vbias became a supply divider. A start-up boost on vgsw of 40 ns overshot by 0.35 V and
put the switch pair into triode until it decayed, so the boost was cut back to about 15 ns and the replica current
doubled to 50 uA.

Start kick moved the operating point
------------------------------------

A start kick given as .ic on the tank nodes fixed them at 0.9 V during the operating point, which set wrong currents
at slow and fast and left the cores unlocked for the first 100 ns (quadrature errors of 8 to 10 degrees and an output
over core ratio of 2.002 at slow). The kick is now a pair of short current pulses across the tanks, which leaves the
operating point alone.

Clock buffer latch at the slow corner
-------------------------------------

The first clock buffer used self-biased CMOS inverters with enable switches and a weak cross-coupled pair. At slow, Vtn
plus Vtp left almost no overdrive, the first stage's gain at 1.35 GHz was about 0.7, the cross pair latched and div8
never toggled. NMOS common-source stages with res_high_po loads replaced the inverters, and the path divided by 8
at every corner up to 1.45 GHz and at slow down to 0.10 V differential peak (bench prescaler). With the estimated wire
loads inside the buffer and the divider, it divides by 8 at 1.6 GHz at tt, slow and fast from the 563 mV drive (row
prescaler_division_highest), and at slow and fast up to 2.3 GHz.

Squegging with a tail capacitor
-------------------------------

A 2 pF MIM from each tail node to ground was added to damp the tanks' common mode. It let the cores squeg at the
highest codes: at slow, code 0, the I tank's peak swung between 0.10 and 0.82 V with a period of about 18 ns, the clock
buffer gave runt pulses and the divider read 8.245 (bench testmode), and at tt, code 0, the envelope moved by 20%. The
common-mode instability that the capacitor was meant to cure was in fact the switch pair in triode during bias start-up
(see above). Without the capacitor the envelope holds within 1% at code 0 and code 9 at tt, slow and fast over 300 ns.

Slow varactor bias
------------------

vvar fed the four varactor-gate networks (2.03 pF of MIM and the varactor, each through 22 kohm) from a 10 uA Vgs
multiplier. After enable it crept from 0.9 V at 100 ns to 1.15 V at 900 ns (bench startup at tt), and the core
frequency drifted by 4% over that time. With en high from the start it still moved by about 20 mV over 300 ns, because
the swing on the varactor gates shifts their DC level. The multiplier now runs at 30 uA with resistors a third as
large.

This is not yet enough. Until gate_bias was biased into the real core, its bench loaded vvar with a stand-in about 25
times too light and showed vvar settled within 200 ns. With the real varactor-gate networks, vvar comes within 2% of
its final value 438, 713 and 290 ns after enable at tt, slow and fast with the core's schematic, and 508, 700 and 313
ns with its extracted layout (vvar_settle_ns of bench gate_bias), because the 30 uA branch must charge about 12 pF of
MIM and varactor by more than 1 V. The start-up row judges amplitude only, so it still passes, but the output 270 to
300 ns after enable at code 8, 0.9 V reads 2516.6, 2444.6 and 2610.0 MHz at tt, slow and fast (bench startup), against
2473.2, 2364.8 and 2589.9 MHz with en high from the start (bench rotation), on the same schematic cells. The fix
belongs in gate_bias (a stronger or longer vvar boost, or more current), which the supply step section below takes
up.

Coupling-gate resistor noise
----------------------------

The first phase-noise estimate read -103.2 dBc/Hz at tt (stretch limit -105). The noise bench now lists the
contributions at the carrier by device. On the schematic of that circuit at tt, code 9, 0.9 V, the four 6.5 kohm
coupling-gate resistors gave 61.5% of the noise power across the I tank (the Q core's pair 43%, the I core's 18%), the
switch pairs 21.7%, the coupling pairs 10.6% and the coil resistances 5.4%. The resistor's 10 nV/rtHz sits straight on
a coupling gate, and the coupling device turns it into tens of pA/rtHz across the other tank.

The lag that picks the rotation only needs the product of the resistance and the gate capacitance. The resistor is now
2 kohm (res_high_po, w=1.41 l=8.5) with a 4.5 x 4.5 um MIM from the gate to vss, which keeps the lag and cuts the
resistor's noise voltage by the square root of the resistance ratio. The lower resistance loads the other tank more
(the noise bench's tank Q at tt fell from 8.25 to 7.82), and the centring MIMs were trimmed to put code 9 back at 2.440 GHz. With
`signoff sim signoff/honquad.toml noise --corner tt,slow,fast` on the schematic of the commit that made the change,
the resistors' share fell to 28.3% at tt and the estimate to -105.7, -106.7 and -105.3 dBc/Hz at tt, slow and fast,
which meets the stretch limit. The FOM reads -165.7, -167.1 and -165.2 dBc/Hz, still short of -166 at tt and fast.
On the same commit both starts settled with Q lagging I at tt, slow and fast, 0.45, 0.40 and 0.33 MHz apart
(bench rotation), and the core amplitude in the noise bench at tt fell from 505 to 482 mV.

Extracted tank capacitance
--------------------------

The first extraction of the drawn core put about 365 fF of wiring on each tank node (signoff extract on
honquad_core), and the lo bench at tt chose code 4 where the schematic chose code 9. About 210 fF of it is Magic's
met4-over-met3 overlap inside every MIM, counted on top of the MIM device, so it scales with the tank's MIM area (about
4% of each MIM). The sign-off simulates this netlist, so the band is centred on it. The centring MIM halves went from
14.9 to 13.2 um, and code 9 again sits nearest mid band at tt (2.4436 GHz before the neighbour check, lo at tt on the
extracted core). If the overlap is not real, a part would run about 3% higher than the extracted netlist, about two
codes, which the trim takes up because the extracted fast corner still chooses code 12 of 15.

Drawing the core
----------------

The layout script met these rules while the core was drawn, each found by the kit's DRC on a block alone. A poly bar
that joins gate fingers must stay 0.1 um clear of the diffusion (poly.4). Metal 4 beside a MIM top plate wider than
3 um needs 0.4 um (met4.5b). A MIM's bottom plate needs 1.34 um to unrelated metal 3 (capm.11) and 1.2 um to another
MIM's bottom plate (capm.2b), which set the bank's unit pitch and where the plate vias can go. Two p-taps 0.1 um apart
fail the implant spacing (psdm.1), so one implant covers both. A via 4 needs a 1.6 um metal 5 pad and a 1.42 um metal
4 pad. Magic extracts a res_high_po as the length of its body marker, so the bodies are drawn at the netlist's full
length. Port labels sit only in the top cell, because labels in the two qvco_core instances would merge the I and Q
tank nets when the layout is flattened.


Alive flag of a short gate
--------------------------

The test-mode bench on the whole circuit runs the count logic through d_cosim with a gate of two clk_ref cycles, and
its first frame flagged a live div8 as dead with a count of zero (``signoff sim`` of bench testmode_count at tt). The
alive flag was set only while the gate was open, but the gate's return from the div8 domain passes two synchronisers
and comes back about two clk_ref cycles after the gate opens, which is when a two-cycle gate closes. The return is now
also taken during the four-cycle wait after the gate, and the testbench runs a two-cycle gate beside the 64 and 1024
cycle ones (42 failed checks before the fix, none after).

d_cosim in one analysis
-----------------------

With d_cosim in the deck, a second transient after ``reset`` never returned, and a second one without ``reset`` left
the logic dead, because Icarus keeps its own time. A deck that runs the logic therefore runs exactly one transient, so
the count bench on the whole circuit is its own deck (benches/testmode_count.sp) beside the two-mode testmode deck.
An ``.if`` around the d_cosim lines was tried first and made ngspice fail on the kit's own parameters.

Simulation time
---------------

On the extracted core a transient costs about one minute of CPU per 50 ns at a 10 ps step, and the trapezoidal step
matters: a 20 ps step ran the core 0.15% slow, and step control alone (about 40 ps) 1.3% slow. Three changes cut the
sign-off's CPU, and lo and trim at tt gave the same codes and figures after them as before. The lo search places its code from two runs, at codes 4 and 12, on the line
that 1/f^2 makes in the code, instead of a four-step binary search and a neighbour check (six runs). On the search runs
of the first extracted circuit the line predicted codes 9 and 10 within 0.4 MHz of the core. The start-up noise
source holds each sample for 40 ps instead of 10 ps, which keeps 99% of its density at the core frequency and cut the
run from 18 to 7 minutes, since every new sample is a breakpoint (start-up at slow 87.14 ns against 87.11 ns before).
The trim bench simulates both tuning ends of each point side by side, which halves its length but not its CPU.

A whole sign-off still took 58 minutes on eight cores (clean-clone CI on commit e15894c), so the records were cut
again. The matrix is solved with KLU, which took the factor time of a 50 ns run from 12.7 to 2.1 s with the same core
frequency to seven digits, and the run from 64 to 45 s. The trim, model and lo search runs stop at 36 ns and measure
from 20 ns, since from the start kick the core frequency is within 0.01% of its value at 30 to 50 ns by 20 ns at
every corner (trim runs of that CI). The lo search runs at a 20 ps step, which reads about 0.17% low against a half
code step of 0.7%, and the chosen code is measured at 10 ps from 40 to 80 ns. Against 60 to 100 ns that window moved
fout by 0.03%, the amplitude by 0.3% and the quadrature error by 0.01 degree (lo runs at slow and fast). Test mode
compares 32 core cycles and four div8 periods from 20 ns. In the testmode_count bench the core is kicked 100 ns
after en and runs 300 ns, because a kick 20 ns after en died away at slow and the core then grew from numerical noise
only 300 ns later. After these changes, trim at tt gave code 10 with 42.56 MHz of margin (42.7 before), lo at tt
code 9 at 2.4457 GHz and 6.01 mW, and model at slow 0.157% (0.180 before), each from ``signoff sim`` at that corner.

With KLU, two of ten lo samples at slow failed with timestep too small exactly at the stop of 80 ns, after every
point had been written. The steps there are held at the 10 ps maximum, so the time lands a hair short of a stop on
that grid and the last step, near 1e-23 s, does not converge with KLU, while the sparse solver took it. Every stop of
the whole-circuit decks now lies 3 ps off its step grid (80.003 ns, for example), and all ten samples at slow then
ran through (signoff sim of lo at slow).
ngspice also runs no noise analysis with KLU, so the noise and startup decks, which refer the device noise by
.noise, set the sparse solver again after the configuration's options.

With these changes and the supply-step and count rows placed first among the project's rows, so that their long runs
start early, a clean-clone CI run took 32.8 minutes on commit fe5ec49 and 29.0 minutes on commit 7bbb8e7, against 58
before, on eight cores. Both runs gave the same figures in every row.

The CI that judges a landing took 36.4 minutes on commit b54d281, whose circuit and benches this machine had run in
29.0 minutes, and a clean-clone run here on commit 0a3432b took 30.2 minutes, with the spec check at 1539 s and the planted faults
at 249 s. Timing the run folders showed the sign-off's pool of eight runs full until the last two minutes: the rows
of the specification's own file go first, so the project's supply-step, count and test-mode runs start only after
about 900 s, and the two supply-step runs of one corner, one after the other in one ngspice, ended at 1471 s. So the
CPU of each bench was cut, and the longest project bench was split:

- The startup and noise decks, read with the sparse solver for their noise analyses, set KLU again after the reset
  before their transients. Start-up at slow read 115.1 ns both ways (``signoff sim`` of bench startup).
- The trim and model runs keep their 20 to 36 ns. On the raw files of that CI, a record cut at 30 ns moved the core
  frequency by at most 0.011% in the 60 trim runs and 0.062% in the 30 model runs, but a 10 ns window no longer
  averages a 55 MHz amplitude swing (tests/test_whole.py), and a window from 14 or 16 ns read the amplitude of some
  runs 17 or 14% low, while it still grew.
- The lo search runs stop at 31 ns and time ten core cycles. The lo record is 30 to 60 ns; against 40 to 80 ns it
  read fout 0.07% low at tt and 0.10% low at slow, the amplitude 0.8% low at tt, and the quadrature error within
  0.01 degree, because vvar still creeps there (lo at tt and slow, the CI's run folders run again with the shorter
  record). A 20 ps step for the supply-step runs, tried as well, read the peak deviation 0.26 MHz high at slow, so
  they stay at 10 ps.
- The normal-mode run of bench testmode stops at 54 ns, since its 32 cycles end by 50.1 ns.
- Bench supply_step is a command that runs the stepped and reference runs side by side.
- The model bench runs four transistor runs at a time, so that the planted-fault run of its three corners fills the
  cores, and the drawn core's sign-off runs beside the whole circuit's.

A clean-clone CI run on commit c02d3db, with these changes, took 31.6 minutes (spec 1680 s, planted faults 191 s),
with 13,802 s of user CPU, 7.3 cores busy on average (``/usr/bin/time -v`` around .ci/run). Run times on this machine
vary by about a fifth from run to run: the same unchanged trim runs took 450 to 583 s in the CI run on commit 0a3432b
and 558 to 679 s in this one, and one model point took 27 s alone with one other run and 36 s beside two. So the
cuts do not show in the total, which follows the CPU of the runs, and the CI time stays open in signoff/pending.
The next clean-clone run, on commit 0f9f3fa, gave the same figures in every row in 32.9 minutes (14,288 s of user
CPU).
Loosening ngspice's vntol and abstol gave the same model point to nine digits but saved only 4% when timed side by
side, and bypass moved its amplitude by 0.5%, so neither was kept.

Sign-off CPU
------------

The settled records above (Frequency settling) and the model's three check points raised the clean-clone CI to
52,145 s of user CPU and 2 h 27 min on commit 1fbf8a1 (``/usr/bin/time -v`` around .ci/run, with up to three runs of
single benches sharing the eight cores), against 14,288 s on commit 0f9f3fa. The cost of one run was measured on
this machine with everything else stopped: the lo deck at tt, code 7, nominal devices, 20 ns from the start kick,
read with the sign-off's start-up file (one thread). It took 1.26 s of CPU per simulated ns at a 10 ps maximum step
and 0.46 s at 20 ps, and reading the netlist about 1.5 s. Two copies side by side took 1.43 s per ns each, and eight
copies about 1.8 s, since the runs then share the memory caches. ngspice's bypass option changed nothing.

So the simulated time was cut where it bought nothing, with every row, corner and sample kept:

- The model is fitted outside the sign-off by ``make model-fit``, which writes model/corner_fits.json (Behavioural
  model, Parameters). The model bench checks that committed fit of its corner against three transistor runs of
  116 ns, one after the other, instead of fitting twelve runs four at a time. A point beyond the row's 1% ends the
  check, so each planted bank fault costs one run a corner. In the CI on commit 1fbf8a1 the two bank faults took
  6,764 and 6,687 s of CPU, because each ran the whole fit again at every corner.
- The trim starts its band search at the code that the committed fit of its corner places at the crossing, and walks
  to it, instead of halving the bank, and runs its points one after the other, since the bench holds one core.
- The mismatch samples of lo record 30 to 50 ns, since they feed only the quadrature and rejection rows, and the lo
  search counts eight core cycles from 10 ns (benches/lo.sp gives the runs behind both). A sample run fell from about
  161 to 70 ns at 10 ps, and lo at tt with two samples from 970 to 610 s of CPU.
- The supply step, the rotation runs and the test-mode runs step at 20 ps, because each figure compares two runs at
  one step, or two signals of one run. At 20 ps the two supply-step runs slide against the step grid after the step,
  which leaves up to 0.3 MHz of cycle-to-cycle scatter in the deviation, so the peak reads high (1.175 MHz at tt
  against 1.013 MHz at 10 ps) while the mean of 25 estimates agrees (0.970 against 0.966 MHz). The error only raises
  the figure, which is why 20 ps was now taken where it was set aside before (Simulation time). The supply step keeps
  170 ns after the step, where its peak lands 12 to 17 ns after it, and its two runs go one after the other. Its
  pushing is therefore read 150 to 170 ns after the step, 8 to 20% above the settled value of 280 to 300 ns, so the
  datasheet keeps the pushing of the 300 ns records. The rotation runs record 100 to 130 ns. The start-up run keeps
  300 ns at 10 ps, because t90_ns is an absolute time and a shorter record reads it earlier. Each deck gives the runs
  behind these choices.
- The drawn core's sign-off runs before the whole circuit's instead of beside it.

The clean-clone CI on commit 1094db7, with these changes, exited 0 in 1 h 09 min with 20,571 s of user CPU (whole
circuit SIGNOFF PASS, 33 of 33 rows and 7 of 7 faults), run under ``taskset -c 2-7`` on six cores beside a two-core
run of the same commit under ``taskset -c 0,1``. That is 61% less than on commit 1fbf8a1, and still more than twice
the 8,000 s bar (signoff/pending). The two-core run had finished the drawn core's sign-off and the trim after 78
minutes and was still in the lo runs, so on two cores the CI would take about three hours. The CPU of each bench below was read from the processes of each run folder every
2 s during the two runs (a sampler outside the project). On commit 1fbf8a1 the sampler started only in the 73rd
minute, so lo, trim and the model bench are given there from their runs instead, marked "about".

==================  ===============================  ==========================  ============  =========
Bench               Runs on 1fbf8a1                  Runs on 1094db7             CPU before    CPU after
==================  ===============================  ==========================  ============  =========
lo                  33 of about 165 ns at 10 ps      3 of 150 ns, 30 of 70 ns    about 10,700  4,596
trim                60 of 36 ns                      40 of 36 ns                 about 4,500   3,021
model               36 of 36 or 116 ns, 4 at a time  9 of 116 ns                 over 5,900    2,316
bank faults (two)   72 of 36 or 116 ns               6 of 116 ns                 13,451        1,259
testmode_count      3 of 4.3 us                      3 of 4.3 us                 2,860         2,449
supply_step         6 of 341 ns at 10 ps             6 of 211 ns at 20 ps        4,907         1,460
testmode            18 of 54 or 62 ns at 10 ps       18 of 54 or 62 ns at 20 ps  2,259         1,049
rotation            6 of 160 ns at 10 ps             6 of 130 ns at 20 ps        1,699         664
gate_bias           3 of 2 us                        3 of 2 us                   914           712
startup             1 of 300 ns                      1 of 300 ns                 over 843      834
drawn core's bench  3 of 100 ns, sparse solver       3 of 100 ns, sparse solver  not sampled   741
==================  ===============================  ==========================  ============  =========

The lo figure before is 33 times the 323 s that one run took in ``signoff sim`` of lo at tt with two samples on the
same deck while the CI shared the machine, and the trim figure before is its 60 runs at the 75 s that a trim run
took in the run on commit 1094db7. The remaining benches (noise, flow, shutdown, prescaler, buffer_load, cosim and
logic) took under 1,200 s together. The drawn core's bench now reads its netlist with KLU, which gave the same
figures to five digits at tt with 16% less CPU (``signoff sim signoff/honquad_core.toml core --corner tt``, both
ways); it was not yet in that run, and ``signoff run signoff/honquad_core.toml`` on a clean clone of the commit that
added it gave the same amplitude at each corner, its spec check taking 188 s against 256 s.

What remains is the settled records of the nominal lo runs and the model's check points (100 ns of settling in each,
Frequency settling), the trim's 40 points, the count bench's 300 ns of oscillation with the logic, and the cost of
each simulated ns when the six or eight cores share their caches. The bar needs the frequency to settle within about
20 ns, which stays open with its three attempts (Frequency settling).

Row held_low_band_amplitude (Output amplitude at hot, low supply) adds settled records of 116 ns to the trim, five a
corner on the current circuit. In the clean-clone CI on commit d6afbee, run with nothing else on the eight cores, its
15 records took 1,316 s (the elapsed time that ngspice reports for each run, one thread each) beside 1,017 s for the
trim's 40 short records, and the whole CI took 8,871 s of user CPU in 25 min 48 s against 10,045 s on commit 54b7aa6
(that run failed row frequency_drift, which the varactor-gate change after it mended, and ran every row and fault).
The clean-clone CI on commit f1df854, whose circuit is the current one, run alone on the eight cores as well, exited 0
with 10,212 s of user CPU in 29 min 16 s. On two cores (``taskset -c 0,1``) the clean-clone CI on commit 8748cc0,
which changes only documents, exited 0 with the same figures in 1 h 29 min 44 s and 10,575 s of user CPU. The wall
time is within the 100 minutes that Honquad architecture (Benches and rows) allows on two cores, and the CPU is over
the 8,000 s bar, so row ci_time stays open.

Supply step
-----------

The doubler gates were held at 0.915 of the supply, so the tank's DC level followed vdd, and each varactor gate,
AC-coupled to the tank, took most of that step and released it over about 50 ns. Bench supply_step measures the
output frequency over each core period against a run without the step, because with en high vvar still creeps for
microseconds and moves the output by several MHz over the record, and a pre-step reference counted about 5 MHz of that
drift as deviation. On the old bias at tt, code 9, 0.9 V, a 50 mV step on a 1 ns edge moved the output by -10.7 MHz
after 21 ns, -7.2 MHz after 100 ns and -3.1 MHz after 250 ns (-50.2 MHz/V settled).

vbias now comes from a 60 uA mirror branch into a replica of one doubler (three 1 um fingers, because a single 3 um
finger ran 30 mV lower by its narrow-width threshold), which sits on a long triode device gated from vbias in place
of ct. The tank's DC level is then set against vss. A 20 uA replica let vbias move 60 mV after the start kick, so it
runs at three times iref. Bench gate_bias reads vbias at 1.417, 1.484 and 1.534 V and ct at 0.595, 0.729 and 0.845 V
at slow, tt and fast, and bench supply_step gives a peak deviation of 2.16, 1.95 and 1.68 MHz and a pushing of -9.3,
-8.5 and -7.0 MHz/V (commit 658c78a, ``signoff sim`` at each corner). Slow still misses 2 MHz, which is the first
recorded attempt on that row. Most of what remains is ct rising about 9 mV within 8 ns of the step, which is read as
the doubler's output conductance, since its drain steps with the supply through the output coil (not isolated in a
run). The mirror branches add 3 to 4 mV on vbias and vvar. The next attempts are longer mirror devices on the vbias and
vvar branches, or a vbias that falls slightly with vdd to cancel the ct term. The 4 pF decoupling that took tt under
2 MHz slowed start-up at slow from 87 to 112.5 ns (bench startup), within its 150 ns.

The vvar multiplier is now three copies of the old one in parallel at 90 uA, with its own 135 ns boost, because the
15 ns boost left the varactor gates charged short and vvar fell and crept back. vvar settles in 98, 149 and 162 ns at
tt, slow and fast (bench gate_bias), where it took 508, 700 and 313 ns, so fast is still 12 ns over the start-up time.

The varactor gates then overshot or undershot vvar when the boost ended, by corner, and gave the difference back
through their 22 kohm resistors, so vvar crept to its final value from +5% at fast and -3% at slow. The multiplier now
runs at 150 uA as five copies of the W=1.5 L=0.6 unit, which lowers its output resistance to about three fifths. vvar
settles within 2% in 85.6, 134.9 and 97.9 ns at tt, slow and fast (bench gate_bias, commit 106943a). Start-up at slow
reads 113.3 ns against 112.5 ns before, and the block draws 59.5 uA more at tt.

With en high and a 50 mV step, the bias outputs rise as follows at slow (gate_bias with a supply step added, outside
CI). vbias rises 5.0 mV, because its mirror device has only 0.19 V across it. vvar rises 1.6 mV, and ct 6.7 mV. The
peak deviation about 10 ns after the step comes from a ct spike of about 6 mV, which the varactor gates take through
their MIMs. With the vbias mirror fed from a supply that did not step (a bound, not a circuit), the peak at slow fell
only to 1.92 MHz from 2.16, and the deviation at 20 ns to 0.75 MHz from 1.47.

A MIM from vdd to vtail made the peak worse (4.3 and 5.7 MHz at 0.4 and 0.8 pF), because ct first dips and then
rebounds by 17 to 23 mV. A MIM from vdd to vgsw, or more decoupling on vgsw, changed nothing. Mirror devices at L=2 on
the vbias and vvar branches cut the static vbias rise to 3.2 mV, but they lowered vbias by 15 mV and slowed vbias
settling from 159 to 213 ns, so they were not kept.

The second recorded attempt doubled the vbias decoupling to 8.2 pF together with the stronger vvar multiplier. The
peak fell to 1.857 MHz at slow and 1.790 MHz at tt (``signoff sim`` of bench supply_step, fast not run), but start-up
at slow took 252.8 ns. The third attempt, which also doubled the vbias boost, took 181.6 ns. Neither meets the 150 ns
start-up limit, so neither is kept, and the row stayed open at 2.161 MHz at slow.

A fourth look at slow, with every bias and gate node saved and the run without the step subtracted (runs on the
extracted core of a clean-clone CI on commit b54d281), found the cause in the gate networks rather than in vbias. At
the peak, about 8 ns after the step, ct stood 8.9 mV up against 7.5 mV once settled. The doubler gates take a rise of
the tank's DC level through their MIMs and keep it for the 22 kohm network's time of about 10 ns, and the doubler
sources follow them, so the rise fed itself. The varactor gates, with a 55 ns network, took most of ct's rise and
added vvar's 3.6 mV, and stood 7.0 mV up, and the output deviation rose and fell with them. With vvar and vbias held
by 1 nF each (a bound, not a circuit) and both networks at 5.5 and 2.75 kohm, the peak was 0.53 MHz; with vvar held
alone 1.0 MHz, with vbias held alone 0.8 MHz. These bound runs, and the finger run below, were made without the
sign-off's ngspice start-up file, which moved the core frequency by 0.2%, so they give directions, not figures.

The networks were made shorter. The doubler gates were held through 5.5 kohm and the varactor gates through 11 kohm
(5.5 kohm since, Output amplitude at hot, low supply), and vvar has 8 pF of decoupling in place of 4 pF, which halves the step that the vvar mirror's drain junction and overlap
pass to it. Bench supply_step gives 1.610, 1.332 and 1.136 MHz at slow, tt and fast and a pushing of -7.9, -7.5 and
-6.2 MHz/V; start-up at slow takes 115.1 ns (bench startup), and vvar settles in 139.1, 101.2 and 143.0 ns at tt, slow
and fast (bench gate_bias). The output amplitude at tt falls from 660 to 593 mV and the phase-noise estimate at tt
from -105.3 to -104.6 dBc/Hz (benches lo and noise), since each network adds to the tank's loss. These runs were
the sign-off's run folders with the resistors and capacitor edited, run by ngspice with the sign-off's start-up file,
and ``signoff sim`` for startup, noise and gate_bias. The clean-clone CI run on the new layout gives the figures of the
results table.

Other choices were tried on the same runs. Both networks at 5.5 kohm gave 1.52 MHz at slow, but start-up at slow took
141 ns; the varactor gates at 5.5 kohm with the doubler gates at 11 kohm took 142 ns. Feeding the ct replica its
current from a branch with 1 V across it, so that only a third of it passed the low-headroom mirror, raised vbias
by 18 mV and slowed its settling from 161 to 254 ns. Mirror devices written as 8 um fingers, which would halve their
drain junctions, moved the kit model's bin, and the vbias rise grew from 5.3 to 8.6 mV. None of these was kept.

Rotation spread after the new bias
----------------------------------

With the replica vbias and its larger decoupling, the two starts of bench rotation still settled in the same rotation
at every corner, but their outputs differed by 1.03 MHz at tt over 60 to 120 ns (limit 1 MHz; 0.83 and 0.79 MHz at
slow and fast, clean-clone CI on commit fc7c00e). The start that first grows the other rotation leaves its varactor
gates and bias charged differently for a while, so the spread is a settling residue. Both runs are now recorded from
100 to 160 ns, which gave 0.56 MHz at tt (``signoff sim`` of bench rotation at tt).

Test-mode count at slow
-----------------------

The count bench on the whole circuit raised en 80 ns before the gate and kicked the core 20 ns after en. At slow the
replica vbias takes about 160 ns to settle, the kicked core decayed, and it had grown to only 0.65 mV by the time the
gate closed (clean-clone CI on commit fc7c00e). en now rises 250 ns before the gate and the kick comes 100 ns after
en.

Bias headroom at low supply
---------------------------

vbias sits one doubler Vgs above the replica of the tank's DC level, and that replica was a long triode device gated
from vbias. Its mobility falls as it warms, so the replica's ct rose by 0.14 V from -40 to 85 C at ss, and vbias
reached 1.504 V at ss, 1.62 V, 85 C and 1.470 V at ff, 1.62 V, 85 C (bench gate_bias at those crossings, commit
cceb884). The 60 uA mirror device then kept only 0.10 and 0.14 V and ran in triode, and a 50 mV supply step moved the
output by 6.42 and 3.40 MHz there.

A wide diode-connected device (W=32 L=1) now sits beside the triode. It conducts only once its threshold has fallen,
from about 0 C up, and holds the replica's ct near 0.6 V from there, while the triode still sets ct at the cold end.
The supply switch of the mirrors is three times wider, so it drops about 4 mV instead of 15 mV. An operating-point
sweep of the gate bias alone at 1.62 V (tt, ss and ff at -40, 27 and 85 C, outside CI) gives at least 0.233 V across
the vbias mirror device at -40 C and 0.222 V at 85 C, and 0.205 V at ss, 27 C, the least of all. The old replica gave
0.099 V at ss, 85 C in the same sweep. ``make crossings`` records bench gate_bias at every process at 1.62 V, and row
mirror_headroom holds the least drain-source voltage of the five mirror devices at every corner.

The clamp lowers the tank's DC level when hot, so the switch pairs work nearer triode there, and the clamp's width is
a trade between the mirror's headroom and the core's swing at ss, 1.62 V, 85 C. With the 13.2 um centring halves, lo
at slow_hot read an output of 116.8 mV with a W=80 clamp, 154.5 mV with W=40 and 165.5 mV with W=32 (core 246, 281 and
291 mV), against 272 mV on the old replica and the 150 mV row. W=32 was kept. On it, bench supply_step gives 0.91 MHz
at fast_low_supply and 1.155 MHz at slow_hot (``signoff sim crossings/honquad_crossings.toml supply_step``), where the
old replica gave 3.40 and 6.42 MHz. The lower tank level also costs phase noise: the clean-clone CI run on commit
c7b0b7d gives -103.4, -104.8 and -102.0 dBc/Hz at tt, slow and fast against -104.55, -106.00 and -104.24 dBc/Hz on
commit c02d3db, and an output amplitude of 381 mV at fast against 501 mV. Start-up at slow read 125.0 ns.

A pulse of en low for 30 to 100 ns emptied vvar through its clamp but left the vvar boost's delay charged, so vvar
restarted without its boost. Both boost delays are now emptied by a small nfet while en is low, and bench gate_bias
drops en for 50 ns at 1 us and prints vvar_restart_ns, the time vvar takes to come back within 2% of its final value.

Output amplitude at hot, low supply
-----------------------------------

With the clamped replica above, the code trimmed at 27 C and 1.8 V and held gave less than 150 mV of output at ss,
1.62 V, 85 C over the lowest 25 MHz of the band. Row held_low_band_amplitude on the trim bench reads the held code
from the tuning that places 2400 MHz up to mid band at that condition, and on commit 54b7aa6 it read 107.66 mV at
slow (code 4, 0.749 V), 188.43 mV at tt and 222.59 mV at fast (``signoff sim signoff/honquad.toml trim --corner
tt,slow,fast``). Only lo at 0.9 V and the crossings' lo at slow_hot had judged the amplitude, at 219 mV there.

The tank's DC level sat near 0.59 V there, and the core swing was least where the varactors cross the steep part of
their C-V curve, which at hot, low supply is the tuning that places the lower band edge. The I core fell from 337 mV at
0.9 V to 227 mV at 0.75 V, and the doubler's output fell faster still. ct is vbias less the doubler's Vgs, and vbias
cannot rise without taking the mirror's headroom (Bias headroom at low supply), so the doubler's Vgs was the lever.
Edits of the extracted netlist at ss, 1.62 V, 85 C, code 4, 0.75 V (records of 100 to 130 ns) gave:

=====================================  =======  ======  =======  ==========
Doubler pair and gate MIMs             Output   Core    ct       Output f
=====================================  =======  ======  =======  ==========
W=20 each, 14 um (as drawn before)     108 mV   227 mV  0.592 V  2400.4 MHz
W=40 each, 14 um                       333 mV   288 mV  0.679 V  2394.1 MHz
W=40 each, 20 um                       371 mV   286 mV  0.682 V  2393.2 MHz
W=60 each, 24 um                       494 mV   300 mV  0.725 V  2385.8 MHz
=====================================  =======  ======  =======  ==========

The wider pair runs at a lower current density, so its lower Vgs lifts ct under the same vbias, and its lower
overdrive makes the pair switch harder for the same gate swing, which raises the second-harmonic current. W=40 with
20 um gate MIMs was drawn first, since it moved the band by about 8 MHz where W=60 moved it by 15 MHz. The row then
read 539.3, 402.3 and 521.1 mV at tt, slow and fast (commit d075586), but two other rows moved:

- Start-up at slow took 157.2 ns against the 150 ns row. The larger gate MIMs and gate capacitance load vbias twice as
  much while it comes up, and ct falls under the running tails until it does, so vbias reached only 0.81 V by 40 ns
  against 0.96 V before. The vbias boost device is now W=40 instead of W=20 (W=60 overshot to 1.48 V at slow).
- make crossings (commit 318c968) gave a supply-step deviation of 1.993 MHz at slow against the 2 MHz row (1.257 MHz
  before) and 1.7 to 1.97 MHz at the low-supply crossings. The step lifted ct by 6.9 mV within 1 ns and 9.6 mV at 3 to
  5 ns, against 3.8 and 5.5 mV before. Through 5.5 kohm the 20 um MIMs held each doubler gate to its tank for about
  5 ns, so the pair's Vgs did not fall while its drain current rose with the step. Reruns of the slow supply-step pair
  with the extracted netlist edited gave 1.491 MHz with 14 um gate MIMs, 1.784 MHz with 2.75 kohm gate resistors and
  1.241 MHz with 14 um gate MIMs and a 0.18 um length, which lets the drain push less current into ct. At the slow
  held code's band edge (0.779 V) the same edits read 403.1, 363.6 and 324.9 mV of output.

The pair was then drawn at W=40 L=0.18 with 14 um gate MIMs. On commit f62372b the trim kept codes 7, 4 and 11 at
tt, slow and fast, with coverage margins of 43.7, 39.8 and 34.7 MHz and held margins of 40.1, 31.9 and 34.7 MHz, row
held_low_band_amplitude read 450.6, 320.2 and 465.9 mV, start-up at slow 89.7 ns and the supply-step deviation 0.972,
1.252 and 0.665 MHz (``signoff sim`` of benches trim, startup and supply_step).

The clean-clone CI on commit d6afbee then missed row frequency_drift at slow, 0.0345% against 0.03% at lo's code 3.
The lo record at slow, code 4, 0.9 V read 0.0309% on that netlist against 0.0230% on the netlist of commit 54b7aa6,
because the wider pair pushes vvar and the varactor gates further as the swing grows (over the record they fell by
0.95 and 1.94 mV against 0.69 and 1.57 mV) and they give it back through their 11 kohm networks. With those resistors
edited in the extracted netlist the record read 0.0264 and 0.0236% at codes 3 and 4 through 7.35 kohm, and 0.0217 and
0.0195% through 5.5 kohm. Start-up at slow, which had kept the varactor gates at 11 kohm (Supply step), now had room,
so the varactor gates are held through 5.5 kohm. On commit 3d85f50 lo reads a drift of 0.0218% at slow, start-up at
slow 91.5 ns and the supply-step deviation 1.151 MHz at slow (``signoff sim``). The results table in the README gives
the figures of the whole sign-off on the final circuit.

Frequency settling
------------------

A 1 us run of the whole circuit at tt, code 9, 0.9 V on commit cceb884 (bench settle, ``signoff sim
signoff/honquad.toml settle --corner tt --at code=9``) settled at 2452.70 MHz and came within 0.05% of it 120 ns
after the start kick. The trim and model window (20 to 36 ns) read 0.374% low and the lo window (30 to 60 ns) 0.249%
low. As the swing grows, the push-push pair lifts ct by about 40 mV and the gate networks push vbias up by 11 mV,
vgsw by 21 mV and vvar by 9 mV. The varactor gates take ct's rise through their MIMs. All of them give it back over
30 to 60 ns, vvar last, and the output frequency follows the varactor gates at about 335 MHz/V.

Three changes were tried on 250 ns runs at tt, code 9 (the run folder of that run, with the cell or the extracted
netlist edited, and the sign-off's ngspice start-up file):

- The clamped ct replica above lowers vbias's impedance, so vbias settles within about 40 ns instead of 100. The error
  at 40 ns fell from -0.26% to -0.18% and at 100 ns to -0.053%. It was kept.
- Varactor-gate networks of 7.35 kohm instead of 11 kohm gave -0.159% at 40 ns and -0.042% at 100 ns. Each network
  loads the tank, and at 5.5 kohm start-up at slow had already taken 141 ns, so it was not kept then. With the
  wider doubler pair the varactor gates are held through 5.5 kohm (Output amplitude at hot, low supply).
- Half the vvar decoupling (4 pF) changed nothing, because vvar's slow recovery comes from the four varactor-gate
  networks hanging on it rather than from the capacitor.

What remains is vvar and vgsw, which the gate networks push up as the swing grows and which recover through the
multipliers' output resistance. Holding them several times stiffer would take several times their current, and the
power row has about 0.4 mW to spare, so the frequency does not settle within 20 ns. The records are therefore started
after the settling: the nominal lo runs measure from 100 to 130 ns, and the model benches and make tuning measure
mid-tuning points from 100 to 116 ns. At the tuning ends the varactor's C-V is flat and the bias moves the core by about 0.01% (0.2 and
1.6 V at fast, code 14, against 300 to 400 ns), so the trim and the model's end points keep 20 to 36 ns. Row
frequency_drift on bench lo holds the core frequency's change between the two halves of the lo record to 0.03%, so a
record that starts too early fails; lo at tt reads 0.016% (``signoff sim signoff/honquad.toml lo --corner tt``,
commit f8b83c5). ``make settle`` on commit 67d49da (Settling record) ran 1 us at codes 0, 8 and 15 at tt, slow and fast. The core
came within 0.05% of its settled value 60 to 90 ns after the kick at code 15, 90 to 120 ns at code 8 and 140 to 170
ns at code 0, where the varactor is the largest share of the tank, and 80 to 130 ns after a code step from 15 to 0.
At 0.9 V the 100 to 116 ns window reads 0.021 to 0.035% low at code 15, 0.038 to 0.065% at code 8 and 0.079 to
0.139% at code 0, and lo's 100 to 130 ns window a little less. The model's code-0 points therefore carry up to about
0.14% of settling, against the 1% of row model_agreement, and the codes that lo selects (4 to 11) lie nearer code 8.
The runs of slow and fast were split over two commands to finish sooner, and the post script was rerun on the tt and
code-step records after its windows were brought up to date, with the same raw files.

The later records cost CPU: each nominal lo run grows by 70 ns and each mid-tuning model point by 80 ns (Sign-off
CPU).

Band centring
-------------

On the extracted core the fast corner trimmed to code 14 of 15 and the ss crossing with low passives to code 15, and
codes 0 to 6 were used nowhere. Taking Magic's MIM overlap out of the netlist ran the core 1.7 to 1.8% higher, which
left fast on the last code. The centring MIM halves grew from 13.2 to 14.2 um, about 110 fF more across each tank, or
2.6 codes. On commit f8b83c5 the trim selects code 7 at tt (40.2 MHz of margin), code 4 at slow and code 11 at fast
(``signoff sim signoff/honquad.toml trim``), code 12 at ss_passives_low and code 4 at ff_passives_high (``make
crossings``), and without the overlap code 13 at fast and at ss_passives_low (``make trim-no-overlap``), each with at
least 24 MHz of margin (Corner crossings).

# Honquad

Honquad is a 2.4 GHz differential LO source IP for a SKY130 low-power radio transceiver, designed at transistor level.
An NMOS LC quadrature VCO runs near 1.22 GHz, and each of its two cores carries a push-push doubler stacked on top of
it, so the doubler and its core share one supply current. The I and Q second harmonics are 180 degrees apart, so the two
doubler drains form a differential 2.44 GHz output into a centre-tapped output coil. A 4-bit band code and a 0.2 to
1.6 V tuning input place the output in the 2.400 to 2.4835 GHz band. In test mode a TSPC prescaler divides the I core
by 8 for a counter, so that a tester can choose the band code.

```
        VDD ── output coil (12 nH, Q 10) ──┐
   outp ──[doubler I]           [doubler Q]── outn      200 fF per side
              │ ct_i                 │ ct_q
   I coil ─ [qvco_core I] ◄──► [qvco_core Q] ─ Q coil   (11 nH, Q 10 each)
            [band_bank I]      [band_bank Q] ◄── b3..b0
               │ tail              │ tail
  iref, en ──► [gate_bias] ──► vtail, vgsw, vbias, vvar
  ti_p, ti_n ──► [clock_buffer] ──► [tspc_div8] ──► div8     (test_en)
  tq_p, tq_n ──► [clock_buffer twin]                          (load match)
```

## Ports of the cell honquad

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | The one supply and the substrate ground |
| iref | in | 20 uA, sunk by the bench | Reference current into the gate-bias mirror |
| en | in | CMOS | High turns on the gate bias and both stacks |
| test_en | in | CMOS | High, while en is high, turns on both clock buffers and the divider |
| b3, b2, b1, b0 | in | CMOS, static | Band code, b3 the MSB; a set bit adds capacitance and lowers the frequency |
| vtune | in | 0.2 to 1.6 V | Varactor well voltage; a higher voltage raises the frequency |
| ti_p, ti_n, ct_i | coil | about 0.6 V | I tank nodes and the I coil's centre tap (the I doubler's source) |
| tq_p, tq_n, ct_q | coil | about 0.6 V | Q tank nodes and the Q coil's centre tap |
| outp, outn | out | about vdd | Differential 2.44 GHz output into the output coil, whose centre tap is on vdd |
| div8 | out | CMOS | I core frequency divided by 8 in test mode, low otherwise |

## Ports of the count logic honquad_count

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| clk_ref | in | CMOS | 10 MHz reference; sdo, sdo_valid and done change just after its rising edge |
| rst_n | in | CMOS | Asynchronous reset, active low; hold it low over at least two clk_ref edges |
| start | in | CMOS | A rising edge, sampled on clk_ref, starts a measurement; another restarts it |
| div8 | in | CMOS | Prescaled I core, up to 196.2 MHz |
| sdo | out | CMOS | 25-bit frame: alive flag, then count[23:0] MSB first; sample on the falling edge of clk_ref |
| sdo_valid | out | CMOS | High for exactly the 25 cycles of the frame |
| done | out | CMOS | Rises GATE_CYCLES + 10 clk_ref cycles after start is sampled, with the first frame bit, even when div8 is dead |

The gate lasts GATE_CYCLES cycles of clk_ref (1024 in the product), and a count gives the I core frequency as
8 x count x f_ref / GATE_CYCLES. doc/datasheet.rst is the user guide of the IP, doc/count_logic.rst describes the
logic, and doc/model.rst the Verilog-A model.

## Results

The figures come from one clean-clone CI run (`HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`, which runs
`make check`) on commit f1df854, 2026-12-25, at the kit's corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -40 C, res and
cap high; fast: ff, 1.98 V, 85 C, res and cap low). The circuit has not changed since that commit. Every transistor
row simulates the extracted drawn core (capacitance only) with the gate bias, the clock buffers and the divider as
schematics with estimated wire loads. signoff labels such rows "met on the schematic", because those blocks have no
layout. The model rows run the Verilog-A model fitted on the extracted core, and the logic rows run the RTL and its
routed netlist.

| Figure | Limit | tt | slow | fast | Simulated on | Bench |
|---|---|---|---|---|---|---|
| Output frequency at 0.9 V, lo's code | 2.400 to 2.4835 GHz at tt | 2.4525 GHz (code 6) |  |  | extracted | lo |
| Band coverage margin of the trimmed code | at least 0 MHz | 44.3 MHz (code 7) | 40.1 MHz (code 4) | 35.4 MHz (code 11) | extracted | trim |
| Coverage of the code trimmed at 27 C, 1.8 V and held | at least 0 MHz | 40.7 MHz (code 7) | 32.2 MHz (code 4) | 35.4 MHz (code 11) | extracted | trim |
| Output over I core frequency | 1.999 to 2.001 | 2.0000 | 2.0000 | 2.0000 | extracted | lo |
| Output amplitude, differential peak, at lo's code and 0.9 V tuning | at least 150 mV | 842 mV (code 6) | 797 mV (code 3) | 604 mV (code 9) | extracted | lo |
| Least output amplitude of the held code at 1.62 V, 85 C, from 2400 MHz to mid band | at least 150 mV | 422 mV (code 7) | 295 mV (code 4) | 439 mV (code 11) | extracted | trim |
| Drawn core alone: output amplitude | at least 150 mV | 782 mV | 893 mV | 612 mV | extracted | core |
| Fundamental rejection, worst of 10 samples | at least 20 dB | 49.9 dB | 48.0 dB | 49.1 dB | extracted | lo, mismatch |
| Quadrature error, worst of 10 samples | at most 5 deg | 2.65 deg | 2.99 deg | 2.30 deg | extracted | lo, mismatch |
| Start-up to 90% amplitude | at most 150 ns at slow |  | 91.5 ns |  | extracted | startup |
| Prescaler ratio at 1.0 and 1.35 GHz, 215 mV drive | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | schematic | prescaler |
| Prescaler ratio at 1.6 GHz, 215 mV drive | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | schematic | prescaler |
| Supply power, normal mode | at most 6.5 mW at tt | 6.10 mW |  |  | extracted | lo |
| Model against the extracted core, worst of codes 5, 8 and 10 at 0.9 V | at most 1% | 0.227% | 0.058% | 0.355% | model | model |
| Decoded count around the model, 16-cycle gate | at most 2 counts at tt | 0.07 counts |  |  | model and RTL | cosim |
| Decoded count on the whole circuit, 2-cycle gate | at most 1 count | 0.26 counts | 0.32 counts | 0.12 counts | extracted and RTL | testmode_count |
| Failed checks of the logic testbench | 0 | 0 |  |  | RTL | logic |
| Outputs unknown after reset | 0 | 0 |  |  | RTL | logic |
| Internal registers unknown after reset, div8 stopped | 0 | 0 |  |  | RTL | logic |
| Setup slack, slow Liberty corner | at least 0 ns | 0.822 ns |  |  | routed | flow |
| Hold slack, slow Liberty corner | at least 0 ns | 0.269 ns |  |  | routed | flow |
| Setup slack, fast Liberty corner | at least 0 ns | 3.811 ns |  |  | routed | flow |
| Hold slack, fast Liberty corner | at least 0 ns | 0.139 ns |  |  | routed | flow |
| Routing and DRC violations of the logic | 0 | 0 |  |  | routed | flow |
| Phase noise at 1 MHz, estimate from .noise (stretch) | at most -105 dBc/Hz | -103.63 | -105.05 | -102.36 | extracted | noise |
| FOM, estimate (stretch) | at most -166 dBc/Hz | -163.20 | -164.95 | -161.71 | extracted | noise |
| Output spread between the two starts, same rotation | at most 1 MHz | 0.51 MHz | 0.35 MHz | 0.46 MHz | extracted | rotation |
| Test mode: core over div8, worst of codes 0, 8 and 15 | 7.99 to 8.01 | 8.0017 | 8.0016 | 8.0011 | extracted | testmode |
| Test mode: pull of the core frequency | at most 0.1% | 0.030% | 0.017% | 0.038% | extracted | testmode |
| Stack current rise when oscillating | at most 10% | 1.7% | 3.3% | 0.9% | extracted | lo |
| Core frequency drift between the halves of the lo record | at most 0.03% | 0.016% | 0.022% | 0.009% | extracted | lo |
| Tail headroom of the quiescent stack | at least 0.15 V | 0.214 V | 0.163 V | 0.253 V | extracted | gate_bias |
| Least drain-source voltage of a gate-bias mirror device | at least 0.2 V | 0.450 V | 0.244 V | 0.715 V | extracted | gate_bias |
| Tank load change between modes, each side | at most 6 fF | 2.34 fF | 1.73 fF | 2.99 fF | schematic | buffer_load |
| Peak output deviation after a 50 mV, 1 ns supply step | at most 2 MHz | 0.92 MHz | 1.15 MHz | 0.60 MHz | extracted | supply_step |
| Supply pushing, 0.9 V tuning, read 150 to 170 ns after the step | none | -7.1 MHz/V | -7.9 MHz/V | -5.8 MHz/V | extracted | supply_step |
| Supply current with en low, worse of test_en low and high | at most 5 uA | 0.012 uA | 0.0003 uA | 3.65 uA | extracted | shutdown |

lo measures the output at the code of its own search, the one that places 0.9 V nearest mid band, and at 0.9 V
tuning only. The trim selects the code that the part keeps by its coverage margin, which can differ (codes 7, 4 and
11 here against lo's 6, 3 and 9), and the amplitude changes over the tuning of one code. At 1.62 V and 85 C, where
the tanks' DC level and the core's swing are least, the code held on the ss part gives 295 mV where its tuning places
2400 MHz and 438 mV at 2447 MHz, so row held_low_band_amplitude judges the held code over the lower half of the band
there, in steps of at most 50 mV.

In that run the whole circuit's sign-off (signoff/honquad.toml) ends SIGNOFF PASS, with every gating row met at every
corner and 7 of 7 planted faults caught. The drawn core's row comes from signoff/honquad_core.toml in the same run,
which ends SIGNOFF OPEN on one tool row (Magic's licon.16 on the varactor gates). An empty cell means the row is
judged only at the corner shown. Of the stretch rows, which gate nothing, the phase noise is met at slow only and the
FOM at no corner. The supply pushing is read before the bias has fully settled after the step, so it reads somewhat
above its settled value. What is not met is listed, with its reason, in signoff/pending. The corner crossings, where
the specification's ranges meet (ss and ff at 1.62 V and 85 C among them), are recorded in doc/crossings.rst, and the
datasheet, doc/datasheet.rst, is the user guide of the IP with the main curves.

## The drawn core

The core (cell honquad_core: both QVCO cores, both doublers, both band banks, the centring, output and tuning-line
MIMs) is drawn by layout/honquad_core.py with klayout.db, and `make layout` writes it to build/layout. The two halves
are mirror images about the vertical axis, with the I half on the left. Each half stacks its band bank, its QVCO core
and its doubler. The switch and coupling pairs share one row in a common-centroid order with dummies at both ends, the
varactor fingers of the two tank sides alternate in one n-well, each band-bank bit is built of equal 6.5 um MIM units
with its switch beside it, and each doubler pair sits in deep n-well with its p-well on ct. The centring and output MIMs
are split into two halves with their plates crossed. The coils attach at the left edge (ti_p, ti_n, ct_i), the right
edge (tq_p, tq_n, ct_q) and the top edge (outp, outn), and the bias, code, tuning and supply pins leave at the bottom
edge. The core is 221 x 188 um.

![Drawn core](doc/core_layout.png)

The picture is made by `make picture` (layout/picture.py). The kit's KLayout device generators need gdsfactory, which
is not installed here, so the script draws every device from the kit's layers. signoff/honquad_core.toml (kind analog)
checks the drawing with the kit's KLayout deck and Magic's full rules, matches it against cells/honquad_core.sp, and
simulates the extracted core with its coils, the gate-bias schematic and 200 fF per side. Every row of
signoff/honquad.toml simulates the same extracted netlist.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Magic, netgen, KLayout and
the SKY130 PDK under $PDK_ROOT, Icarus Verilog, OpenVAF, Yosys and the OpenROAD flow under $FLOW_HOME, and Python
with numpy, pytest and the klayout module. Only a run whose last line is
SIGNOFF PASS is signed off.

Run the LO at the typical corner (the band search, then one measured run):

    make lo

Run the tests, draw the core, run the whole sign-off of the drawn core and of the whole circuit, and print the list of
open items (the command that CI runs):

    make check

`make tuning` sweeps the tuning curves into doc/tuning.rst, `make settle` records the settled frequency against the
short records and after a band-code step into doc/settling.rst, `make power-on` ramps the supply with en tied to it,
`make crossings` runs the shortest bench of each block at the crossings of the corners into doc/crossings.rst, `make
trim-no-overlap` trims at fast and at the passives-low crossing with Magic's MIM overlap taken out of the extracted core
into a section of the same file, `make model-fit` fits the model at each corner, writes the fits into
model/corner_fits.json for the model bench and the trim table into doc/trim_table.rst, `make flow` runs the count logic
through the OpenROAD flow, `make model` compiles the Verilog-A model into build/model, and `make datasheet` runs the
benches behind the datasheet's plots and draws them into doc/ (it needs matplotlib). The design review table is in
doc/design_review.rst, the design failures met so far in doc/design_notes.rst, and the budget changes in
doc/budgets.rst.

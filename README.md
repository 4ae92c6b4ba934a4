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
| test_en | in | CMOS | High turns on both clock buffers and the divider |
| b3, b2, b1, b0 | in | CMOS, static | Band code, b3 the MSB; a set bit adds capacitance and lowers the frequency |
| vtune | in | 0.2 to 1.6 V | Varactor well voltage; a higher voltage raises the frequency |
| ti_p, ti_n, ct_i | coil | about 0.8 V | I tank nodes and the I coil's centre tap (the I doubler's source) |
| tq_p, tq_n, ct_q | coil | about 0.8 V | Q tank nodes and the Q coil's centre tap |
| outp, outn | out | about vdd | Differential 2.44 GHz output into the output coil, whose centre tap is on vdd |
| div8 | out | CMOS | I core frequency divided by 8 in test mode, low otherwise |

## Results

The figures come from one clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`, which runs `make check`) on commit
9d22598, 2026-12-23, at the kit's corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V, -40 C, res and cap high; fast: ff,
1.98 V, 85 C, res and cap low). Every row simulates the extracted drawn core (capacitance only) with the gate bias,
the clock buffers and the divider as schematics with estimated wire loads. signoff labels such rows "met on the
schematic", because those blocks have no layout. The schematic column gives the worst of tt, slow and fast for the
same core netlist before it was drawn (`signoff sim` runs on the schematic of commit d0d946f), where it was run.

| Figure | Limit | Schematic | Extracted, tt | Extracted, slow | Extracted, fast | Bench |
|---|---|---|---|---|---|---|
| Output frequency at 0.9 V, chosen code | 2.400 to 2.4835 GHz at tt | 2.4400 (code 9, tt) | 2.4462 (code 9) | 2.4310 (code 7) | 2.4501 (code 12) | lo |
| Band coverage margin of the trimmed code | at least 0 MHz | not run | 44.8 (code 10) | 39.7 (code 7) | 44.4 (code 14) | trim |
| Coverage of the code trimmed at 27 C, 1.8 V and held | at least 0 MHz | not run | 40.0 | 32.5 | 42.6 | trim |
| Output over I core frequency | 1.999 to 2.001 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | lo |
| Output amplitude, differential peak | at least 150 mV | 526 mV | 668 mV | 675 mV | 585 mV | lo |
| Drawn core alone: output amplitude | at least 150 mV | 758 mV (tt) | 677 mV | 696 mV | 692 mV | core |
| Fundamental rejection, worst of 10 samples | at least 20 dB | not run | 44.6 dB | 43.1 dB | 44.6 dB | lo, mismatch |
| Quadrature error, worst of 10 samples | at most 5 deg | not run | 3.27 deg | 3.60 deg | 2.85 deg | lo, mismatch |
| Start-up to 90% amplitude | at most 150 ns at slow | | | 87.1 ns | | startup |
| Prescaler ratio at 1.0, 1.35 and 1.6 GHz | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | 8.000 | prescaler |
| Supply power, normal mode | at most 6.5 mW at tt | 5.86 mW | 5.85 mW | | | lo |
| Phase noise at 1 MHz, estimate from .noise (stretch) | at most -105 dBc/Hz | -105.3 | -105.7 | -107.0 | -105.6 | noise |
| FOM, estimate (stretch) | at most -166 dBc/Hz | -165.2 | -165.8 | -167.4 | -165.4 | noise |
| Rotation from either start | one rotation, within 1 MHz | Q lags, 0.45 MHz | Q lags, 0.58 MHz | Q lags, 0.54 MHz | Q lags, 0.42 MHz | rotation |
| Test mode: core over div8, worst of codes 0, 8 and 15 | 8 +/- 0.01 | not run | 8.0005 | 8.0006 | 8.0004 | testmode |
| Test mode: pull of the core frequency | at most 0.1% | not run | 0.030% | 0.018% | 0.041% | testmode |
| Stack current rise when oscillating | at most 10% | 3.3% | 1.8% | 3.0% | 1.4% | lo |
| Tail headroom of the quiescent stack | at least 0.15 V | not run | 0.226 V | 0.164 V | 0.282 V | gate_bias |

The drawn core's row comes from signoff/honquad_core.toml in the same run, which ends SIGNOFF OPEN on one tool row
(Magic's licon.16 on the varactor gates, listed in signoff/pending). An empty cell means the row is judged only at
the corner shown. The FOM misses its stretch limit at tt and fast by up to 0.6 dB. The corner crossings are recorded
in doc/crossings.rst. What is not met or not built yet is listed, with its reason, in signoff/pending.

## The drawn core

The core (cell honquad_core: both QVCO cores, both doublers, both band banks, the centring, output and tuning-line
MIMs) is drawn by layout/honquad_core.py with klayout.db, and `make layout` writes it to build/layout. The two halves
are mirror images about the vertical axis, with the I half on the left. Each half stacks its band bank, its QVCO core
and its doubler. The switch and coupling pairs share one row in a common-centroid order with dummies at both ends, the
varactor fingers of the two tank sides alternate in one n-well, each band-bank bit is built of equal 6.5 um MIM units
with its switch beside it, and each doubler pair sits in deep n-well with its p-well on ct. The centring and output MIMs
are split into two halves with their plates crossed. The coils attach at the left edge (ti_p, ti_n, ct_i), the right
edge (tq_p, tq_n, ct_q) and the top edge (outp, outn), and the bias, code, tuning and supply pins leave at the bottom
edge. The core is 221 x 182 um.

![Drawn core](doc/core_layout.png)

The picture is made by `make picture` (layout/picture.py). The kit's KLayout device generators need gdsfactory, which
is not installed here, so the script draws every device from the kit's layers. signoff/honquad_core.toml (kind analog)
checks the drawing with the kit's KLayout deck and Magic's full rules, matches it against cells/honquad_core.sp, and
simulates the extracted core with its coils, the gate-bias schematic and 200 fF per side. Every row of
signoff/honquad.toml simulates the same extracted netlist.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Magic, netgen, KLayout and
the SKY130 PDK under $PDK_ROOT, and Python with numpy, pytest and the klayout module. Only a run whose last line is
SIGNOFF PASS is signed off.

Run the LO at the typical corner (the band search, then one measured run):

    make lo

Run the tests, draw the core, run the whole sign-off of the drawn core and of the whole circuit, and print the list of
open items (the command that CI runs):

    make check

`make tuning` sweeps the tuning curves into doc/tuning.rst, and `make crossings` runs the shortest bench of each block
at the crossings of the corners into doc/crossings.rst. The design review table is in doc/design_review.rst,
the design failures met so far in doc/design_notes.rst, and the budget changes in doc/budgets.rst.

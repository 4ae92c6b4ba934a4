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

All figures are from the schematic with estimated wire loads, on the kit's corners (tt: 1.8 V, 27 C; slow: ss,
1.62 V, -40 C, res and cap high; fast: ff, 1.98 V, 85 C, res and cap low). The core is not drawn yet, so no figure
comes from an extracted layout. Runs are `signoff sim signoff/honquad.toml BENCH` at the corners shown, on
2026-12-22, with the cells of the commit that adds this table.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Output frequency at 0.9 V, chosen code | 2.400 to 2.4835 GHz at tt | 2.4442 (code 9) | 2.4438 (code 6) | 2.4361 (code 13) | lo |
| Band coverage margin of the trimmed code | at least 0 MHz | 37.3 (code 10) | 36.9 (code 6) | 37.3 (code 14) | trim |
| Coverage of the code trimmed at 27 C, 1.8 V and held | at least 0 MHz | 35.7 | 34.5 | 36.8 | trim |
| Output over I core frequency | 1.999 to 2.001 | 2.0000 | 2.0000 | 2.0000 | lo |
| Output amplitude, differential peak | at least 150 mV | 806 mV | 954 mV | 567 mV | lo |
| Fundamental rejection, worst of 10 samples | at least 20 dB | | | 44.9 dB (worst of 30) | lo, mismatch |
| Quadrature error, worst of 10 samples | at most 5 deg | | 1.46 deg (worst of 30, at slow) | | lo, mismatch |
| Start-up to 90% amplitude | at most 150 ns at slow | 46.5 ns | 89.5 ns | 40.9 ns | startup |
| Prescaler ratio at 1.0, 1.35 and 1.45 GHz | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | prescaler |
| Supply power, normal mode | at most 6.5 mW at tt | 5.87 mW | | | lo |
| Phase noise at 1 MHz, estimate from .noise (stretch) | at most -105 dBc/Hz | -103.2 | -104.0 | -102.9 | noise |
| FOM, estimate (stretch) | at most -166 dBc/Hz | -163.3 | -164.3 | -162.8 | noise |
| Rotation from either start | one rotation, within 1 MHz | Q lags, 0.45 MHz | | | rotation |
| Test mode: core over div8, and pull | 8 +/- 0.01, at most 0.1% | 8.0005, 0.024% | 8.0007, 0.011% | 8.0003, 0.038% | testmode, codes 0, 8, 15 |
| Stack current rise when oscillating | at most 10% | 2.3% | 3.5% | 1.8% | lo |

An empty cell means the row is judged only at the corner shown, or that the value there is not the worst. The phase
noise misses its stretch limit by about 2 dB. What is not met or not built yet is listed, with its reason, in
signoff/pending.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the SKY130 PDK under
$PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

Run the LO at the typical corner (the band search, then one measured run):

    make lo

Run the tests, the whole sign-off and the list of open items (the command that CI runs):

    make check

`make tuning` sweeps the tuning curves into doc/tuning.rst. The design review table is in doc/design_review.rst,
the design failures met so far in doc/design_notes.rst, and the budget changes in doc/budgets.rst.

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

## Results

All figures are from the schematic with estimated wire loads, on the kit's corners (tt: 1.8 V, 27 C; slow: ss,
1.62 V, -40 C, res and cap high; fast: ff, 1.98 V, 85 C, res and cap low). The core is not drawn yet.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Output frequency at 0.9 V, chosen code | 2.400 to 2.4835 GHz at tt | 2.4363 (code 9) | 2.4279 (code 6) | 2.4355 (code 13) | lo, each corner, no mismatch |
| Output over I core frequency | 1.999 to 2.001 | 2.0000 | 2.0000 | 2.0000 | lo, each corner |
| Output amplitude, differential peak | at least 150 mV | 970 mV | 1129 mV | 707 mV | lo, each corner |
| Supply power, normal mode | at most 6.5 mW at tt | 5.87 mW | 5.03 mW | 6.71 mW | lo, each corner |
| Fundamental rejection, worst of 10 samples | at least 20 dB | 53.8 dB | 53.7 dB | 52.7 dB | lo, 10 mismatch samples a corner |
| Quadrature error, worst of 10 samples | at most 5 deg | 2.57 deg | 3.02 deg | 2.23 deg | lo, 10 mismatch samples a corner |
| Stack current rise when oscillating | at most 10% | 2.8% | 4.2% | 2.2% | lo, each corner |
| Rotation from either start | one rotation, within 1 MHz | Q lags, 0.34 MHz | | | rotation, tt |

Each run is `signoff sim signoff/honquad.toml BENCH --corner CORNER`, with `--samples 0` for the plain runs. What is not
met or not built yet is listed, with its reason, in signoff/pending.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, with ngspice and the SKY130 PDK under
$PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

Run the LO at the typical corner (the band search, then one measured run):

    make lo

Run the tests, the whole sign-off and the list of open items (the command that CI runs):

    make check

`make tuning` sweeps the tuning curves into doc/tuning.rst. The design review table is in doc/design_review.rst,
the design failures met so far in doc/design_notes.rst, and the budget changes in doc/budgets.rst.

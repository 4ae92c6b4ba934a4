Design review
=============

The plan was reviewed before any circuit was sized, and a second reading of the plan and the specification added three
cases (R2-1 to R2-3). A reading of the first circuit added the R3 cases, and a reading of the signed-off circuit the
R4 cases. Each row gives the failing case, its severity, the fix in the design, and the test or run that
covers it. A test that does not exist yet is named with the part that will bring it, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With ideal parallel coupling both rotations grow, 6 to 13% apart, so a trim made in one rotation misses the
       band after a restart in the other.
     - serious
     - Each coupling gate is driven through a MIM, a 2 kohm res_high_po and a 4.5 x 4.5 um MIM to vss on the gate,
       which lag the other tank by about 44 degrees, so one rotation (Q lagging I) is the only stable mode. A 2 kohm
       resistor without the gate MIM let both modes live (Design failures).
     - Rows rotation_unique and rotation_frequency on bench rotation at tt, slow and fast (both starts settle with Q
       lagging, 0.45, 0.40 and 0.33 MHz apart). lo and startup print the rotation in every run.
   * - DR-2
     - The varactor tuned only below 0.7 V with its gate on the tank.
     - serious
     - Each varactor gate is coupled through 2.03 pF of MIM and held at vvar (about 1.2 V) through 5.5 kohm.
     - ``make tuning`` at tt, slow and fast, recorded in Tuning curves; rows output_frequency_typical and
       band_coverage.
   * - DR-3
     - Nothing held the stack current while the core oscillates.
     - serious
     - A 30-unit tail under each core is mirrored from iref, and the doubler's second harmonic returns through 3.1 pF at ct. The plan's stack did not fit under the supply, so the
       switch gates are AC-coupled and biased from a replica (vgsw), and the doubler gates sit about 0.15 V under the
       rail (Design failures).
     - Row stack_current_rise (lo prints stack_quiet_ma and stack_ma at every corner) and row tail_headroom on bench
       gate_bias, which biases the real core.
   * - DR-4
     - The drawn core had no configuration that runs DRC and LVS.
     - serious
     - The drawn core has signoff/honquad_core.toml of kind analog, with DRC, LVS, capacitance extraction and the row
       core_output_amplitude, and the planted layout fault tests/faults/coupling_drain_tank.patch. Every row of
       signoff/honquad.toml simulates the extracted core.
     - ``signoff run signoff/honquad_core.toml`` in CI: LVS matches (265 devices, 19 ports), the KLayout deck passes,
       and the fault fails LVS. Magic's licon.16 on the varactor gates is a tool row in signoff/pending, with
       tests/test_layout.py standing in.
   * - DR-5
     - The amplitude budget ignored the coupling pair's share of the tail current.
     - minor
     - The budget uses (2/pi) I R_p / (1 + m). The prescaler bench is driven at the smallest core amplitude that lo
       measured.
     - lo prints core_amp_i_mv and core_amp_q_mv; row prescaler_division at slow.
   * - DR-6
     - The tank capacitance did not add up.
     - minor
     - A fixed differential MIM between the tank nodes is the centring knob.
     - Row output_frequency_typical; lo prints the chosen code at every corner.
   * - DR-7
     - The MIM corner spread of a small unit is +/-14%.
     - minor
     - The band plan has 16 codes of about 30 MHz at the output over the corner spread.
     - Row band_coverage at slow and fast (bench trim).
   * - DR-8
     - The core can run above the divider's 1.35 GHz in test mode.
     - minor
     - The divider is run at 1.6 GHz (R3-4) and the trim tool refuses a count above that rate.
     - Row prescaler_division_highest at every corner; tests/test_trim.py; the counter's timing comes with the logic
       part.
   * - DR-9
     - A dead div8 leaves done low forever.
     - minor
     - done is raised in the clk_ref domain GATE_CYCLES + 10 cycles after start is sampled, whether div8 runs or
       not, and a div8-alive flag leads the frame. The counter is cleared when the gate opens.
     - Row logic_bench on bench logic (tb/honquad_count_tb.sv): div8 dead since reset, stopped low and high after a
       count, stopped during the gate, and reset while div8 is stopped, each with done on time and the flag low;
       row logic_reset; row testmode_count on the whole circuit reads the flag high.
   * - R2-1
     - The trim bench re-trims at every temperature and supply, but a part is trimmed once at 27 C and 1.8 V and keeps
       its code.
     - serious
     - The trim bench also trims at 27 C and 1.8 V for each process and passive corner, holds the code, and measures
       its coverage at the four supply and temperature extremes.
     - Row held_coverage on bench trim.
   * - R2-2
     - No bench ran the oscillator with the clock buffers and the divider on, so a test-mode pull of the trimmed
       frequency would pass unseen.
     - serious
     - Both tanks carry identical buffers whose input load changes by about 3 fF per side between modes.
     - Row buffer_load_change on bench buffer_load, and rows testmode_division and testmode_pull on bench testmode
       (whole circuit, test_en high, codes 0, 8 and 15, every corner).
   * - R2-3
     - The coverage row scored the best simulated code, not the code that the trim tool would choose.
     - serious
     - The trim bench measures each candidate at 0.2 and 1.6 V and scores exactly the code that the trim tool's
       select_code returns.
     - Row band_coverage on bench trim; tests/test_trim.py and tests/test_trim_search.py.
   * - R3-1
     - Device noise across the tank at the carrier was 17 dB above the tank's own. The four 6.5 kohm coupling-gate
       resistors gave 61.5% of the noise power, so the estimate read -103.2 dBc/Hz at tt (stretch limit -105).
     - serious for the stretch row
     - The coupling resistor is 2 kohm with a 4.5 x 4.5 um MIM on the gate for the same lag, and the band was
       re-centred with the centring MIMs (Design failures, Coupling-gate resistor noise).
     - Rows phase_noise and fom on bench noise at tt, slow and fast, which also lists the contributions at the carrier
       by device; rows rotation_unique and rotation_frequency at every corner.
   * - R3-2
     - A model fitted at the tuning ends puts C(0.9 V) at their mean, while the S-shaped curve's step moves with the
       corner, so it missed the transistors by 1.8% at fast, code 8.
     - serious
     - The model bench fits the C-V shape (ends, centre and width of a tanh) from seven tuning points at code 0 and
       the bank from codes 0 and 15, then compares at code 8, 0.9 V, outside the fit.
     - Row model_agreement on bench model at tt, slow and fast on the extracted core; the planted fault
       tests/faults/bank_bit_pin.patch, which leaves codes 0 and 15 alone, fails it.
   * - R3-3
     - vbias was 0.915 of the supply, so a 50 mV supply step moved the tank's DC level and, through the AC-coupled
       varactor gates, the output by -10.7 MHz after 21 ns at tt, about 300 degrees of output phase in all.
     - serious
     - vbias comes from a replica of the doubler on a replica of ct, fed from iref, so the tank's DC level is set
       against vss, and the doubler and varactor gates are held through 5.5 kohm, so that a step of that
       level is neither fed back nor held on the varactors (Design failures, Supply step).
     - Row supply_step_deviation on bench supply_step at tt, slow and fast, against a run without the step: 1.33,
       1.61 and 1.14 MHz against 2 MHz in the clean-clone CI run on commit c02d3db.
   * - R3-4
     - The core reaches 1.563 GHz at fast, code 0, 1.6 V tuning, above the 1.45 GHz at which the divider was shown to
       work, and the trim tool refused healthy counts such as 19,021 at tt, code 0, 1.6 V.
     - serious
     - The divider is shown at 1.6 GHz, and the trim tool accepts counts up to a 1600 MHz core (20,480 counts over
       1024 cycles). div8 is timed at 5.0 ns (200 MHz), and the logic's testbench counts up to 200 MHz. With the present
       gate networks the core reaches 1.570 GHz there (Tuning curves, commit c02d3db).
     - Row prescaler_division_highest at 1.6 GHz at every corner, and the prescaler at 1.6 GHz at ff, 1.62 V, 85 C and
       at sf and fs in Corner crossings (``make crossings``); tests/test_trim.py with 19,021 counts; rows
       logic_setup_slack_slow and logic_setup_slack_fast on bench flow with div8 at 5.0 ns.
   * - R3-5
     - The kit's LVS setup adds parallel cap_var_lvt fingers by w and knows no vm, so ``w=10 l=0.5 vm=20`` could not
       match twenty drawn fingers.
     - serious
     - The netlist writes every varactor finger, MIM unit and MIM half as its own instance, as drawn, so each also
       draws its own mismatch.
     - LVS of honquad_core in signoff/honquad_core.toml.
   * - R3-6
     - Minor cases: the gate_bias bench biased a copy of the stacks, the lo code search could walk on a stale measure,
       the clock buffer and the divider carried no internal wire loads, the rotation rows ran at tt only, and the
       documents gave the varactor's series MIM and the tank's DC level wrongly, and the centring and output MIMs put
       their bottom-plate parasitic on one side only.
     - minor
     - The gate_bias bench biases the real core with its coils. A missing crossing ends the lo run. Both cells carry
       estimated wire loads. The rotation rows hold at every corner. The documents give 2.03 pF and the tank at vbias
       less the doubler's Vgs. The centring and output MIMs are two halves with their plates crossed.
     - Row tail_headroom on bench gate_bias; bench lo; rows prescaler_division, prescaler_division_highest and
       buffer_load_change; rows rotation_unique and rotation_frequency at tt, slow and fast; LVS of the drawn core.
   * - R4-1
     - The band sat high and leant on Magic's MIM overlap: fast trimmed to code 14 of 15, the ss crossing with low
       passives to code 15, and without the overlap fast took the last code. Codes 0 to 6 were used nowhere.
     - serious
     - The centring MIM halves grew from 13.2 to 14.2 um, which moves the band by about 2.6 codes (Design failures,
       Band centring).
     - Rows band_coverage and held_coverage on bench trim at every corner; the trims at the passives crossings in
       ``make crossings`` and without the overlap at fast and the passives-low crossing in ``make
       trim-no-overlap``, both recorded in Corner crossings.
   * - R4-2
     - vbias rose with temperature, so the 60 uA mirror device kept 0.10 to 0.14 V at 1.62 V, 85 C, and a supply step
       moved the output by 6.42 MHz at ss and 3.40 MHz at ff there.
     - serious
     - A wide diode beside the ct replica's triode holds the replica's ct from about 0 C up, and the mirrors' supply
       switch is three times wider (Design failures, Bias headroom at low supply).
     - Row mirror_headroom on bench gate_bias at every corner, and bench gate_bias and bench supply_step at 1.62 V for
       tt, ss and ff at -40 and 85 C in ``make crossings``, judged against rows mirror_headroom and
       supply_step_deviation.
   * - R4-3
     - Every frequency figure was read 0.25 to 0.6% low, before the bias settled after the start kick or a code step.
     - serious
     - The clamped replica settles vbias sooner, but vvar and vgsw still take about 50 ns, so lo and the mid-tuning
       points of the model and the tuning curves are recorded from 100 ns (Design failures, Frequency settling).
     - Row frequency_drift on bench lo at every corner; ``make settle`` at codes 0, 8 and 15 and through a code step at
       every corner, recorded on commit 67d49da (Settling record). Settling within 20 ns stays open (signoff/pending).
   * - R4-4
     - The alive flag took the gate's return at any time during the gate or the wait, so a div8 that started 100
       clk_ref cycles into the gate read alive with a count 9% low.
     - serious
     - The return is taken only up to the third clk_ref edge after the gate opens, so a late div8 reads dead.
     - Row logic_bench, whose testbench starts div8 late with gates of 2, 64 and 1024 cycles; the planted fault
       count_return_window_open.
   * - R4-5
     - Copies with a synchroniser cut to one stage or a register left without reset passed both logic benches, since
       X-optimism hid the missing resets.
     - serious
     - The testbench times each synchroniser's latency, and the reset test counts unknown internal registers with
       div8 stopped.
     - Rows logic_bench and logic_reset_registers; the planted faults count_return_one_stage and count_div8_no_reset;
       the fourteen mutated copies of Count logic, each caught.
   * - R4-6
     - The model was compared at code 8 only, so a slip on bank bits 0 to 2 moved nothing that was judged.
     - serious
     - The model bench compares the committed fit of each corner with the extracted core at codes 5, 8 and 10 at
       0.9 V and judges the worst. It stops at the first point beyond 1%, which fails the row whatever the others give.
     - Row model_agreement, with the planted faults bank_bit_pin (bit 3 on b2) and bank_bit1_pin (bit 1 on b0).
   * - R4-7
     - Minor analog cases: a short low pulse of en left the vvar boost's delay charged, test_en with en low drew 0.80 to
       1.28 mA, and the prescaler bench was driven above the smallest core amplitude.
     - minor
     - Both boost delays are emptied while en is low, the test path is enabled by test_en and en together, and the
       prescaler bench is driven at the smallest core amplitude of the trim runs.
     - Bench gate_bias with its 50 ns en pulse (vvar_restart_ns); row shutdown_current on bench shutdown at every
       corner; rows prescaler_division and prescaler_division_highest.
   * - R4-7 (logic)
     - The count testbench never checked sdo outside the frame, let carries slip at the gate's end through one
       frequency and accepted 639 or 641 where 640 was due. The crossing delays lacked -ignore_clock_latency, the count
       logic notes were stale, and a model test of div8 never read div8.
     - minor
     - The testbench checks sdo outside the frame and holds each count to the floor or ceiling of its ideal value at
       frequencies whose counts end on low nibbles of 15 and 0. The crossings are bound without clock latency and the
       flow bench reads the path delay group and fails on any check_setup warning.
     - Row logic_bench; rows logic_setup_slack_slow to logic_route_violations on bench flow; tests/test_flow_reports.py
       and tests/test_model.py; Count logic.
   * - R4-8
     - The clean-clone CI took 14,925 s of user CPU on eight cores and 1 h 40 min on two, against a bar of 8,000 s,
       and the settled records later raised it to 52,145 s (commit 1fbf8a1).
     - serious
     - The model is fitted outside the sign-off and checked at three points, which stop at the first beyond 1%. The
       trim walks from the code that the committed fit places, lo's samples and search are shorter, the supply step,
       rotation and test mode step at 20 ps, and command benches run one simulation at a time (Design failures,
       Sign-off CPU).
     - /usr/bin/time around .ci/run on clean clones: 10,212 s of user CPU alone on eight cores (commit f1df854) and
       10,575 s in 1 h 29 min 44 s on two (commit 8748cc0), so the bar is not met and row ci_time stays in
       signoff/pending.
   * - R5-2
     - The clamped ct replica left the held code under 150 mV near the band's low edge at ss, 1.62 V, 85 C.
     - serious
     - A doubler pair twice as wide lifts ct by its lower Vgs (Design failures).
     - Row held_low_band_amplitude on bench trim.

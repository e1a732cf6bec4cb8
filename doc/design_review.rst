Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the plan.
They worked concrete cases by hand and with small behavioural loop models. A second reading of the plan
added four cases (R1 to R4 below). The first transistor-level cut was then read as netlists and run again,
and the changed plan (loop delay, drawn core, offset and CI time) was read once more, which added R5 to R17. R18 to R20 came from the behavioural model's runs, not from a reading, and a review of the coefficient change and the model bench, by a reader who had no part in them, added R21 to R25. A review of the comparator mend and the bench speed-ups, by a reader who had no part in them, added R26 to R28. R29 to R43 are the cases of the review of the model, the logic and the drawn core, entered here as the work that covers each of them lands (R29, R32, R38 and R40 so far). A review of the opamp1 noise share, by a reader who had no part in it, added R44 to R46. Every fix is now part of the plan. The last column names the run that
covers the case, or the part that will carry it while that part is not built; such parts stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The noise transfer function was solved for a peak gain of 1.5 (3.52 dB), above the 3.5 dB limit.
     - serious
     - Peak gain 1.49 (3.46 dB), coefficients solved again.
     - Row ``ntf_peak`` of the model bench at every corner, computed from the loop as built, and a unit
       test of the ideal loop (3.46 dB).
   * - 2
     - The SNDR budget used the linear SQNR (77 dB). A sample-level loop gives 71 dB for a -6 dBFS tone
       just under 50 kHz, whose fifth harmonic falls in band, and the 64 dB row held by 0.3 dB.
     - serious
     - SQNR is budgeted from sample-level runs. The model reports the worst of five tones in 45 to 55 kHz.
       Comparator offset sigma at most 5 mV.
     - Row ``sndr`` of the model bench at every corner.
   * - 3
     - A trim code taken from R1 C1 alone misses the op-amps' own gain loss (7.8 % for opamp1, 14.5 % for
       opamp2 at 30 MHz), and two corners sat on the end codes.
     - serious
     - The code comes from an .ac of a replica integrator1, op-amp included. Trim law
       C = C_nom (0.70 + 0.10 code). opamp2 UGF at least 60 MHz.
     - ``dc_code`` prints ``trim_code`` and ``ugf_error_pct`` at every corner. Project row ``trim_residue``
       holds the residue within 6 %.
   * - 4
     - The common-mode table assumed a pfet_01v8_lvt threshold of at most 0.6 V, but the kit gives 0.68 to
       0.70 V at ss_cold. Every window closed, and vref = 0.8 V sat above the PMOS input range.
     - serious
     - vref = 0.4 V across two R1 units in parallel, input CM 0.70 V, VG1 at 0.55 V, tails of at most
       0.15 V with weak-inversion pairs, summing node held at 0.52 V by a CM sink and shunt, and a
       low-compliance direct DAC cell.
     - ``headroom`` bench at ss_cold with input CM 0.65 and 0.75 V (project row ``headroom``, every margin
       at least 50 mV). ``vtoi_loop`` and ``startup`` at ss_cold.
   * - 5
     - A ladder CM fixed at 0.60 V, while the summing node follows the input CM, scales every threshold by
       1.19 at ss_cold and costs 2 to 4 dB.
     - serious
     - The ladder CM comes from a replica of the summer's weights with the same CM currents. The ladder
       runs at about 50 uA with 0.5 pF on each tap.
     - ``thresholds`` bench at ss_cold and ss_hot with input CM 0.65, 0.70 and 0.75 V (project rows
       ``thresholds`` and ``ladder_cm``).
   * - 6
     - 15 whole-loop transients of 10 to 12 CPU-min each, plus planted faults on loop rows, cannot finish
       in 30 minutes on 8 cores.
     - serious
     - ``transfer`` runs at three inputs, so 13 loop transients, each from a settled start. Planted faults
       sit on block benches.
     - CI prints the CPU time of ``dc_code`` at ss_cold and the wall time of the whole run.
   * - 7
     - A 50 Ohm bench source also drives Ru, so the gain error was 0.80 % of reading, and quantization
       error leaked back through Ru into the source.
     - minor
     - 25 Ohm bench source, stated in the datasheet as the largest driver impedance.
     - Every loop bench drives the inputs through 25 Ohm, and the model's block runs measure the input
       path through it, which ``agreement`` compares with the transistors. The model does not carry the
       quantization error that leaks back through Ru, and no model run compares 0 with 25 Ohm.
   * - 8
     - The built loop delay was budgeted at 0.03 T, but retime, duty error and the summing-node pole add
       to about 0.07 T.
     - minor
     - Budget 0.57 T. The model solves the coefficients again for the delay measured on transistors.
     - ``dc_code`` prints ``loop_delay_ns``. Rows ``eld_loss`` and ``sndr`` of the model bench.
   * - 9
     - Nothing checked that the DWA settles within the half period, and a pointer sampled on the rising
       edge races the comparators.
     - minor
     - The pointer advances on the falling edge. The SDC gives the inputs 2 ns after the rising edge and
       requires the outputs 1.5 ns before the falling edge.
     - The pointer edge is in ``rtl/dwa.sv`` and run by ``dwa_cosim_check``. Rows ``dwa_slow_setup`` and
       ``dwa_fast_hold`` of the DWA flow (``flow/dwa_flow.py``).
   * - R1
     - The start-up row measured settling to the final value, so a bias that never starts (final current
       near 0) passed. The 1 us ramp also hid a weak starter, and every loop bench starts from a settled
       state.
     - serious
     - ``startup`` runs without initial conditions on a 1 us and a 10 ms avdd ramp and reports the worse
       time. It prints ``final_error_pct`` against vref over the measured R_ref, and reports the whole run
       as the settling time when that error exceeds 3 %.
     - ``startup`` at every corner, and project row ``startup_final``.
   * - R2
     - The pointer advances on the same falling edge at which the retimes capture. With a fast DWA output
       the retimes could take the next cycle's units, an unshaped error at the input, and no hold row
       checks the outputs.
     - serious
     - The DWA is clocked from the same buffered clock as the retimes. The d_cosim output delay is a
       parameter, and one loop transient runs with the routed DWA's shortest path. The SDC's minimum
       output delay holds every output for the retime hold (0.05 ns) plus the clock skew (0.10 ns).
     - ``make dwa-short-delay`` (``dc_code`` at ff_cold with the fast corner's 0.689 ns), recorded in
       ``doc/runs/dwa_short_delay.log``, row ``retime_capture`` at every corner, and rows
       ``dwa_slow_hold`` and ``dwa_fast_hold`` of the DWA flow.
   * - R3
     - pm1, ugf1 and dac_sigma bind the extracted core, but a configuration of kind models judges them on
       schematics, so a layout that loses phase margin would still pass.
     - serious
     - A configuration of kind analog for integrator1 with dac_main, running opamp1_loop and dac_match on
       the extracted netlist at every corner with the same limits.
     - ``signoff/integrator1_dac.toml`` (kind analog) runs ``opamp1_loop`` and ``dac_match`` on the
       extracted core at every corner, with DRC, LVS and extraction. See R11 and R14.
   * - R4
     - A signed error_pct passes a mean code that reads low by 1.9 %, because the rows hold only a maximum.
     - serious
     - ``error_pct`` and ``dc_diff_pct`` are magnitudes. ``unit_error_pct`` stays signed, so that its
       sigma is right.
     - Unit tests of ``benches/dc_code_post.py`` with a known error of each sign. ``agreement`` prints
       ``dc_diff_pct`` as a magnitude.
   * - R5
     - ``loop_delay_ns`` ran from the clock's rising edge to the retimed output and left out the summing-node
       pole (0.7 to 0.9 ns) and the comparator preamplifier's lag (1.6 to 3.0 ns), so the latch saw the
       direct path at about 0.61 to 0.65 T while the coefficients assume 0.5 T.
     - serious
     - A ``loop_delay`` bench opens the loop at the comparators, steps each DAC by one unit through the
       retimes and reads the preamplifier outputs. The preamplifier was made faster.
     - ``loop_delay`` at every corner, project row ``direct_delay`` (``direct_delay_t`` at most 0.57).
       ``main_delay_t`` is printed for the model, which solves the coefficients again.
   * - R6
     - Every DC row ran without mismatch, so op-amp offset and the R1, CM-source and DAC-unit mismatches
       were never bounded.
     - serious
     - An ``offset`` bench servos the input of ``integrator1_dac`` to hold the integrator at rest and
       takes the mean of codes 3 and 4, with complementary units so that unit mismatch cancels as in the
       running loop.
     - ``offset``, 30 seeds at tt, project row ``offset`` (3 sigma at most 8 mV).
   * - R7
     - The comparator offset came from a hand deck outside CI, so the model would have no figure to read.
     - minor
     - A ``comparator_offset`` bench, one mismatch sample a run.
     - ``comparator_offset``, 30 seeds at tt. The plan's 5 mV sigma stays listed while it is missed.
   * - R8
     - The plan asked for low-crossing retime outputs, which suit PMOS switches. The NMOS steering switches
       need the high crossing that the built cell has.
     - minor, plan only
     - The plan was corrected. The circuit stays.
     - Rows ``dac_settle`` and ``retime_delay``.
   * - R9
     - ``dc_code`` took 10.6 to 13.1 CPU-min at ss_cold, and extraction and five more loop transients
       were still to come.
     - serious
     - The trim search runs the replica in an ngspice run of its own, so the loop transient leaves out
       about 130 devices. The loop transient's step limit is 5 ns. ``dwa_short_delay`` moved to a make
       target.
     - CI prints the slowest loop transient's CPU time and CPU-s a period (``loop_cpu_s``,
       ``loop_cpu_s_per_period`` of ``dc_code``).
   * - R10
     - The trim took code 0 at ss_hot and code 7 at ff_cold, so crossed corners might fall outside the
       range.
     - minor
     - The crossed corners were run (``doc/corners.md``). The law stays as long as every residue is within
       6 %.
     - Project row ``trim_residue`` at every corner; ``make crossed``.
   * - R11
     - On an extracted netlist no source can be inserted inside the flat core, so ``opamp1_loop`` had no
       place to break the loop.
     - serious
     - The op-amp outputs (aop, aon) and the integrator output net (outp, outn) are separate pins of the
       core, joined at the level above.
     - ``opamp1_loop`` on the extracted core at every corner (rows ``pm1``, ``ugf1``).
   * - R12
     - The retimes' dvss and the analog avss both tap the substrate, which Magic extracts as one net.
     - serious
     - The retime area of the DAC array lies under the substrate-isolation marker with its own dvss taps.
     - LVS of the core.
   * - R13
     - Seven units never balance. The nearest codes leave one I_u (114 mV at the input), and on the
       extracted core the loop bench lost the DC path that the schematic bench gave the virtual grounds.
     - serious
     - vgp and vgn are pins of the core. The loop bench and the trim replica leave the core's retimes
       unpowered and sink 3.5 I_u from each virtual ground through copies of the NMOS unit. The offset
       bench averages codes 3 and 4.
     - ``opamp1_loop`` prints ``out_cm_v`` and ``out_diff_mv`` (project rows ``opamp1_out_cm`` and
       ``opamp1_out_diff``), ``offset``.
   * - R14
     - Devices are renumbered in an extracted netlist, so ``dac_match`` could not read one unit's current
       and ``headroom``'s device probes would fail.
     - serious
     - ``dac_match`` holds vgp and vgn with sources and takes each unit as the step in the vgp current
       when that unit alone steers there, through the retimes. ``headroom`` builds integrator1 from the
       leaf cells and says that its figures are schematic.
     - ``dac_sigma`` in both configurations, ``headroom``.
   * - R15
     - The CI budget did not add up: 14 loop transients at 3.6 CPU-s a period need over 160 CPU-min.
     - serious
     - As R9, and 13 loop transients in CI.
     - CI prints the slowest loop transient's CPU time. On the extracted core dc_code took 2.35 CPU-s a
       period at ss_cold and 3.59 at ff_cold in the CI run of 2026-12-21, and the whole run 36 minutes.
       CI 2026-12-21c ran its slowest loop transient at 0.91 CPU-s a period and the whole run in
       12.1 minutes, on a machine that runs the same loop about five times faster than that of
       CI 2026-12-21b (4.36 CPU-s a period, 57.5 minutes).
   * - R16
     - Only the direct path's delay was to be measured. The c1 and c2 paths add each op-amp's lag, so no
       single solved delay fits every path at every corner.
     - serious
     - ``loop_delay`` steps both DACs and prints each path's delay. The model carries every measured pole
       and delay and solves the coefficients for the loop as built.
     - ``loop_delay`` at every corner. ``ntf_peak`` and ``eld_loss`` of the model bench at every corner.
       See R18.
   * - R17
     - A larger k0 realised by a larger summer resistance slows the summing node past its 1 ns row.
     - minor
     - The solved k0 of 0.39158 scales the direct units' sinks to W = 21.96, 1.098 times the main unit,
       and the summer's total conductance stays the same.
     - Rows ``summing_pole`` and ``direct_dac_compliance``.
   * - R18
     - Found by the model. With the first-cut coefficients the loop as built peaks at 3.7 to 4.8 dB, above
       the 3.5 dB row, at every corner.
     - serious
     - Coefficients solved again for the loop as built, each corner keeping its measured deviation of
       the summer weights, for a nominal peak of 1.42 (k0 0.39158, c1 0.67231, c2 0.18108). The summer,
       the ladder's CM replica and the direct DAC units carry the set.
     - Row ``ntf_peak`` at every corner; ``doc/runs/coefficients.log``.
   * - R19
     - Found by the model. The comparator offsets of one mismatch sample (up to 15 mV, a fifth of the
       threshold spacing at the summing node) cost 4.6 to 5.8 dB of SNDR, far over the 0.5 dB that the
       plan allowed for them.
     - serious
     - The comparator is mended for offset, within the loop-delay, threshold and decision rows.
     - Row ``sndr`` at every corner, project row ``comparator_offset``.
   * - R20
     - Found by the model's block runs. Integrator2 in the open-loop trim replica has no DC path, and
       through the shared input pins the summer fed its output back into integrator1's input, which read
       as a DC gain of 3 below 100 kHz.
     - minor, bench only
     - The model's integrator run takes the trim code as ``dc_code`` does, then feeds the summer from its
       own 25 Ohm and holds integrator2 with 100 MOhm. The trim search itself (1 to 40 MHz) is not
       affected.
     - ``model`` and ``agreement`` print the integrator fit's error at every corner.
   * - R21
     - ``thresholds`` kept the input staircase of the first-cut summer gain. With the input-to-node gain
       now 0.4379 the last ramp started above the outer comparators' trip, so they tripped on the jump and
       the row read 0.437 LSB at ff_hot (0.064 LSB with the old cells).
     - serious
     - Every level of the staircase scaled by 1.35667 / 1.39158, so that the ramps straddle the ideal
       thresholds again.
     - Row ``thresholds`` at ss_cold, ss_hot and ff_hot.
   * - R22
     - The larger direct DAC current pulled the summing node's CM down by 5 mV, which took the
       comparator margin at ff_hot with a 0.65 V input CM from -17.8 to -23.5 mV.
     - minor
     - The summer's CM sinks are 2.73 I_u (W = 54.6) and the ladder replica's sink 2.02 I_u, which brings
       the node back to 0.523 V. The comparator margin at ff_hot, 0.65 V, is -17.8 mV as before, and the
       headroom row holds at ss_cold only.
     - ``headroom`` at ss_cold (row) and at ff_hot (run of 2026-12-21, in ``signoff/pending``).
   * - R23
     - ``summer_check`` stood in F sources for the direct DAC, so the cascode drains on the summing node
       were missing and the pole read 0.24 ns short (0.549 against 0.785 ns at ss_cold).
     - minor
     - ``summer_check`` loads the node with the seven direct DAC units, four steered to each side and three
       to the other. The direct unit's cascode went back to W = 20, since only the sink sets the current.
     - Row ``summing_pole`` at every corner.
   * - R24
     - The model's integrator2 was fitted to x2/x1 of the input run, where the input reaches x2 through
       the summer, 9 % high at 36 MHz.
     - minor
     - x2/x1 is taken from the DAC run, where the input is quiet.
     - ``model`` prints each fit's error at every corner.
   * - R25
     - ``python3 -m model.solve`` took the first-cut set as the circuit's by default, so run on blocks of
       the changed circuit it gave another set with no warning.
     - minor
     - ``--built`` is required.
     - Unit test of the command.
   * - R26
     - The comparator's figures in the design failures notes and ``signoff/pending`` came from hand runs of
       intermediate netlists: the 0.569 T direct delay at ss_hot from a comparator with a half-size bias
       mirror (0.567 T on the committed one), the 6.38 mV offset sigma and the SNDR spread over offset
       samples from kick-cancelling MIMs of 1.75 um, and the model's SNDR at four corners from runs
       without integrator2's DC path in the model's replica.
     - minor
     - The figures are taken from the CI run of the committed design. The spread over offset samples is
       now row ``sndr_mismatch`` (R29).
     - The CI run named in the README.
   * - R27
     - ``tests/test_offset_spread.py`` read the offset logs but never exercised the swap itself, so a
       copy with the wrong sign and scale passed.
     - minor
     - A test with a stubbed tone measurement checked threshold = own + (sample - own) / node scale with
       unequal offsets of both signs, and the printed summary.
     - None now: the spread run and its test gave way to row ``sndr_mismatch`` (R29), whose samples the
       model bench simulates itself.
   * - R28
     - ``signoff/pending`` said that the wider latch tail draws more comparator current, while the figure
       fell from 60.9 to 60.07 uA.
     - minor
     - The entry states the figure against the plan's 60 uA without a cause.
     - ``thresholds`` at tt.
   * - R29
     - The sndr row judged one mismatch sample. Ten samples read 61.6 dB at ss_hot.
     - serious
     - Row ``sndr_mismatch``, 20 samples. Node scale, trim, set, preamp gain. Thirty samples still miss
       (62.64 dB, ss_cold): open.
     - ``sndr_mismatch``, ``make sndr-spread``.
   * - R32
     - The transistor loop's SNDR had never been measured. In 2048-period records with a -6 dBFS tone
       near 47 kHz and no mismatch, the transistors read 3.3 to 7.0 dB below the model with its thermal
       noise off (63.3 dB at ss_hot), with H2 near -70 dBc where a balanced circuit should make none.
     - serious
     - ``make tone`` runs the whole loop on transistors at every corner with the model beside it. It
       found two causes. The loop transient's settings (reltol 1e-3 with device bypass) cost up to 6 dB
       in a tone record (61.7 against 68.0 and 66.9 dB at ff_hot, and 67.1 dB at reltol 1e-5), so the tone
       run uses reltol 1e-4 without bypass. The drawn core's db route passed the DAC unit's tail, d's hardly, so a unit
       put the same charge into the virtual grounds at both its transitions, which DWA's signal-dependent
       count of transitions turned into H2: d's route now passes the tail as db's does, which cuts the
       charge by a third to a half, and the model bench measures what remains at every corner (``model_transitions``) and
       adds it at each unit transition. With both, the transistors read 64.9 to 68.6 dB (64.7 dB at
       least with the noise estimate added) and agree with the model at four corners; at ff_cold the
       model stands 4.75 dB above them, past its bound, and stays in ``signoff/pending``.
     - ``make tone`` of 2026-12-21 (``doc/runs/tone.log``), ``make tone-settings``
       (``doc/runs/tone_settings.log``); ``main_transition_error`` of the model bench at every corner in
       CI 2026-12-21d.
   * - R38
     - The drawn core's own configuration judged none of its locked rows, because its benches held the
       schematic bias, integrator2 and summer, which are not drawn.
     - serious
     - The core's benches hold the core alone: its bias voltages, opamp1's bias current and the common
       modes that x1's resistors see come from bench sources at the values that the bias cell and the
       next stage give at each corner (``benches/core_bias.inc``, ``make core-bias``), and x1 drives the
       kit's R12 and R1s into bench virtual grounds. ctdsm's opamp1_loop reads the table against the bias
       cell at every corner.
     - ``integrator1_dac.toml`` ends SIGNOFF PASS with pm1, ugf1, dac_sigma and the two operating-point
       rows judged, and rows ``core_bias_v`` and ``core_bias_ib`` of ``ctdsm.toml``, in CI 2026-12-21d.
   * - R40
     - The review's tone records near 50 kHz put H5 out of the band at 54.69 kHz, the model carried
       thermal noise that silent transistors lack, and one record scatters by 0.6 to 1.1 dB.
     - serious
     - Both sides run 46.875 kHz, three cycles in each of two 2048-period records with their own clock
       seeds (six in the 4096 periods), so that H5 at 234 kHz stays in the band. The model runs the same
       stimulus, record length, settling and estimator with its thermal noise off, as the power mean over
       ten seeds; the noise estimate is added to the transistors apart for the 64 dB check. The bound on
       the agreement is 1.5 dB plus two standard deviations of the two-record mean, taken from the
       model's records (0.50 to 0.86 dB for one standard deviation).
     - ``make tone`` (``doc/runs/tone.log``); known-answer tests of the estimator in
       ``tests/test_tone.py``.
   * - R44
     - The opamp1 noise share was taken from the output-referred listing at x1, which weights each
       frequency by the integrator's gain, so the low end of the band counted most. At ss_hot it read
       5.78 % in the clean-clone run of that first version, where CI 2026-12-21c, on the input-referred
       listing, gives 4.53 %.
     - minor
     - The share comes from the input-referred listing, the form in which the model injects the noise.
     - Row ``opamp1_noise`` of the model bench at every corner.
   * - R45
     - The noise listing's parser dropped the bench's own top-level resistors (``inoise_total_rsum_inp``
       and the like), and the 1 % tolerance on the parts' sum let that pass.
     - minor
     - Top-level resistors are read, and the parts must add up to the total within 1e-6.
     - Unit tests with a part missing, inside a subcircuit and at the top level.
   * - R46
     - The tests passed on copies with the sum check one-sided, the growth through unnamed nets switched
       off, and the cost's boundary moved to twice the error.
     - minor
     - Tests for a shortfall, for a resistor chain whose middle segment touches only unnamed nets, and
       for a noise part 1 % above the error.
     - The tests fail on each of those copies.

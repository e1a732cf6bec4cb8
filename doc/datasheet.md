# ctdsm datasheet

ctdsm is a continuous-time delta-sigma modulator for SKY130, built as the phase-current ADC of an automotive motor-control chip. It converts a differential input of 1.6 V peak-to-peak full scale into a 7-bit thermometer code at 32 MS/s, for a signal band of 250 kHz (oversampling ratio 64). The loop is second order with a 3-bit flash quantizer, a feed-forward loop filter and current-steering feedback DACs, and data-weighted averaging (DWA) shapes the main DAC's mismatch. It runs from -40 to 125 C on a 1.62 to 1.98 V supply. The decimation filter is not part of the IP.

## Block diagram

```
 inp/inn --R1--+----------[integrator1_dac]--x1--R12--[integrator2]--x2--+
               |  main DAC <-- retime <-- dwa <---+                      |
               +-(VG1, CM source)                  |                      |
                                                   |                      |
 inp/inn --Ru--> summing node <--R1s-- x1          |                      |
                  ^    ^<-------R2s--------------------------------------+
                  |    +-- dac_direct <-- retime <--+
                  v                                 |
           7 comparators on a ladder -- thermometer -+--> dout[6:0]
```

The integrators are active-RC, each on a fully differential two-stage Miller op-amp. The input is fed forward to a passive summing node, so the integrators carry shaped quantization noise and little signal. Both DACs switch on the falling clock edge, half a period after the comparators decide, and a direct DAC into the summing node compensates that half-period delay. The loop coefficients are k0 = 0.38193 (direct DAC), c1 = 0.65820 and c2 = 0.18236, solved by the behavioural model for the loop as built, for the most in-band suppression at the worst corner with the realised noise transfer function 0.15 dB under its 3.5 dB limit at every corner. The summing node has no shunt, so its resistors alone set its 2.245 kOhm a side, and its full scale is the largest that the weights allow. A V-to-I forces vref across a resistor matched to R1, so the full scale in volts is set by vref and a resistor ratio and tracks neither supply nor process.

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply: op-amps, bias, comparators, ladder, DAC cells |
| dvdd, dvss | supply | digital supply: clock buffer, retimes, DWA |
| inp, inn | input | differential input, 1.6 V peak-to-peak full scale, common mode 0.70 +- 0.05 V |
| vref | input | 0.400 V reference, a gate input that draws no current |
| clk | input | 32 MHz clock, 50 % duty |
| rst_n | input | holds the DWA pointer at 0 while low |
| trim0, trim1, trim2 | input | trim code on dvdd levels, trim0 the LSB, held while converting; how it is chosen is under Operating conditions |
| dout0 to dout6 | output | thermometer code, valid 1 ns after the falling clock edge with at most 20 fF on each pin, the loop benches' load on these nets, which also switch the direct DAC; the count of ones is the output code |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd, dvdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | 0.65 | 0.70 | 0.75 | V |
| Source impedance of each input pin | | | 25 | Ohm |
| vref | | 0.400 | | V |
| Clock frequency | | 32 | | MHz |
| Clock duty cycle | 48 | 50 | 52 | % |
| Clock jitter (the model's assumption) | | | 5 | ps rms |
| Trim code | 0 | 3 | 7 | |

The trim code sets both integrators' capacitors to C = C_nom (0.70 + 0.10 code). It is the code for which UGF3 / (0.70 + 0.10 code) lies closest to fs / 2 pi, where UGF3 is integrator1's unity-gain frequency at code 3, which every bench measures from an .ac of a replica integrator at its corner. This rule chose codes 0 to 7 over the corners (ss_hot code 0 with +0.3 % residue, ff_cold code 7 with -1.3 %, CI 2026-12-23a). It is not always the code whose own unity-gain frequency lies closest, because the prediction leaves out the capacitance that does not scale with the code: at ff_hot it is one code lower, and the SNDR there with the other code was not measured here. The code is chosen at the die's operating temperature and supply, and must be chosen again when they move. The SNDR figures hold only with the code so chosen. The locked corners need 1.94 of the range's 2.0, so the two extreme corners take the end codes. The output code k (0 to 7) stands for (2k - 7)/7 of the 0.8 V differential peak full scale.

## Results

Every row of the specification and of the project, over the five locked corners (tt at 1.8 V and 27 C; ss at 1.62 V with high resistors and capacitors, at -40 and 125 C; ff at 1.98 V with low resistors and capacitors, at -40 and 125 C). "Model" rows come from the behavioural model, whose block figures are simulated at the same corner in the same run. "Extracted" means that the bench holds the drawn core integrator1_dac as its extracted netlist, with the other blocks as schematics.

The run named below, CI 2026-12-23a, is the first run of `.ci/run` on a clean clone on 2026-12-23 (74.8 minutes on 8 cores, exit 0), the first with 20 samples a corner in row sndr_mismatch. Its values file is `doc/runs/values_ci.csv`. Rows that are not met: sndr_mismatch (tt, ss_cold and ss_hot) and comparator_offset, both listed in `signoff/pending`.

<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
| Row | Limit | Min | Typ (tt) | Max | Unit | From | Run |
|---|---|---|---|---|---|---|---|
| sndr: SNDR, -6 dBFS tone, worst of tones in 45 to 55 kHz, 250 kHz band, after trim (model) | at least 64 | 66.57 | 67.41 | 68.34 | dB | model | CI 2026-12-23a |
| eld_loss: SNDR loss with the loop delay at 0.6 T instead of 0.5 T (model) | at most 3 | 0.7421 | 1.034 | 1.214 | dB | model | CI 2026-12-23a |
| dr: dynamic range (model) (stretch) | at least 72 | 80.23 | 80.23 | 80.23 | dB | model | CI 2026-12-23a |
| peak_sndr: peak SNDR (model) (stretch) | at least 68 | 70.1 | 70.1 | 70.1 | dB | model | CI 2026-12-23a |
| ntf_peak: peak NTF gain of the solved loop coefficients (model) | at most 3.5 | 2.882 | 3.043 | 3.35 | dB | model | CI 2026-12-23a |
| agreement: mean code of the model against the transistors, -6 dBFS DC input, in % of full scale | at most 0.5 | 0.05214 | 0.07786 | 0.2179 | % | model and extracted | CI 2026-12-23a |
| pm1: first op-amp differential phase margin in its integrator load | at least 55 | 67.64 | 74.15 | 80.35 | deg | extracted | CI 2026-12-23a |
| ugf1: first op-amp unity-gain frequency in its integrator load | at least 48 | 53.92 | 80.5 | 126.3 | MHz | extracted | CI 2026-12-23a |
| cm_pm1: first op-amp common-mode loop phase margin | at least 45 | 50.27 | 54.94 | 59.6 | deg | extracted | CI 2026-12-23a |
| dac_sigma: main DAC unit current mismatch before averaging, sigma of one unit against the array mean | at most 0.5 | 0.2732 | 0.2732 (sigma of 30 samples) | 0.2732 | % | extracted | CI 2026-12-23a |
| pm2: second op-amp differential phase margin in its integrator load | at least 45 | 60.24 | 67.04 | 73.98 | deg | schematic | CI 2026-12-23a |
| cm_pm2: second op-amp common-mode loop phase margin | at least 45 | 54.9 | 55.87 | 59.29 | deg | schematic | CI 2026-12-23a |
| vtoi_pm: V-to-I loop phase margin | at least 45 | 65.05 | 70.68 | 73.91 | deg | schematic | CI 2026-12-23a |
| startup: DAC reference current within 1 % of final after avdd passes 90 %; bias lines loaded by the DAC units and the op-amp bias only | at most 5 | 0.5167 | 0.9427 | 2.857 | us | schematic | CI 2026-12-23a |
| dc_code: mean code error over 200 cycles after settling, -6 dBFS DC input, in % of full scale (transistors) | at most 1 | 0.07143 | 0.07143 | 0.2143 | % | extracted | CI 2026-12-23a |
| transfer: mean code error across the input range, in % of full scale (transistors) | at most 1 | 0 | 0 to 0.1429 | 0.1429 | % | extracted | CI 2026-12-23a |
| power: analog supply power, -6 dBFS DC input (transistors) | at most 11 | 2.971 | 2.971 | 2.971 | mW | extracted | CI 2026-12-23a |
| dwa_bench: mismatches of the DWA RTL against its reference model | at most 0 | 0 | 0 | 0 |  | logic | CI 2026-12-23a |
| dwa_cycles: cycles checked by the DWA testbench | at least 10000 | 1.2e+04 | 1.2e+04 | 1.2e+04 |  | logic | CI 2026-12-23a |
| dwa_reset: DWA outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | logic | CI 2026-12-23a |
| dwa_route: DWA routing violations after the stock flow | at most 0 | 0 | 0 | 0 |  | logic | CI 2026-12-23a |
| dwa_slow_setup: DWA setup slack, slow corner, 5 % derate | at least 0 | 4.846 | 4.846 | 4.846 | ns | logic | CI 2026-12-23a |
| dwa_slow_hold: DWA hold slack, slow corner, 5 % derate | at least 0 | 1.274 | 1.274 | 1.274 | ns | logic | CI 2026-12-23a |
| dwa_fast_setup: DWA setup slack, fast corner, 5 % derate | at least 0 | 10.07 | 10.07 | 10.07 | ns | logic | CI 2026-12-23a |
| dwa_fast_hold: DWA hold slack, fast corner, 5 % derate | at least 0 | 0.417 | 0.417 | 0.417 | ns | logic | CI 2026-12-23a |
| sndr_mismatch: SNDR as the sndr row measures it, each of 20 fixed-seed mismatch samples of the comparators and the main DAC units at every corner (model) | at least 64 | 62.64 | 63.45 to 67.96 (each of 20 samples) | 68.77 | dB | model | CI 2026-12-23a |
| trim_residue: integrator1 replica unity-gain frequency against fs/2pi after the trim code is chosen | at least -6 and at most 6 | -3.563 | -1.717 | 4.039 | % | extracted | CI 2026-12-23a |
| startup_final: reference current after start-up against vref over the measured R_ref, worse of the 1 us and 10 ms ramps | at most 3 | 0.0412 | 0.06447 | 0.08821 | % | schematic | CI 2026-12-23a |
| headroom: smallest saturation margin of the input pairs, tails, DAC devices and CM sinks | at least 50 | 62.54 |  | 63.43 | mV | schematic | CI 2026-12-23a |
| thresholds: largest comparator threshold error over the three input common modes | at most 0.1 | 0.02547 |  | 0.04261 | LSB | schematic | CI 2026-12-23a |
| ladder_cm: ladder CM against summing-node CM over the three input common modes | at most 15 | 1.654 |  | 4.187 | mV | schematic | CI 2026-12-23a |
| decision: comparator decision time at 1 mV overdrive, clock pin to SR output | at most 2 | 0.6602 |  | 1.812 | ns | schematic | CI 2026-12-23a |
| clock_duty: duty cycle of the buffered retime clock | at least 48 and at most 52 | 49.83 | 49.96 | 50 | % | schematic | CI 2026-12-23a |
| summing_pole: summing-node time constant with the seven comparators and wiring | at most 1 | 0.5948 | 0.7373 | 0.9203 | ns | schematic | CI 2026-12-23a |
| offset: input-referred offset of integrator1_dac from mismatch, mean of codes 3 and 4 with complementary units, 0.5 % of full scale | at most 8 | -5.496 | -5.496 to 7.137 (3sigma of 30 samples) | 7.137 | mV | extracted | CI 2026-12-23a |
| dwa_in_ngspice: DWA unit selections in d_cosim against the expected rotation, with a reset during the run | at most 0 | 0 | 0 | 0 |  | extracted | CI 2026-12-23a |
| retime_capture: retime outputs against the DWA selection they should capture on the falling edge | at most 0 | 0 | 0 | 0 |  | extracted | CI 2026-12-23a |
| retime_delay: clock edge to the crossing of a retime's complementary outputs | at most 0.5 | 0.1313 | 0.169 | 0.2408 | ns | extracted | CI 2026-12-23a |
| dac_settle: main DAC unit current within 1 % of its final value after the falling edge | at most 0.5 | 0.2226 | 0.2987 | 0.4346 | ns | extracted | CI 2026-12-23a |
| main_dac_compliance: lowest output voltage at which a main DAC unit stays within 1 % of its current | at most 0.4 | 0.1799 | 0.2111 | 0.2666 | V | schematic | CI 2026-12-23a |
| direct_dac_compliance: lowest output voltage at which a direct DAC unit stays within 1 % of its current | at most 0.3 | 0.1812 | 0.2123 | 0.2667 | V | schematic | CI 2026-12-23a |
| direct_delay: direct DAC path at the comparator latch inputs, first moment of its step response from the deciding clock edge, in periods | at most 0.57 | 0.5427 | 0.5534 | 0.5688 | T | extracted | CI 2026-12-23a |
| comparator_offset: input-referred offset of the middle comparator from mismatch, against its own ladder taps (a budget of the plan) | at most 5 | 5.422 | 5.422 (sigma of 30 samples) | 5.422 | mV | schematic | CI 2026-12-23a |
| opamp1_noise: SNDR lost to opamp1's own share of the in-band input noise, worst tone (model, noise estimated from .noise) | at most 0.5 | 0.0297 | 0.03509 | 0.04451 | dB | model | CI 2026-12-23a |
| core_bias_v: bench sources of the drawn core's own configuration (make core-bias) against the bias cell and the next stage's common modes, largest difference | at most 1 | 4.616e-05 | 4.616e-05 | 4.911e-05 | mV | extracted | CI 2026-12-23a |
| core_bias_ib: opamp1's bias current in the drawn core's own configuration (make core-bias) against the bias cell's | at most 1 | 8.469e-07 | 3.226e-05 | 3.226e-05 | % | extracted | CI 2026-12-23a |
| opamp1_out_cm: opamp1 output common mode in the loop bench, so that a saturated amplifier cannot pass | at least 0.45 and at most 0.65 | 0.5272 | 0.5362 | 0.5394 | V | extracted | CI 2026-12-23a |
| opamp1_out_diff: opamp1 differential output in the loop bench, so that a saturated amplifier cannot pass | at least -20 and at most 20 | -7.322e-09 | -7.322e-09 | 5.507e-09 | mV | extracted | CI 2026-12-23a |
<!-- end of results table -->

The top level also hangs the comparators, the ladder, the summer's current sinks and integrator1's common-mode source on the bias lines; the startup row's bench does not, and the start-up time with those loads has not been measured here.

The model's own path delays, from its block figures, against the transistor bench loop_delay in the same run (CI 2026-12-23a; periods after the deciding clock edge):

| Corner | Direct path, model | Direct path, loop_delay | Main path, model | Main path, loop_delay |
|---|---|---|---|---|
| tt | 0.555 | 0.553 | 0.620 | 0.623 |
| ss_cold | 0.562 | 0.561 | 0.649 | 0.654 |
| ss_hot | 0.572 | 0.569 | 0.675 | 0.671 |
| ff_cold | 0.544 | 0.543 | 0.583 | 0.587 |
| ff_hot | 0.554 | 0.547 | 0.610 | 0.609 |

The sndr row is judged on the model's own mismatch sample (seed 1), and the row sndr_mismatch on each of 20 fixed-seed samples of the comparators and main DAC units at every corner, which the model bench simulates itself. The sndr row is met on seed 1 at every corner, but it fails over mismatch samples at tt, ss_cold and ss_hot, and sndr_mismatch is not met. The comparator offsets (threshold spacing of 103 mV at the summing node) bend the quantizer's transfer, and the harmonics that this puts in the band are held down only by the loop's in-band NTF (about -41 dB at 200 kHz), so the SNDR depends on the sample. Lowest sample at each corner, and the samples below 64 dB, in dB, from CI 2026-12-23a (20 samples) and from `make sndr-spread` of 2026-12-23 (30 samples, the same seeds and more; `doc/runs/sndr_spread.log`), with the comparators' offset sigma over the 30 samples (rms over the seven comparators, and the largest of one comparator):

| Corner | Lowest of 20, CI 2026-12-23a | Below 64 dB, of 20 | Lowest of 30, make sndr-spread | Below 64 dB, of 30 | Offset sigma, rms of 7, mV | Largest offset sigma, mV |
|---|---|---|---|---|---|---|
| tt | 63.45 | 1 | 63.45 | 1 | 5.77 | 6.74 |
| ss_cold | 62.64 | 3 | 62.64 | 3 | 5.68 | 6.44 |
| ss_hot | 63.53 | 1 | 63.53 | 1 | 5.93 | 6.99 |
| ff_cold | 64.16 | 0 | 64.16 | 0 | 5.65 | 6.57 |
| ff_hot | 64.79 | 0 | 64.79 | 0 | 6.30 | 7.78 |

The worst sample at every corner is seed 15, whose comparators sit up to 15 mV from their taps. In the model, that sample at ss_cold reads 64.4 dB with its offsets halved and 65.9 dB with none; halving the offset takes about four times the area of the preamp's input pairs, which load the summing node (`doc/failures.md`). The comparator offset is a budget of the plan (5 mV) that stays open, and row sndr_mismatch stays in `signoff/pending` with its best figure.

## Transistors against the model

The sndr row is judged on the model, so `make tone` runs the whole loop on transistors at every corner with a -6 dBFS tone at 46.875 kHz, in two records of 2048 periods after 64 periods of settling, each with its own clock seed and no mismatch, at reltol 1e-4 without device bypass. The model runs the same tone, records and estimator with its thermal noise off, as the power mean over ten seeds, because ngspice's devices make no noise in a transient; the model's input-referred noise is then added to the transistors' error for the 64 dB check. From `make tone` of 2026-12-21 (`doc/runs/tone.log`), which ran the design before the summer lost its shunt, the trim was centred, the coefficients were solved again and the comparator preamp's current was doubled (2026-12-22); the run has not been repeated on the design as it stands. In dB, with H2 and H5 in dBc:

| Corner | Transistors | With noise | H2 | H5 | Model | Model H2 | Model H5 | Model - transistors | Bound |
|---|---|---|---|---|---|---|---|---|---|
| tt | 65.3 | 65.0 | -78.7 | -65.9 | 67.8 | -77.9 | -68.8 | 2.47 | 2.60 |
| ss_cold | 68.6 | 67.9 | -77.2 | -72.8 | 68.6 | -76.8 | -69.9 | -0.08 | 2.60 |
| ss_hot | 65.1 | 64.7 | -73.8 | -66.6 | 65.9 | -77.3 | -67.1 | 0.74 | 2.50 |
| ff_cold | 64.9 | 64.7 | -78.8 | -65.6 | 69.7 | -82.7 | -70.9 | 4.75 | 3.23 |
| ff_hot | 67.4 | 66.9 | -76.6 | -68.9 | 67.2 | -78.4 | -68.2 | -0.29 | 2.91 |

The bound is 1.5 dB plus two standard deviations of the two records' mean, from the model's own records. On that design the transistors reached 64 dB with the noise added at every corner (64.7 dB at worst), and at four corners they agreed with the model within the bound. At ff_cold the model stood 4.75 dB above them, with the excess at the band's upper edge, where the shaped quantization noise rules; its cause is not found, and the corner stays open in `signoff/pending`. These records have no mismatch, where the sndr row holds one mismatch sample of the comparators and DAC units.

With dc_code's loop transient settings (reltol 1e-3 with device bypass) one such record at ff_hot read 61.7 dB with H3 and H5 near -65 dBc, and one at reltol 1e-5 without bypass read 67.1 dB (`make tone-settings`, `doc/runs/tone_settings.log`), against 68.0 and 66.9 dB at the tone run's own reltol 1e-4. So the tone run uses reltol 1e-4 without bypass, at 1.0 to 1.2 CPU-s a period (1.9 at reltol 1e-5 and 0.53 with dc_code's settings).

## Curves

The curves are drawn by `doc/plots.py` from the model's block figures of the run named in each PNG's text chunk.

![Output spectrum at tt](plots/spectrum_tt.png)

![SNDR against input level at tt](plots/sndr_vs_level.png)

![DC transfer on transistors at tt](plots/dc_transfer.png)

![NTF as designed and as built](plots/ntf.png)

![Layout of integrator1_dac](integrator1_dac.png)

## The behavioural model

The model (`model/`) simulates the loop in continuous time, period by period, with the linear part as one state-space system discretised exactly between the clock events. It carries each integrator's measured transfer function (a fit of the trimmed replica's .ac, op-amp included), the summer's measured weights and pole, the comparator preamplifier's pole, each comparator's threshold with its offset, the main DAC's unit currents under DWA, each DAC's measured switching time, the charge that a main DAC unit puts into the virtual grounds at each of its transitions whichever the direction (measured on the extracted core by the model bench's transition run, 2.4e-5 to 4.8e-5 of the full-scale charge per period in `make tone`, and added at each unit transition, where it makes H2), 5 ps rms of clock jitter and the input-referred noise of integrator1. The block figures are simulated at the corner by the model bench itself; the DAC units and the comparators carry one mismatch sample, seed 1 for the sndr row and the sample's own seed for sndr_mismatch.

ngspice has no periodic noise analysis, so the noise is an estimate: the input-referred density of the replica integrator1 (R1, opamp1, the DAC unit copies and the CM sources) from .noise, injected as seeded noise. Noise of integrator2 and of the summing node is shaped by the loop and left out. A second .noise run lists each device's part of the input-referred noise from 10 kHz to 250 kHz, and the bench prints opamp1's own share of it and the SNDR that this share costs on the worst tone, against the tone's in-band error power (the opamp1_noise row). The model does not carry the quantization error that leaks back into a 25 Ohm source through Ru, nor the direct DAC's unit mismatch.

## DWA logic

`rtl/dwa.sv` goes through the stock OpenROAD flow on sky130hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate. The SDC gives the thermometer inputs 2 ns after the rising edge, requires the outputs 1.5 ns before the falling edge, and holds every output for 0.15 ns after the falling edge (retime hold plus clock skew). The loop benches run the logic in ngspice through d_cosim with the slow corner's longest path, 7.28 ns, as its output delay.

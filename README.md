# libctdeltasigma

libctdeltasigma is a continuous-time delta-sigma modulator for SKY130, built as the phase-current ADC of an automotive motor-control chip. It is a second-order loop with a 3-bit flash quantizer, clocked at 32 MS/s for a 250 kHz band (oversampling ratio 64), with a full scale of 1.6 V peak-to-peak differential. It runs from -40 to 125 C on a 1.62 to 1.98 V supply. Every analog block is transistors, and the data-weighted averaging (DWA) logic runs in the loop as RTL through ngspice's d_cosim. This release adds a behavioural model in Python that takes its block figures from simulations at each corner and measures the SNDR, the loop's realised noise transfer function and its DC agreement with the transistors, loop coefficients solved again for the loop as built, the DWA logic through its testbenches and the stock OpenROAD flow, and a datasheet (`doc/datasheet.md`). The first integrator with its main DAC (the core integrator1_dac) is drawn in Magic, and every bench that holds the core simulates its extracted netlist.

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

The loop filter is feed-forward. The input is fed forward to the summing node, so the integrators carry shaped quantization noise and little signal. Both DACs are current-steering and switch on the falling clock edge, half a period after the comparators decide. The direct DAC into the summing node compensates that half-period delay. A V-to-I forces vref across a resistor matched to R1, so the full scale in volts is set by vref and a resistor ratio. Three trim bits switch the integrating capacitors against RC spread, with C = C_nom (0.70 + 0.10 code), and every loop bench picks its code from an .ac of a replica integrator1_dac at its corner.

## Results

The datasheet (`doc/datasheet.md`) lists every row with its minimum, typical and maximum over the corners, and its curves. The main figures are below, from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-23 (CI 2026-12-23a: 74.8 minutes on 8 cores, exit 0; `ctdsm.toml` ended SIGNOFF OPEN with its open items all listed in `signoff/pending`, and `integrator1_dac.toml` SIGNOFF PASS), from `make sndr-spread` of the same day, and from `make tone` of 2026-12-21, which ran the design before its summer, trim and comparator changes of 2026-12-22 and has not been run since. "Model" rows come from the behavioural model, whose block figures the model bench simulates at the same corner in the same run; "extracted" means that the bench holds the drawn core integrator1_dac as its extracted netlist. signoff's own table labels every row of `ctdsm.toml` "on the schematic"; the cell list of each run (`build/signoff/ctdsm/spec/BENCH/*/cells.spice`) shows the core there as extracted by Magic.

| Row | Limit | Figure over the five corners | From |
|---|---|---|---|
| sndr: -6 dBFS, worst of five tones in 45 to 55 kHz, after trim, mismatch seed 1 | at least 64 dB | 66.6 to 68.3 dB (tt 67.4) | model |
| sndr_mismatch: as sndr, each of 20 fixed-seed mismatch samples of the comparators and main DAC units | at least 64 dB | lowest sample 62.64 dB at ss_cold (3 of 20 below 64 dB), 63.45 at tt and 63.53 at ss_hot (1 of 20 each), 64.16 at ff_cold and 64.79 at ff_hot; not met | model |
| sndr over 30 mismatch samples (`make sndr-spread`, not in CI) | 64 dB | the same lowest samples; 1, 3 and 1 of 30 below 64 dB at tt, ss_cold and ss_hot, none at ff_cold and ff_hot | model |
| tone run of 2026-12-21, earlier design: -6 dBFS at 46.875 kHz, two 2048-period records, no mismatch, noise estimate added (`make tone`, not in CI) | 64 dB | 64.7 to 67.9 dB (tt 65.0) | extracted |
| model against that tone run: model less transistors, both without noise | within 1.5 dB plus two sigma of the records' mean | -0.29 to 2.47 dB at four corners; 4.75 dB against 3.23 at ff_cold, open | model and extracted |
| eld_loss: SNDR loss with both DACs 0.1 T later | at most 3 dB | 0.74 to 1.21 dB | model |
| ntf_peak: realised NTF peak of the loop as built | at most 3.5 dB | 2.88 to 3.35 dB | model |
| dr, peak_sndr (stretch, tt) | at least 72 and 68 dB | 80.2 and 70.1 dB | model |
| agreement: model against transistors, mean code at -6 dBFS | at most 0.5 % | 0.05 to 0.22 % | model and extracted |
| dc_code: mean code error at -6 dBFS | at most 1 % | 0.07 to 0.21 % | extracted |
| transfer: mean code error at -0.6, 0 and 0.6 V, tt | at most 1 % | 0.00 to 0.14 % | extracted |
| power: avdd power at -6 dBFS, tt | at most 11 mW | 2.97 mW | extracted |
| pm1, ugf1: opamp1 in its integrator load, chip context (`ctdsm.toml`) | at least 55 deg, 48 MHz | 67.6 to 80.4 deg, 53.9 to 126 MHz | extracted |
| pm1, ugf1, dac_sigma: the core alone (`integrator1_dac.toml`) | at least 55 deg, 48 MHz; at most 0.5 % | 68.5 to 80.9 deg, 52.9 to 124 MHz; 0.273 % | extracted |
| dwa_tb, dwa_reset: failures, checked cycles, unknown outputs | 0, at least 10000, 0 | 0, 12000, 0 | logic |
| dwa_flow: route violations; setup and hold slack, slow and fast, 5 % derate | 0; at least 0 ns | 0; 4.85 and 1.27 ns slow, 10.07 and 0.42 ns fast | logic |
| opamp1_noise: SNDR lost to opamp1's own share of the input noise, worst tone | at most 0.5 dB | 0.030 to 0.045 dB | model |
| comparator_offset (a budget of the plan): sigma of 30 samples at tt | at most 5 mV | 5.42 mV, not met | schematic |

The sndr row is met on the model's own mismatch sample (seed 1) at every corner, but it fails over mismatch samples at tt, ss_cold and ss_hot: row sndr_mismatch, which judges every one of 20 fixed-seed samples of the comparators and main DAC units at each corner, is not met, and stays in `signoff/pending` with its best figure. Over the 30 samples of `make sndr-spread` (`doc/runs/sndr_spread.log`) the lowest reads 63.45 dB at tt (1 of 30 below 64 dB), 62.64 dB at ss_cold (3 of 30) and 63.53 dB at ss_hot (1 of 30); ff_cold (64.16 dB) and ff_hot (64.79 dB) hold on every sample. The comparator offsets (5.42 mV sigma at the middle comparator at tt; 5.65 to 6.30 mV rms over the seven comparators at the five corners, and up to 7.78 mV for one comparator at ff_hot, over the 30 samples) bend the quantizer's transfer, and the harmonics that this puts in the band are held down only by the loop's in-band NTF. In the model, ss_cold's worst sample reaches 64.4 dB only with its offsets halved, which needs about four times the area of the preamp's input pairs, more gate capacitance than the summing node's pole and the direct path's delay can take (`doc/failures.md`). The other open items stand in `signoff/pending` too, which CI prints. The model's own path delays agree with the transistor bench loop_delay within 0.007 T (direct path) and 0.005 T (main path) at every corner (datasheet).

The transistor tone run (`make tone`, `doc/runs/tone.log`) ran on 2026-12-21, before the summer lost its shunt, the trim was centred, the coefficients were solved again and the comparator preamp's current was doubled, and it has not been run on the design as it stands. On that design it reached 64 dB with the noise estimate at every corner and agreed with the model at four; at ff_cold the model stood 4.75 dB above the transistors, whose cause is not found, and that corner stays open in `signoff/pending`. The run found two causes of the shortfall that an earlier review measured: dc_code's loop transient settings (reltol 1e-3 with device bypass), which cost up to 6 dB in a tone record, so the tone run uses reltol 1e-4 without bypass (`make tone-settings`); and a charge that each main DAC unit put into the virtual grounds at both its transitions, which made H2 and which the model now carries (`doc/failures.md`).

In CI 2026-12-23a the slowest loop transient took 3.05 CPU-s a period (674 CPU-s in all) and the slowest model run 478 CPU-s for one corner, block simulations included, both under the load of the whole run. The same loop transient took 1.05 CPU-s a period in CI 2026-12-22a (33.8 minutes, 6 samples a corner), so this run's CPU figures are about three times that run's on the same circuit. The model bench runs 105 times in CI, once at each corner for the sndr row and 20 samples a corner for sndr_mismatch; a sample simulates its own comparators and DAC units (99 CPU-s on average in CI 2026-12-23a, against 398 to 478 CPU-s for a corner's full run) and takes the corner's nominal block runs from the first run that made them. The tone run took 1.0 to 1.2 CPU-s a period on this machine, about 40 CPU-minutes a record. Machines of the same kind differ a lot in speed: the landing run of an earlier release took 3125 s where it took 999 to 1138 s here.

## The drawn core

integrator1_dac holds opamp1, the R1 pair, the four C1 banks, the CM source, and the main DAC's seven units with their retimes. `layout/integrator1_dac.tcl` draws it in Magic with the kit's device generators and explicit wires, and sources `layout/dac_array.tcl` for the DAC array.

- Each DAC unit's sink is split into two halves placed point-symmetrically about the centre of a 7 x 2 array, ringed by 22 dummy sinks on avss. The unit order is a table in the script.
- The opamp1 input pair is an ABBA row with a dummy at each end. R1p and R1n are four segments each, interleaved P N N P P N N P between two dummy strips. The C1 banks' MIM units, 5.83 um square, alternate between the two sides column by column.
- The retimes sit under the substrate-isolation marker with their own dvss taps, so dvss and avss stay apart.
- The op-amp outputs (aop, aon) and the integrator output net (outp, outn) are separate pins, joined at the level above, so that opamp1_loop breaks the loop on the extracted netlist as on the schematic. The virtual grounds (vgp, vgn) are pins too, for the benches' DC paths.

![integrator1_dac](doc/integrator1_dac.png)

The core covers 22,737 um² (budget 30,000 um²) with 1,796 fF of extracted wiring capacitance (CI 2026-12-23a), and it passes Magic's full DRC, the kit's KLayout deck and LVS. Each unit's d and db routes run on past the n switch alike, so that both pass the unit's tail node: with db alone passing it, a transition put the same charge into the virtual grounds whichever its direction, which DWA's signal-dependent count of transitions turned into a second harmonic (`doc/failures.md`). Its own configuration (`signoff/integrator1_dac.toml`) ends SIGNOFF PASS: its benches hold the core alone, fed by bench sources at the values that the bias cell and the next stage give at each corner (`benches/core_bias.inc`, written by `make core-bias` and read against the bias cell in every `ctdsm.toml` run, rows core_bias_v and core_bias_ib), with x1 driving the kit's R12 and R1s into bench virtual grounds. `ctdsm.toml` runs the same rows with the chip's own cells around the core.

## Commands

The main job runs the whole modulator at tt and prints the mean-code error across the input range:

    make transfer

The tests, which `.ci/run` calls:

    make test

`make test` runs the unit tests (pytest) and then `signoff run` on every configuration in `signoff/`: `ctdsm.toml` (kind models, the whole modulator, with the core extracted) and `integrator1_dac.toml` (kind analog, DRC, LVS and extraction of the core with its own rows). `signoff` is the project's sign-off command and must be installed. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Runs too long for CI are make targets whose logs go to `doc/runs/`:

- `make crossed`: the crossed corners of `doc/corners.md`.
- `make dwa-short-delay`: dc_code at ff_cold with the DWA outputs 0.689 ns after the clock edge, the routed logic's shortest path at the fast corner.
- `make dwa-flow`: the DWA's flow on its own.
- `make sndr-spread`: the sndr_mismatch row over 30 fixed-seed samples at every corner, with each comparator's offset in every sample (`doc/runs/sndr_spread.log`).
- `make tone`: the whole loop on transistors with a -6 dBFS tone at 46.875 kHz at every corner, two 2048-period records each, with the model beside it on the same stimulus (`doc/runs/tone.log`).
- `make tone-settings`: one tone record at ff_hot with dc_code's loop transient settings and one with a tighter tolerance, against the tone run's own (`doc/runs/tone_settings.log`).
- `make core-bias`: writes the drawn core's bench sources from the bias cell at every corner.

`make layout` draws the core into build/layout, and `make layout-png` renders `doc/integrator1_dac.png` from it.

The project also needs ngspice with d_cosim and Verilator (for `make dwa`), xschem and Magic with the SKY130 PDK under `PDK_ROOT`, Icarus Verilog and OpenROAD-flow-scripts under `FLOW_HOME` (for the DWA benches), Python 3 with numpy, scipy, matplotlib, pytest and pydsm (the Python port of the Delta-Sigma Toolbox, which builds against libopenblas-dev and serves one test of the model), the KLayout Python module (for the layout picture), and make and a C++ compiler.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written SPICE levels above the cells: `integrator1_dac` (the drawn core) up to `ctdsm` |
| layout/ | Magic script of the drawn core and its picture script |
| rtl/ | `dwa.sv`, built for d_cosim by `make dwa` |
| model/ | behavioural model of the loop and the coefficient solver (`python3 -m model.solve`) |
| flow/ | the DWA's OpenROAD flow script, its configuration and SDC |
| benches/ | ngspice testbenches and their measurement scripts |
| signoff/ | sign-off configurations, the locked limits, the crossed corners, the tone run and the pending list |
| tests/ | unit tests of the project's measurement code, and planted faults |
| doc/ | datasheet and its plot scripts, design review, design failures, crossed corners, recorded runs |

## Ports of ctdsm

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V, op-amps, bias, comparators, ladder, DAC cells |
| dvdd, dvss | supply | clock buffer, retimes, DWA |
| inp, inn | input | 1.6 V peak-to-peak differential, common mode 0.70 +- 0.05 V, from at most 25 Ohm |
| vref | input | 0.400 V, a gate input that draws no current |
| clk | input | 32 MHz, 50 % duty |
| rst_n | input | holds the DWA pointer at 0 while low |
| trim0, trim1, trim2 | input | trim code on dvdd levels, trim0 the LSB, held while converting; chosen at the operating temperature and supply, and again when they move |
| dout0 to dout6 | output | thermometer code, valid 1 ns after the falling clock edge with at most 20 fF on each pin |
| dwa_delay | parameter | DWA output delay in simulation, 7.28 ns by default (the routed logic's slowest path at the slow corner) |

# Crossed corners

The locked corners pair the slow process with low supply and high resistor and capacitor values, and the fast process with high supply and low values. We ran each block's shortest bench once, outside CI, at eight corners that cross those pairings. The configuration is `signoff/crossed/corners.toml`, which adds these corners to `signoff/ctdsm.toml`, so every project and specification row is judged there too. The core integrator1_dac is the extracted netlist in every bench that holds it. Mismatch benches (dac_match, offset, comparator_offset) were not run here, because the specification samples mismatch at tt. `make crossed` runs every bench below at the eight corners; this release's records were made in parts, with the command at the head of each log in `doc/runs/`. These records were made before the summer, trim and comparator changes of 2026-12-22 (the summing-node scale, C_nom and the preamp), and were not run again since.

| Corner | Process | avdd, dvdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ss_hot_rclow | ss | 1.62 V | 125 C | low |
| ff_cold_rchigh | ff | 1.98 V | -40 C | high |
| ff_hot_rchigh | ff | 1.98 V | 125 C | high |
| sf_tt | sf | 1.8 V | 27 C | typical |
| fs_tt | fs | 1.8 V | 27 C | typical |

## What failed

Four rows miss at a crossed corner. Each case is listed in `signoff/pending` and is not mended in this release.
- Bias start-up at ss_cold_rclow. The V-to-I follows the supply on the 10 ms ramp and settles 121.7 us after avdd passes 90 %, against the 5 us row (the 1 us ramp settles in 3.3 us).
- Bias start-up at ff_cold_rchigh. After the 1 us ramp the unit current is still 67 % short of its target at 20 us. The 10 ms ramp starts cleanly.
- headroom at the hot corners. The headroom row is held at ss_cold only, where the plan expected the windows to close first, but at ff_hot_rchigh the comparator margin is -32.5 mV, at ff_hot_lv -16.3 mV, and the DAC sinks sit at -5.4 mV (ss_hot_rclow) and -0.9 mV (ff_hot_lv), all at an input CM of 0.65 V. The DAC compliance rows and the threshold rows still hold at those corners, so the blocks keep working there, but the margin that the row asks for is gone.
- direct_delay at ff_hot_rchigh, 0.5757 T against 0.57. That corner takes trim code 0, where the summing node and preamplifier are slowest relative to the period.

The thresholds bench at ss_cold_rclow did not finish within its 10 minutes, so that corner has no threshold figure. Every other row held at every crossed corner.

## Figures

Blocks, from `doc/runs/crossed_blocks.log` (signoff sim of opamp1_loop, opamp2_loop, vtoi_loop, startup, dac_compliance, clkbuf_duty and dwa_cosim_check at the eight corners, 2026-12-21):

| Corner | opamp1 PM / UGF / CM PM | opamp2 PM / CM PM | V-to-I PM | start-up settle, final error (DAC units and op-amp bias as the only bias loads) | DAC settle, compliance (main, direct) | retime delay |
|---|---|---|---|---|---|---|
| ss_cold_hv | 79.8 deg / 84.2 MHz / 56.1 deg | 73.2 / 59.7 deg | 104.9 deg | 2.83 us, 0.08 % | 0.29 ns, 0.18 / 0.18 V | 0.17 ns |
| ff_hot_lv | 66.2 / 81.9 / 56.7 | 58.4 / 59.8 | 69.9 | 0.93 us, 0.22 % | 0.31 ns, 0.27 / 0.27 V | 0.17 ns |
| ss_cold_rclow | 74.9 / 90.0 / 52.3 | 68.6 / 49.9 | 69.3 | **121.7 us**, 0.15 % | 0.44 ns, 0.19 / 0.19 V | 0.24 ns |
| ss_hot_rclow | 67.0 / 74.5 / 52.2 | 58.9 / 47.0 | 70.8 | 1.25 us, 0.21 % | 0.39 ns, 0.27 / 0.27 V | 0.23 ns |
| ff_cold_rchigh | 79.1 / 96.6 / 57.1 | 72.1 / 63.3 | 82.0 | 20 us, **67.1 %** | 0.22 ns, 0.18 / 0.18 V | 0.13 ns |
| ff_hot_rchigh | 71.3 / 72.3 / 61.3 | 62.5 / 62.9 | 70.1 | 0.55 us, 0.05 % | 0.26 ns, 0.25 / 0.24 V | 0.13 ns |
| sf_tt | 74.9 / 74.8 / 54.4 | 68.0 / 55.4 | 71.5 | 0.94 us, 0.08 % | 0.30 ns, 0.21 / 0.21 V | 0.18 ns |
| fs_tt | 71.2 / 87.2 / 58.1 | 63.5 / 58.9 | 70.3 | 0.97 us, 0.03 % | 0.30 ns, 0.21 / 0.21 V | 0.17 ns |

The clock duty stayed within 49.83 to 50.00 %, and dwa_cosim_check found no DWA or retime failure at any corner.

Trim, from `doc/runs/crossed_trim.log` (the trim search of dc_code at each corner; those runs were stopped once every search had printed, so no loop transient ran at the crossed corners):

| Corner | Code | Residue |
|---|---|---|
| ss_cold_hv | 0 | +4.94 % |
| ff_hot_lv | 5 | -2.07 % |
| ss_cold_rclow | 6 | +0.26 % |
| ss_hot_rclow | 5 | -0.91 % |
| ff_cold_rchigh | 0 | +4.01 % |
| ff_hot_rchigh | 0 | -5.03 % |
| sf_tt | 2 | +1.97 % |
| fs_tt | 2 | +2.78 % |

Every residue is within the 6 % of the trim_residue row, so the trim law stays C = C_nom (0.70 + 0.10 code). Three corners take code 0, where one step is 14 % of C, so the residue there can reach about 7 % in the worst case. The locked corners run with the extracted core take codes 0 (ss_cold, ss_hot) to 6 (ff_cold).

Quantizer, summing node and loop delay, from `doc/runs/crossed_quantizer.log` (signoff sim of summer_check, headroom, loop_delay and thresholds at the eight corners, 2026-12-21):

| Corner | Threshold error | Decision | Ladder CM against summing node | Summing pole | direct / main delay | Smallest margin (CM 0.65, 0.75 V) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.043 LSB | 0.88 ns | 1.1 mV | 0.54 ns | 0.548 / 0.629 T | 85.0, 85.9 mV |
| ff_hot_lv | 0.064 | 0.92 | 2.0 | 0.54 | 0.536 / 0.605 | **-16.3, 0.3** |
| ss_cold_rclow | not finished | | | 0.41 | 0.550 / 0.607 | 69.6, 70.5 |
| ss_hot_rclow | 0.022 | 1.26 | 2.4 | 0.52 | 0.552 / 0.625 | **-5.4, -4.3** |
| ff_cold_rchigh | 0.041 | 0.66 | 0.2 | 0.56 | 0.547 / 0.616 | 88.5, 89.4 |
| ff_hot_rchigh | 0.040 | 0.71 | 1.2 | 0.70 | **0.576** / 0.675 | **-32.5**, 24.9 |
| sf_tt | 0.003 | 0.89 | 3.9 | 0.50 | 0.549 / 0.624 | 50.2, 51.2 |
| fs_tt | 0.021 | 0.93 | 6.2 | 0.57 | 0.549 / 0.617 | 52.2, 53.2 |

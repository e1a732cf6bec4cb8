# libctdeltasigma

libctdeltasigma is a continuous-time delta-sigma modulator for SKY130, built as the phase-current ADC of an automotive motor-control chip. It is a second-order loop with a 3-bit flash quantizer, clocked at 32 MS/s for a 250 kHz band (oversampling ratio 64), with a full scale of 1.6 V peak-to-peak differential. It runs from -40 to 125 C on a 1.62 to 1.98 V supply. This release is the first transistor-level cut of the whole modulator at the typical corner: every analog block is transistors, and the data-weighted averaging (DWA) logic runs in the loop as RTL through ngspice's d_cosim.

## Block diagram

```
 inp/inn --R1--+--------------[integrator1]--x1--R12--[integrator2]--x2--+
               |  dac_main <-- retime <-- dwa <---+                      |
               +-(VG1, CM source)                  |                      |
                                                   |                      |
 inp/inn --Ru--> summing node <--R1s-- x1          |                      |
                  ^    ^<-------R2s--------------------------------------+
                  |    +-- dac_direct <-- retime <--+
                  v                                 |
           7 comparators on a ladder -- thermometer -+--> dout[6:0]
```

The loop filter is feed-forward. The input is fed forward to the summing node, so the integrators carry shaped quantization noise and little signal. Both DACs are current-steering and switch on the falling clock edge, half a period after the comparators decide. The direct DAC into the summing node compensates that half-period delay. A V-to-I forces vref across a resistor matched to R1, so the full scale in volts is set by vref and a resistor ratio. Three trim bits switch the integrating capacitors against RC spread.

## Results

Figures are from the schematic (no layout exists yet). Each names the run that made it.

| Row | Limit | Figure | Run |
|---|---|---|---|
| dc_code: mean code error at -6 dBFS, every corner | at most 1 % | 0.07 to 0.14 % | CI run, 2026-12-20 |
| transfer: mean code error at -0.6, 0 and 0.6 V, tt | at most 1 % | 0 to 0.21 % | CI run, 2026-12-20 |
| power: avdd power at -6 dBFS, tt | at most 11 mW | 2.11 mW (1.5 to 2.9 mW over the corners) | CI run, 2026-12-20 |
| pm1: opamp1 phase margin in its integrator | at least 55 deg | 71.0 to 85.2 deg | CI run, 2026-12-20 |
| ugf1: opamp1 unity-gain frequency in its integrator | at least 48 MHz | 63.3 to 150 MHz | CI run, 2026-12-20 |
| cm_pm1: opamp1 common-mode loop phase margin | at least 45 deg | 50.6 to 59.7 deg | CI run, 2026-12-20 |
| pm2: opamp2 phase margin in its integrator | at least 45 deg | 58.5 to 73.0 deg | CI run, 2026-12-20 |
| cm_pm2: opamp2 common-mode loop phase margin | at least 45 deg | 54.4 to 58.8 deg | CI run, 2026-12-20 |
| vtoi_pm: V-to-I loop phase margin | at least 45 deg | 65.1 to 74.0 deg | CI run, 2026-12-20 |
| startup: reference current settled after avdd ramps of 1 us and 10 ms | at most 5 us | 0.52 to 2.86 us | CI run, 2026-12-20 |
| dac_sigma: main DAC unit mismatch sigma, 30 seeds at tt | at most 0.5 % | 0.23 % | CI run, 2026-12-20 |
| trim_residue: replica integrator UGF against fs/2pi after trim | within 6 % | -4.0 to 4.2 % (codes 0 to 7) | CI run, 2026-12-20 |
| headroom: smallest saturation margin at ss_cold, input CM 0.65 and 0.75 V | at least 50 mV | 85.2 mV | CI run, 2026-12-20 |
| thresholds: comparator threshold error at ss_cold and ss_hot | at most 0.1 LSB | 0.046 LSB | CI run, 2026-12-20 |
| dwa_short_delay: dc_code at ff_cold with a 0.3 ns DWA delay | at most 1 % | 0.14 % | CI run, 2026-12-20 |
| dac_settle: DAC current within 1 % after the falling edge | at most 0.5 ns | 0.24 to 0.45 ns | CI run, 2026-12-20 |
| direct_dac_compliance: direct DAC unit compliance | at most 0.30 V | 0.18 to 0.26 V | CI run, 2026-12-20 |
| loop delay, clock rise to retimed output (printed by dc_code, no row) | budget 0.57 T (17.8 ns) | 16.0 to 16.4 ns (0.52 T) | CI run, 2026-12-20 |
| sndr, eld_loss, ntf_peak, agreement (model rows) | see the specification | not built yet | none |

The mean-code error is resolved to 0.071 % of full scale, one step of the 200-cycle mean, so the readings above are one to three such steps. The trim picks code 0 at ss_hot and code 7 at ff_cold, the ends of its range, with the residue still inside 6 %. A whole-loop transient took 13.1 CPU-min at ss_cold, and the whole CI run 22.5 minutes on 8 cores.

Rows not met yet, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

The main job runs the whole modulator at tt and prints the mean-code error across the input range:

    make transfer

The tests, which `.ci/run` calls:

    make test

`make test` runs the unit tests (pytest) and then `signoff run` on every configuration in `signoff/`. `signoff` is the project's sign-off command and must be installed. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The project also needs ngspice with d_cosim and Verilator (for `make dwa`), xschem with the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy and pytest, and make and a C++ compiler.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | hand-written SPICE levels above the cells, up to `ctdsm` |
| rtl/ | `dwa.sv`, built for d_cosim by `make dwa` |
| benches/ | ngspice testbenches and their measurement scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the project's measurement code |
| doc/ | design review, design failures |

## Ports of ctdsm

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V, op-amps, bias, comparators, ladder, DAC cells |
| dvdd, dvss | supply | clock buffer, retimes, DWA |
| inp, inn | input | 1.6 V peak-to-peak differential, common mode 0.70 +- 0.05 V, from at most 25 Ohm |
| vref | input | 0.400 V, a gate input that draws no current |
| clk | input | 32 MHz, 50 % duty |
| rst_n | input | holds the DWA pointer at 0 while low |
| trim0, trim1, trim2 | input | static trim code on dvdd levels, trim0 the LSB |
| dout0 to dout6 | output | thermometer code, valid 1 ns after the falling clock edge |
| dwa_delay | parameter | DWA clock-to-output delay in simulation, 3 ns by default |

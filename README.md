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
| RESULTS_TABLE |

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

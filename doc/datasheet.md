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

The integrators are active-RC, each on a fully differential two-stage Miller op-amp. The input is fed forward to a passive summing node, so the integrators carry shaped quantization noise and little signal. Both DACs switch on the falling clock edge, half a period after the comparators decide, and a direct DAC into the summing node compensates that half-period delay. The loop coefficients are k0 = 0.39158 (direct DAC), c1 = 0.67231 and c2 = 0.18108, solved by the behavioural model for the loop as built so that the realised noise transfer function peaks below 3.5 dB at every corner. A V-to-I forces vref across a resistor matched to R1, so the full scale in volts is set by vref and a resistor ratio and tracks neither supply nor process.

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply: op-amps, bias, comparators, ladder, DAC cells |
| dvdd, dvss | supply | digital supply: clock buffer, retimes, DWA |
| inp, inn | input | differential input, 1.6 V peak-to-peak full scale, common mode 0.70 +- 0.05 V |
| vref | input | 0.400 V reference, a gate input that draws no current |
| clk | input | 32 MHz clock, 50 % duty |
| rst_n | input | holds the DWA pointer at 0 while low |
| trim0, trim1, trim2 | input | static trim code on dvdd levels, trim0 the LSB |
| dout0 to dout6 | output | thermometer code, valid 1 ns after the falling clock edge; the count of ones is the output code |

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

The trim code sets both integrators' capacitors to C = C_nom (0.70 + 0.10 code). It must bring integrator1's unity-gain frequency closest to fs / 2 pi; every bench picks it from an .ac of a replica integrator at its corner, which chose codes 0 to 6 over the corners. The output code k (0 to 7) stands for (2k - 7)/7 of the 0.8 V differential peak full scale.

## Results

Every row of the specification and of the project, over the five locked corners (tt at 1.8 V and 27 C; ss at 1.62 V with high resistors and capacitors, at -40 and 125 C; ff at 1.98 V with low resistors and capacitors, at -40 and 125 C). "Model" rows come from the behavioural model, whose block figures are simulated at the same corner in the same run. "Extracted" means that the bench holds the drawn core integrator1_dac as its extracted netlist, with the other blocks as schematics.

<!-- results table: written by doc/datasheet_table.py, do not edit by hand -->
<!-- end of results table -->

## Curves

The curves are drawn by `doc/plots.py` from the model's block figures of the run named in each PNG's text chunk.

![Output spectrum at tt](plots/spectrum_tt.png)

![SNDR against input level at tt](plots/sndr_vs_level.png)

![DC transfer on transistors at tt](plots/dc_transfer.png)

![NTF as designed and as built](plots/ntf.png)

![Layout of integrator1_dac](integrator1_dac.png)

## The behavioural model

The model (`model/`) simulates the loop in continuous time, period by period, with the linear part as one state-space system discretised exactly between the clock events. It carries each integrator's measured transfer function (a fit of the trimmed replica's .ac, op-amp included), the summer's measured weights and pole, the comparator preamplifier's pole, each comparator's threshold with its offset, the main DAC's unit currents under DWA, each DAC's measured switching time, 5 ps rms of clock jitter and the input-referred noise of integrator1. The block figures are simulated at the corner by the model bench itself; the DAC units and the comparators carry one mismatch sample (seed 1).

ngspice has no periodic noise analysis, so the noise is an estimate: the input-referred density of the replica integrator1 (R1, opamp1, the DAC unit copies and the CM sources) from .noise, injected as seeded noise. Noise of integrator2 and of the summing node is shaped by the loop and left out. The model does not carry the quantization error that leaks back into a 25 Ohm source through Ru, nor the direct DAC's unit mismatch.

## DWA logic

`rtl/dwa.sv` goes through the stock OpenROAD flow on sky130hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate. The SDC gives the thermometer inputs 2 ns after the rising edge, requires the outputs 1.5 ns before the falling edge, and holds every output for 0.15 ns after the falling edge (retime hold plus clock skew). The loop benches run the logic in ngspice through d_cosim with the slow corner's longest path, 7.28 ns, as its output delay.

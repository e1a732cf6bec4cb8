# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the design.

## Bias and V-to-I
- **V-to-I out of headroom at ss_cold.** An NMOS follower under the PMOS master diode needed Vsg + 0.4 V + Vds, more than 1.62 V, and vr sat at 0.27 V. The error amplifier now drives vbp directly and the master copy feeds R_ref.
- **Start-up relaxation oscillation on the 1 us ramp.** The kick pulled vbp hard, vr overshot to 0.93 V and the amplifier, whose tail hangs on vbp, switched itself off, while about 25 pF of unit gates on vbn held the detector released. A weak kick device (0.42/2) and a trickle tail (0.42/20) fixed it.
- **V-to-I systematic offset of 0.77 % of I_ref at ff_hot.** The first stage's outputs sat apart. Mirror load 2/4 and second stage 26/4 bring it to 0.025 %.
- **PMOS unit at the edge of saturation at ff_hot** (Vdsat 0.31 V at Vsd 0.29 V). The vbpc replica drop was raised to 3.5 R1 (0.4 V).
- **Start-up transient disagreed with .op by 1.5 % at ff_hot.** Trapezoidal integration rang on the unit current. The startup bench uses Gear integration.

## Op-amps
- **opamp1 output CM 48 mV low.** The load-to-diode ratio did not match the CMFB tail split. Ratio 2.5 fixed it.
- **Op-amp DC gain of 39 dB.** The L = 0.5 input pair and the 9.28 k summer load limited it. Pair 150/1.5, second stage 80/0.3 at nine times the diode, and load degeneration give 58 dB at tt.
- **CMFB pair in triode at ff_hot.** More load degeneration raised the CMFB node. Degeneration was held at 3.75 k, which leaves opamp1's thermal noise above its 10 nV/rtHz budget.
- **Loop benches moved VG1 by 70 mV across the resistor corners.** A fixed 20 uA DAC stand-in did not track I_u. The benches use cascoded NMOS unit copies instead.

## Whole modulator
- **Trim replica read a unity-gain frequency four times low.** Its seven DAC units had both steering switches on, which shorted the two virtual grounds through the switches. The replica now carries three units on each side, with one switch on in each.
- **Trim code lost across the reset.** ngspice keeps vectors in the current plot, which the reset replaces. The code is carried across as a control variable.
- **Loop transient far over its CPU budget.** The first deck took 4.5 CPU-min for 0.3 us: the step limit followed a 0.1 ns print step, XSPICE cut trtol to 1, and the sparse solver factored 4,800 equations. The deck now uses a 1 ns step limit, KLU, trtol 7 and reltol 1e-3 for the transient.

## Quantizer and clock
- **Ladder CM 23 mV low.** The W=72 PMOS top source (nf=1) fell in another model bin than the W=8 unit. Every scaled source and sink now uses fingers of the unit width.
- **Timestep too small at the comparator's reset edge** with an ideal 0.1 ns ckb pulse. The comparators are driven through the clock buffer's inverters.
- **Threshold errors up to 1.3 LSB, outer comparators never tripped.** With bare StrongARM latches on the summing node, the channel charge of seven input pairs at tail turn-on kicked the 2.2 kOhm node by about 30 % of its signal. An always-on preamplifier now sits in front of each latch.
- **Outer thresholds 0.38 LSB off.** Pairing sump against sumn and refp against refn drove each weak-inversion pair with up to 216 mV, which saturated it. Each pair now takes one signal and one reference (sump with refp, sumn with refn), so it sits near balance at its own trip point.
- **Latch decisions of 9.7 ns at ss_cold** with L = 0.5. The latch went back to L = 0.15 with wider devices.
- **Preamp pair with 85 mV of drain-source voltage at ff_hot** under a PMOS cascode at 0.35 V input CM. The cascode was removed.
- **1 mV decisions inverted at ff_hot.** The StrongARM tail kick on the 65 fF preamp outputs exceeded the signal. A 60 fF MIM on each output, with the loads cut to 24 kOhm and the tail raised to 3 I_u, keeps the time constant and swamps the kick.
- **Summing-node pole of 1.03 ns at ss_hot** with W=30 inputs. Inputs of W=26 L=0.8 give 0.91 ns.
- **Comparator offset of 8.7 mV sigma** against the plan's 5 mV. The latch's input pair was lvt, which at the preamp's 0.31 V output CM has about 1 V of overdrive, so the latch's first phase had a gain near 1 and the mismatch of its cross-coupled PMOS reached the input divided only by the preamp's gain of 1.7. The latch pair is now regular Vt, its tail W = 8 so that it still decides within 2 ns at ss_cold (1.94 ns), and the kick-cancelling MIMs are 1.55 um square. comparator_offset gives 6.37 mV sigma over its 30 samples at tt (CI 2026-12-21b).
- **A half-unit preamp bias leg cost direct delay.** The comparator draws 60.07 uA at tt against the plan's 60 uA, most of it the preamp tails (9 I_u) and their reference leg (I_u). A reference leg of half a unit, with the mirror's finger width kept so that the tails stay at 4.5 I_u, gave 56.87 uA, but direct_delay_t at ss_hot rose from 0.5673 to 0.5693 T against 0.57 T (loop_delay hand runs of 2026-12-21). The bias node then has half its transconductance, so it recovers more slowly from the kick of the tails' drains. A 30 x 30 um MIM on that node took back only half of the rise (0.5684 T). The leg stays a full unit, and the current stays open against the plan.
- **Regular-Vt preamp pairs left the tails out of saturation.** The preamp's four lvt input devices now set most of the offset (about 3 mV of Vt mismatch each). Regular Vt would halve that, but with the summing node at 0.47 to 0.56 V the tails were 52 to 65 mV short of saturation at ss_cold (headroom, hand run of 2026-12-21), so the pairs stay lvt. Larger summing-side devices load the summing node, and larger reference-side devices load the preamp outputs. Either costs direct delay, which stands at 0.567 T at ss_hot against 0.57 T (CI 2026-12-21b).


## Loop delay
- **The latch saw the direct DAC path at 0.611 T at tt and 0.647 T at ss_hot** (loop_delay on the first cut), against the 0.57 T budget. The preamplifier's 24 kOhm loads with their 60 fF MIM capacitors lagged the summing node by up to 3 ns. The loads are now 12 kOhm with no capacitor and 4.5 I_u of tail current, and the input pairs are L = 0.5, which also brings the summing-node pole from 0.91 to 0.68 ns at ss_hot. direct_delay_t is 0.537 to 0.564 T.
- **Outer thresholds 0.5 LSB off at ff_hot once the preamp capacitors were removed.** The latch tail's common-mode kick reached the shared summing node through the unloaded preamp outputs. A 7 fF MIM from each preamp output to ckb cancels the kick (0.064 LSB, as in the first cut), at a cost of about 0.005 T of direct delay.
- **A larger comparator input pair for offset cost the delay row.** With the first cut's L = 0.8 pair, direct_delay_t was 0.575 T at ss_hot, so the pair stays at L = 0.5 and the comparator offset (8.7 mV sigma against the plan's 5 mV) is left to the model.
- **loop_delay's subtraction drifted by 13 mV.** The latch's kick at the rising edge after the step differed between the runs. The bench's clock stops low after the falling edge that takes the step.

## DACs, retimes and DWA
- **vlnggen wrote a hidden library.** It names the library from a .v argument only. The make rule links build/dwa/dwa.v to rtl/dwa.sv.
- **Verilator -Wall stopped on an unused mask bit.** The selection mask is 7 bits wide.
- **A failed vlnggen build passed.** `ngspice -b` exits 0 either way, so the make rule checks that the library exists.
- **Retime bench did not finish in 5 minutes.** A 5 ps print step also capped the time step. The step limit is 0.1 ns.
- **False DAC current failures.** Trapezoidal ringing through the bench's ideal output sources, and a check against the nominal 5.714 uA where the resistor corner gives 5.22 uA at ss_cold. The bench uses Gear integration and judges against the unit current measured in the same run.
- **Direct DAC unit 2.5 % high.** Without a cascode its drain sat at 0.52 V, not 0.2 V, so the sink was trimmed to W=19.5. It was later replaced by the cascoded unit below.
- **Direct DAC compliance of 0.31 V at four corners** against 0.30 V, with an uncascoded sink. A wider and longer sink and a self-cascode did not help. The direct unit now uses the main unit's cascode on vbnc, which gives 0.18 to 0.27 V and makes the two units equal.
- **DAC current settled in 0.72 ns at ss_hot** against 0.5 ns. The switch turning off kicked the tail node down by about 25 mV, and the gate's falling edge coupled through the switch overlap capacitance. A MIM capacitor on the tail node made it worse. A cascode with two fingers (half the drain area), lvt switches of W=2, and lvt pull-downs with wider pull-ups in the retime's slave and output stages give 0.24 to 0.45 ns. The retime's clock inputs were left unchanged so that the clock buffer's load holds.

## Drawn core
- **opamp1_loop on the core found the op-amp at a rail** (-1.16 V differential). The retimes are latches with no defined DC state, and the nodesets meant to pick one were lost when the operating point fell back to gmin stepping, which put all seven units on one side. The loop bench now leaves the core's retimes unpowered, so every unit switch is off, and loads each virtual ground with 3.5 I_u from copies of the NMOS unit. The trim replica does the same.
- **Segmented R1 read 4.2 % high on the extracted core.** Each drawn segment carries the model's head resistance (about 221 Ohm at 1.41 um), which a single schematic device of the summed length has only once. The schematics now list R1, R_ref, R3, R4, R7 and R8 as the drawn series segments, with lengths (20.503, 20.473 and 19.081 um) that keep the first cut's resistances.
- **Common-mode phase margin of opamp1 fell from 48 to 37 degrees at ff_cold once extracted.** About 32 fF of wiring on the CM sense node cms, and less on cmc, cmd, ctail and the tail, added phase lag that the 5 x 5 um sense bypass capacitors could not swamp. XC3 and XC4 are now 11 x 11 um, which gives 49.8 to 59.1 degrees on the extracted core.
- **startup lost its reference current** when R_ref moved to the generator-width resistor, because the bench read the body current at @r.xbias.xr1.rbody and the resistor now sits one level down inside the kit's width subcircuit. The bench reads @r.xbias.xr1.x0.rbody.
- **Latch-up rule in the middle of the DAC sink array.** Magic flagged N diffusion more than 15 um from a tap. A substrate tap line runs between the two sink columns, joined on local interconnect under the vbn mesh.
- **CMFB capacitors of 11 um did not fit where the 5 um ones sat.** They ran into the avdd riser and the straps to the DAC array, and broke MIM spacing rules. The caps moved to the gap between the upper tap rows over bare substrate, the avdd riser moved to metal2, and the channel to the DAC array widened by 1.5 um.
- **The core's own configuration judged none of its rows.** Its benches held the schematic bias cell, integrator2 and summer around the core, and kind analog judges a row only when every cell of its bench is drawn, so pm1, ugf1, dac_sigma and the two operating-point rows stood in `signoff/pending`. The core's benches now hold the core alone (`benches/core_loop.sp`, `benches/dac_match.sp`): its bias voltages, opamp1's bias current and the two common modes that x1's resistors see come from bench sources at the values that the bias cell and the next stage give at each corner (`benches/core_bias.inc`, written by `make core-bias`), and x1 drives the kit's R12 and R1s into bench virtual grounds. ctdsm's opamp1_loop reads the table against the bias cell at every corner (rows core_bias_v and core_bias_ib). The core's configuration ends SIGNOFF PASS, and pm1 and ugf1 read within 0.6 deg and 0.6 MHz of the chip-context bench at tt and ss_hot (hand runs of 2026-12-21).

## Behavioural model and loop coefficients
- **The trim replica read integrator1's DC gain as 3.** Integrator2 in the open-loop replica has no DC path, so x2 carried the whole DC gain of opamp2, and through the shared 25 Ohm input pins the summer fed it back into integrator1's input below 100 kHz. The trim search only looks at 1 to 40 MHz and is not affected. The model's integrator run chooses the trim code the same way, then feeds the summer from the source through its own 25 Ohm, with 100 MOhm across integrator2.
- **With the kit's mismatch on, the replica's integrators sat at a rail and one run died.** opamp2's offset drove the open-loop x2 to a rail (x2/x1 flat at 0.08), and at ss_hot the sample failed BSIM's parameter check (Pclm negative in a bias device). The integrators and the timing run are simulated without mismatch. The DAC units and the comparators carry the model's mismatch sample.
- **The model's loop was dead (SNDR 19 dB).** The integrator fit returned its gain short by the frequency scale of 2 pi 10 MHz. The fit now evaluates the zeros, poles and gain that it returns against the measured response, and fails above a log error of 0.05.
- **The timing run saw no DAC step.** The retimes start in whatever state the operating point leaves, and with mismatch a unit started on the side that it was to step to. The clock now starts high and its first falling edge sets every retime before the step.
- **The realised NTF peaked at 3.7 to 4.8 dB with the first-cut coefficients** (model at every corner), above the 3.5 dB row, because the op-amps' lags and the summing node and preamp poles add to the loop delay. The coefficients were solved again for the loop as built (`python3 -m model.solve`, doc/runs/coefficients.log), with each corner keeping its measured deviation of the summer weights. A set solved for a nominal peak of 1.45 left 0.03 dB of margin at ss_cold and ff_cold. The circuit takes the set for 1.42 (k0 0.39158, c1 0.67231, c2 0.18108), which the model puts at 2.80 to 3.36 dB on the changed circuit, at a cost of about 1.2 dB of SNDR. The summer's resistors, the ladder's CM replica and the direct DAC units (W = 21.96) carry it.
- **The comparator offsets cost 4.6 to 5.8 dB of SNDR** (CI run of 2026-12-21, 60.1 to 63.4 dB). The model's mismatch sample had offsets of up to 15 mV, a fifth of the 72 mV threshold spacing at the summing node. The error is not noise but in-band harmonics (the 4th at -60 dBc for a 55 kHz tone at ss_hot), which the loop suppresses only by its in-band NTF of about -41 dB at 200 kHz. With the mended comparator (6.37 mV sigma) the model gives 66.8 to 69.1 dB on its own sample (CI 2026-12-21b), and 62.0 to 67.0 dB at ss_hot (11 of 30 below 64 dB) and 64.1 to 69.4 dB at tt with the offsets of the 30 comparator_offset samples in its place (`make offset-spread`).
- **The model's loop was unstable at ss_cold once integrator2 was fitted from the DAC run.** That response has one real pole above the band, and the fit's second pole ran off to 3e30 rad/s with a gain to match, which no discretisation survives. A fitted pole more than a thousand times above the band is now dropped into the gain.
- **agreement compared trim codes 3 and 2 at tt.** The trim search starts from a run at the default code 3, and the bench had already set the loop's code before the model's integrator run. The model's blocks now start from the defaults, and they run before the loop, so that a mismatch of codes stops the bench before its 9-minute transient.
- **The planted summer fault (R1SP at R2SP's length) was not caught as a failure in CI.** The model bench stopped on its integrator2 fit, so ntf_peak had no value rather than a failing one. With the summer unbalanced, about 12 mV stood across x1 of the open-loop replica, and integrator2's only DC path, 100 MOhm against R12, gave that a gain of about 2,500 and railed opamp2. x2 then followed x1 through the passive network (x2/x1 flat at 0.44). An inductor path of R12's size now holds integrator2's DC gain near 1, the fit checks the phase at the bottom of its band and names the block that does not integrate, and under the fault the model reads ntf_peak 6.29 dB at tt (hand run of 2026-12-21). A second circuit fault that the model reads through the summer block run, the direct DAC's sink drawn at the main unit's width, stands beside it.
- **thresholds at ss_cold ran past its 10 minutes** in the CI run, where the machine was shared with other simulations. It took about 4 minutes alone. Its limit is now 25 minutes.

## Transistor tone run
- **Tone records read up to 6 dB low with the loop transient's own settings.** With reltol 1e-3 and device bypass, the settings of dc_code's loop transient, a 2048-period record at ff_hot read 61.7 dB, with H3 at -64.1 and H5 at -65.7 dBc and an in-band floor about 7 dB above that of the records at reltol 1e-4 (`make tone-settings`, `doc/runs/tone_settings.log`). The same stimulus at reltol 1e-4 without bypass read 68.0 and 66.9 dB over two records, with H3 near -76 dBc, against the model's 67.2 dB (`make tone`, `doc/runs/tone.log`), and one record at reltol 1e-5 without bypass read 67.1 dB with H3 at -76.3 dBc (`make tone-settings`). Bypass skips the re-evaluation of devices whose terminals moved less than the tolerance, and in a tone record those small errors add up into harmonics and an in-band floor that a DC mean code does not show. The tone run now uses reltol 1e-4 without bypass, at about twice the CPU time (1.0 to 1.2 CPU-s a period, under the load of the whole make tone run). dc_code keeps its settings for the DC mean code, which its deck records as unchanged without bypass at ss_cold.
- **H2 from the main DAC units' transitions.** On the extracted core a unit put about 0.07 fC more into the p side at each transition, whichever its direction (5.6e-5 to 7.1e-5 of the full-scale charge per period at ff_hot, ss_hot and tt; against 0.6e-5 on the schematic core at ff_hot), where a unit whose transitions mirror each other puts in none. db's route to the n switch ran past the unit's tail node (0.094 fF to it, against less than 0.04 fF for d). The likely path: each edge of db pushes charge into the tail, which the switch that is on afterwards settles from its own virtual ground, the p side at a rising transition and the n side, the other way, at a falling one. With DWA the number of units that change at an edge follows the signal, so the charge, which the loop passes on unshaped, made H2: the model on the ff_hot block figures with 4.7e-5 of it gives H2 at -77 dBc against -93 dBc without (hand run). On the schematic core 3 fF more on db moved the charge by -0.09 fC and 3 fF more on d by +0.09 fC (hand runs of the transition bench). d's route now runs on past the n switch as db's does (0.074 fF to the tail), and the charge fell to 3.8e-5 to 4.0e-5 at the same corners. The model bench measures it at every corner (model_transitions) and the model adds it at each unit transition, so that the model's H2 follows the transistors' (`make tone`: -77.9, -77.3 and -78.4 dBc against -78.7, -73.8 and -76.6 dBc at tt, ss_hot and ff_hot).

## SNDR over mismatch
- **The sndr row held on one mismatch sample and missed on others.** With 10 fixed-seed samples of the comparators and the main DAC units at every corner (row sndr_mismatch run with 10 samples, hand run of `signoff sim` on 2026-12-22), the first design read 63.5 dB at tt, 63.5 at ss_cold, 61.6 at ss_hot (5 of 10 below 64 dB), 63.8 at ff_cold and 61.9 at ff_hot. ss_hot sat on trim code 0 with integrator1 4.9 % slow, and the comparator offsets (6.6 mV rms over all seven comparators at tt, against a 73 mV threshold spacing at the summing node) put the tone's harmonics in the band, where the NTF's in-band suppression did not hold them down. Three changes, each recorded in a run of the row, brought it to 64.43 dB at worst over 10 samples, but not over 30 (next entry):
  1. The summer lost its 15.3 kOhm shunt, and Ru, R1s and R2s now take the node's whole conductance (2.245 kOhm a side, so the node pole stays near 0.9 ns at ss_hot). The node scale, and with it the LSB against the comparator offset, rose by 1.42, with the direct DAC units, the CM sinks and the ladder spacing scaled to match. C_nom fell to 0.94 of its value (MIM units of 5.83 um), which puts ss_hot on code 0 with +0.3 % residue where it sat 4.9 % slow. The coefficients were solved again for the most in-band suppression at the worst corner with every realised peak 0.15 dB under 3.5 dB. The row then read 63.2 dB at ss_cold and 64.0 to 65.3 dB elsewhere, and two ff_hot samples had no comparator offset (the entry on offsets that the bench could not measure).
  2. The comparator preamp runs its tails at twice the current into 8.6 kOhm loads, with a bleed of 2.5 I_u on each output so that the output CM stays near 0.31 V. Its gain rises from about 1.7 to 2.4 (twice the input pairs' gm on 0.70 of the load), which divides the latch's share of the offset, and the offset fell to 5.2 mV rms at tt over 10 samples (comparator_offset, hand run). Each comparator draws about 110 uA at tt where it drew 60 uA. The coefficients were solved again for the changed preamp and summing-node poles, and over 10 samples the row read 64.43 dB at worst (ss_cold, sample 2) and 65.1 dB or more at the other corners.
- **Thirty samples still miss at tt, ss_cold and ss_hot.** Over 30 fixed-seed samples at every corner (`make sndr-spread` of 2026-12-23) the row reads 63.45 dB at tt (1 of 30 below 64 dB), 62.64 dB at ss_cold (3 of 30) and 63.53 dB at ss_hot (1 of 30); ff_cold (64.16) and ff_hot (64.79) hold. Seed 15 is the worst at every corner: its comparators sit up to 15 mV from their taps. Hand runs of 2026-12-23 on seeds 1 to 10 at tt, rms offset over the seven comparators:
  - as built, 5.21 mV; with the latch's devices at 16 times their area, 4.57 mV; with the preamp's input pairs at 16 times theirs, 2.62 mV. The input pairs set most of it, the latch about 2.5 mV.
  - In the model, ss_cold's sample 15 reads 63.35, 63.64, 64.24 and 64.40 dB with its offsets scaled by 0.8, 0.7, 0.6 and 0.5, and 65.91 dB with none. The row needs about half the offset: about four times the input pairs' area.
  - Each comparator puts 25 fF on each summing node at ss_hot, half its input devices' gate capacitance, since the pair's source follows the gate by half. Input pairs of W 52 (twice the area) take the node pole from 0.92 to 1.26 ns at ss_hot against 1 ns, and pairs of L 1 to 1.43 ns.
  - Third attempt, left out: the ladder-side devices alone at four times the area (W 52, L 1), which do not load the summing node (node pole 0.886 ns, direct delay 0.5634 T at ss_hot). At L 1 they carry half the current of the L 0.5 summing-node devices at the same gate voltage, so each pair splits 2 to 1 and its balance moves with the pair's own common mode, which differs by up to 0.31 V between the two pairs of an outer comparator: comparators 0 and 6 took mean offsets of -5.9 and +9.0 mV, the rms offset rose to 6.47 mV and the threshold error to 0.087 LSB at ss_cold (0.031 before). Ladder-side devices of W 26 and W 52 at L 2 split 8 to 1 and 4 to 1, cut the preamp's gain from 1.85 to 0.85 and 1.33 at ss_hot, and raised the offset (8.94 mV sigma over 30 seeds for W 26).
  The row stays open in `signoff/pending` with its best figure.
- **Comparator offsets that the bench could not measure at ff_hot.** In 2 of 10 samples one comparator decided differently at the same input on consecutive periods, within about 0.5 mV of its threshold, so the offset bench's check at 0.3 mV either side failed and the sample had no value. The latch's internal nodes kept about 20 uV of the previous decision through the reset, which the preamp's gain of 1.7 left at the input. With the preamp's gain of 2.4 every offset of 20 samples at tt and ff_hot was measured (hand runs).
- **Integrator1's fit failed at ss_hot once R1s and R2s were lower** (worst log error 0.052 against 0.05). Below about 200 kHz the open-loop replica's x2, which integrates without the loop around it, drives x1 through the summer, and the lower resistors made that coupling 1.4 times stronger. The fit now starts at 200 kHz. On the same runs its leak pole moved by 1.4 % at ss_cold and 0.8 % at ff_cold.
- **Summer CM sink out of saturation** (48.4 mV against the headroom row's 50 mV at ss_cold) with its cascode at a third of the sink's width, chosen to keep the cascode's drain off the summing node. At half the sink's width the margin is 62.5 mV and the node pole 0.88 ns at ss_hot.
- **A bleed biased from vbn carried 65 % of its current at ss_cold.** vbn is set for the L = 10 DAC units, and an L = 2 bleed at the same gate voltage loses to short-channel effects. The bleeds now take their gate from a diode of their own length fed with half a unit.
- **Direct delay of 0.579 T at ss_hot with bleeds of 4.5 I_u** (W = 18) and the first cut's 12 kOhm loads. The bleeds' drains slowed the preamp from 0.52 to 0.77 ns. Loads of 8.6 kOhm with bleeds of 2.5 I_u give 0.569 T.

# gotrim-wideband-gain design failures

Each entry gives what failed, its cause and the fix. All were seen in ngspice 45 on schematic netlists.

## 1. Core and bias

**Drain reference of the plan could not be built.** The plan held MB's drain at VDR, a replica of M1's drain voltage, with a cascoded diode. VDR lies above VBN, so the diode's cascode would need its drain below its source, and a cascode gate for VDR sits above the supply at ss, 1.62 V, −40 °C. Fix: M1, MB, MB2 and the sensor replicas each sit under an nfet cascode driven from one VCAS, in a low-voltage cascode arrangement, so every reference device sees M1's drain voltage by construction. The core's port VDR became VCAS.

**Sensor bias waited on the input coupling capacitor.** With M1's gate biased from VBN through the bias resistor, each code step at VBN had to recharge the 1 nF at IN. Fix: MB2, a second cascoded diode fed from the core's pfet mirror, biases M1's gate, and VBN drives gates only.

**Fixed VCAS put MB in triode.** A VCAS held at 1.05 V left MB and the replicas at 0.11 to 0.22 V of drain voltage at high codes, so gm fell and the sensor never tripped. Fix: VCAS is made from a weak diode (MV) fed by a copy of IB, so it tracks VBN and holds MB and M1 at about 0.29 V.

**M1's gate bias slewed after each code step at ss.** With one unit in MB2 and its pfet source, IN settled only slowly after the logic's last code step, and `cal` at ss read IN still 1.06% away from its operating point when power was taken. Fix: four units in MB2, its cascode and its pfet source (same current density), which bring the drift to 0.04%.

**res_high_po ignores m.** The kit's res_high_po subcircuits take `mult` only into their mismatch term. Rs2 drawn as one segment with m = 8 simulated as one segment. Fix: parallel resistors are separate instances (Rs2 is ten segments, R_sense two).

**Multi-finger nrd and nrs.** Taking nrd and nrs per finger instead of per total width added source resistance, and M1 carried only 0.66 of its mirror's current. Fix: 0.29/W of the whole device, as in the kit's template.

**Short pfet mirrors.** pfet_01v8 at L = 0.15 µm gave 6 to 11% mirror error at ss and ff, since the master's drain swings from 0.52 to 1.24 V. Fix: L = 0.25 µm, at a cost of about 0.3 GHz of bandwidth.

**False operating point with an ideal bias current.** At ff, an ideal current into VBN converged to VBN = 2343 V. Fix: only in block-level benches, a soft compliance on the ideal source. The DAC bounds VBN in the whole circuit.

**Cf1's plate left out, S11 near its limit.** The kit's MIM model has no bottom-plate capacitance, and Cf1 as 196 single-layer units carries about 2.2 pF of metal3 to substrate on S2, more than Cs2. With the old sizes S11 at ff_high_rc was −8.16 dB before the plate. Fix: Cf1 is 70 cap_mim_m3_2 units stacked on 70 cap_mim_m3_1 units (255 pF), its plate is carried as a 0.875 pF estimate on S2 and is all of Cs2 (no MIM of its own), and Rf1 is 1.6 µm long (165 Ω). S11 is then −9.9 dB at ff_high_rc.

**VCASP cascode sink in triode.** MCN2, the nfet cascode under the VCASP diode, had 71 mV of Vds against 125 mV of Vdsat at ss, 1.62 V, −40 °C. The pfet stack needs VCASP near 0.2 V there, and an nfet cascode under it needs about 0.35 V, so no sizing of one weak diode closes. Fix: MCN2 is removed, MN2 sinks VCASP directly, and VCASP comes from a self-biased pair (MPVA in triode over MPVB at MPC1's density), whose Vsd tracks the pfet sources' Vdsat over corner and code.

**VCAS rose with current and crushed MPC4.** The weak diode MV gave VCAS of 1.32 V at ff, 1.62 V, code 30, which left MPC4 (the cascode feeding VCAS) 322 mV into triode and M1 190 mV above Vdsat. Fix: VCAS comes from a self-biased pair (MVA in triode under MVB at MC1's density), and MP4 feeds VCAS without a cascode, since the stack MP4, MPC4 and VCAS needs 1.69 V there.

**Mirror ratio moved with supply.** MCN1's drain is GP, 0.4 V at 1.62 V and 1.0 V at 1.98 V, while MCB's drain is VBN. DIBL of the 0.15 µm cascodes put MN1 and MB at different Vds, and M1 carried 0.948 of ten times MB's current at ff_cold_low_vdd. Fix: MCB and MCN1 at 12/0.2 µm, and the pfet sources at half density (128 µm a unit), which lifts GP by about 50 mV and gives MCN1 its headroom at ss_low_rc. The ratio is 0.979 to 1.015 over the five corners and seven crossings.

**Bias cascodes at L 0.3 µm shifted the code.** MCB and MCN1 at 8/0.3 µm held the mirror but put MB's drain below M1's, so VBN rose against VB2, the replicas read high and ff_cold_low_vdd settled at 11.16 dB. At 16/0.3 µm MCN1 lost its headroom at ss_low_rc (−56 mV), since the longer device has the lower threshold. Fix: 12/0.2 µm.

**Lower VCAS pushed the code up.** Widening MVA lowered M1's Vds but also the replicas', whose gm then read low: tt settled at code 18 instead of 10. Fix: MVA stays 2/0.15 µm.

**Decoupling VB2 raised the noise figure.** A 17 pF MOS capacitor on VB2 took the noise figure at 500 MHz from 9.46 to 9.54 dB at tt, while those on VCAS, VBN, GP and VCASP had taken it from 9.99 to 9.46 dB. Fix: VB2 is left without one.

**Calibrated S21 settled low once kickback was gone.** The comparator's kickback had pushed each search 1 to 2 codes up, and the trip had been set with it; with the preamplifier the search sits at the sensor's static trip and S21 settled at 11.5 to 12.0 dB. Fix: a sixth of a tap unit (six units in parallel) added to the TAP string raises the trip by 25/24 in the same resistor unit as the gate step, so it tracks over corners; S21 settles at 11.8 to 12.2 dB on the schematic.

**Cf1 of 60 upper-MIM units failed S11 at 10 MHz.** Moved to cap_mim_m3_2 so that its metal4 plate lies farther from the substrate, Cf1 of 60 units (108 pF) left S11 at 10 MHz at −7.92 dB at tt and −6.95 dB at ff_low_vdd on the schematic, since its reactance there (147 Ω) rivals Rf1. Fix: 100 units (180 pF), −10.4 dB at ff_low_vdd. The plate grows with the array (1.26 pF on the extracted core), so Cs2 is 1.5 pF at tt to stay above it.

**A start-up device from GP to VCAS locked the bias off.** With VBN floating high in the off state, an nfet from GP to VCAS (gate VBN) was added to pull the pfet gates down. At 4/0.15 µm it tied GP and VCAS together at about 0.7 V at ss, where MB's cascode could not pull VBN down, and the supply ramp ended with the core off (0.8 mA). Fix: one start-up nfet from VDD to VCAS only (MSU, gate VBN), which VBN turns off once VCAS stands 0.25 to 0.42 V above it.

**The first start-up device was slow at ss.** MSU at 1/0.5 µm lifted VCAS only to about 0.7 V at ss, −40 °C, where MCN1 barely conducts, and the bias took 0.82 µs after the supply reached 1.62 V. Fix: 4/0.15 µm, 0.32 µs at ss on the extracted core.

**Extracted D1 capacitance took S11 at ff_high_rc to −8.15 dB.** The drawn core adds about 80 fF at D1, mostly MPC1's own drain, and S11 near 1 GHz moves about 0.8 dB per 100 fF. Smaller Cs2 helped little (−8.42 dB at 1.0 pF). Fix: Rf1 1.4 µm long (about 150 Ω at tt) and RB 7.2 µm (about 470 Ω), which bring S11 to −9.07 dB at ff_high_rc; the calibrated S21 fell by 0.3 dB with them and was recentred by the tap string (see section 2).

## 2. DAC and sensor

**Series pfet switches stayed off.** With Vsg equal to VBN, below |Vth| at ss, the DAC's series switches never conducted. Fix: each bit steers its unit through a cascode to IB or to a dump, by driving the cascode gate to its bias or to VDD.

**pfet threshold at long L.** |Vth| of pfet_01v8 is 1.0 to 1.26 V at L ≥ 0.35 µm, which left the sensor's first pfet loads without headroom. Fix: L = 0.15 µm pfets in the sensor.

**Replica cascode headroom.** Replicas of two units each left the B-side cascode without headroom at ss, 1.62 V, code 31. Fix: each replica at MB's current density, one unit each in the first cut (see the next note for four).

**Replica mismatch lost the yield.** With one unit in each replica, 28 of 30 mismatch samples at ss, 1.62 V, −40 °C calibrated inside 11 to 13 dB (sigma 0.42 dB): the pair's Vth mismatch moved the trip by more than an LSB. Fix: four units in each replica at the same current density, with the pfet loads, the common-gate device and R_sense scaled by four, and R_sense's length retrimmed to 8.7 µm. The same run then gave 30 of 30 (sigma 0.27 dB).

**Divider current into VBN.** A degenerated pfet string source with plain nfet mirrors put 4.8 µA into VBN. Fix: cascoded mirrors and a cascoded string source bring it to 0.1 to 0.5 µA.

**IDIV switch could not pass.** A series nfet switch on IDIV could not conduct at ss with the pin near 1.0 V. Fix: a pull-down turns the sensor off.

**DAC span too narrow for mismatch at ff_low_vdd.** With IB = 10 µA·(12 + code), ff_low_vdd settled at code 29, and 14 of 30 mismatch samples there reached code 31. Two causes added up. The comparator's kickback pushed every decision towards 1, about five codes at ff_low_vdd (the static trip lies at code 24), and the sensor's mismatch spreads the trip current there by 9% (σ 32 µA about 359 µA, 289 to 414 µA over 30 samples with an ideal bias current). Fix: the preamplifier of section 3 removes the push, and the DAC unit grows to W = 5.1 µm (11.2 µA at ss, 11.8 µA at tt, 12.1 µA at ff_low_vdd) over a fixed part of nine units, so IB runs from 110 µA at code 0 to 472 µA at code 30 at ff_low_vdd. The 30 samples there now settle at codes 13 to 27.

**LSB above 0.3 dB at ss.** S21 rises by about 5.3 dB per unit of ln(IB) near 160 µA at ss, so the step above ss's code must stay under 5.6% of IB to keep 0.3 dB. A linear 5-bit DAC cannot do that and also span the 3.1:1 that the crossings and ff_low_vdd's mismatch need, since the first asks for Iu ≤ 9 µA and the second for Iu·(K + 30) ≥ 440 µA with Iu·(K + 2) ≤ 141 µA. The old DAC already gave 0.33 dB there. Not fixed: the span was given priority, and the step above ss's code 5 is 0.34 dB (0.29 dB at ff_high_rc, 0.42 dB at the ff_cold_high_rc crossing). A sixth bit, or finer steps at low codes, would meet both.

**Rf2 and R_sense of different resistors.** Rf2 was one res_high_po_5p73 (about 15% head) and R_sense eight res_high_po_1p41 (about 10% head), so their ratio moved by 1.4% between the resistor corners. Fix: one unit (res_high_po_5p73, L 3.75 µm, 285 Ω at tt) for both, Rf2 as 1.5 units (one in series with two in parallel) and R_sense as one (two series pairs in parallel). R_sense keeps its old value, so the trip current is unchanged, and the higher Rf2 makes up the gain that the shorter Rf1 takes away.

**Sensor pfet loads short of headroom at ff.** MPA and MPB had 26 to 42 mV over Vdsat at ff and ff_low_vdd, because the VCP generator runs on IDIV while the loads carry the code's current. Fix: RV1 16 µm long (was 11.5 µm), which moves VCP down and shifts margin from the load cascodes (330 mV) to the loads.

**Replica pair reads its gm 7 to 15% low.** (I_A − I_B)/ΔV fell 6.6% (ss) to 14.6% (ff_low_vdd) short of the replicas' mean gm, because the two replica cascodes carried currents about 2:1 apart, so SA sat 75 mV below SB, and the sensed current reached R_sense within −4.2 to +4.0%. Three attempts on the schematic at five corners: loads and their cascodes at 1152/0.3 µm with a new cascode bias put the string's cascodes in triode and was reverted; the loads MPA and MPB at 1152/0.3 µm and MCG cut to 48/0.15 µm, which sets RDP near RDN at the trip, brought the sensed current within ±0.21% and was kept; the replica cascodes at 124/0.2 and 64/0.2 µm, which hold the two replica drains within 30 mV of each other at the trip, took the gm error to −3.2 to −5.7% and were kept. On the extracted core the error is −0.1 to −3.6%. The rest is the secant over ΔV against the mean of the two end gm values: with both drains held on X1 by an ideal source it is still −1.7 to −4.0%. Not fixed further: halving ΔV would double the pair's offset in a mismatch budget that is already over.

**`make mc` at ss ended with a non-zero status.** The user command runs the mc bench at the chosen corner, and signoff then applies every row of that bench there, also the code-range row that sign-off judges at ff_low_vdd only. At ss 6 of 30 samples settle below code 2, so the command fails after printing the yield. It was the DAC span shortfall at ss. On the redrawn core, with the tap string of five units, the 30 samples at ss settle on codes 2 to 10 and the command ends with status 0 (`make mc VDD=1.62 CORNER=ss` on the extracted core); the lowest sample sits on code 2, the span's edge.

**A switch between VBN and the gate string did not conduct at ss.** To pull the replica gates RGP and RGN to VSS after done without loading VBN through the string, the string's middle was joined to VBN by an nfet switch. At ss, −40 °C and 1.62 V, with VBN at 0.91 V, the switch passed almost nothing (3.4 MΩ at 0.5 µA, a pfet 184 kΩ), the string's middle sat 75 mV below VBN and every decision was 1, code 31. The replicas were then cut at their drains (next note).

**Cutting the replicas at their drains left the sensor leaking or slow.** With RDP and RDN pulled to VSS after done, the loads' gates sat at VSS and their L 0.15 µm cascodes leaked 30 µA each into the replicas at ff, 85 °C (an off L 0.15 µm pfet of 768 µm passes 23 µA there, one of L 0.25 µm 1.3 nA), and VCP floated up slowly, so the start-up bench read a 1.6% bias error at ff. Lifting VCP to VDD when idle, with the cascodes at 1536/0.25 µm and the VCP generator retrimmed for the loads' headroom, stopped the leak (5 nA), but VCP then had to fall by a volt through the generator's 20 µA when EN rose, about 300 ns, and the logic's first decision came before it had: at ff and ff_low_vdd the logic settled one and two codes below the search. Fix: the replica cascodes take their gate from the sensor on a port of their own (RCG), VCAS through a pass gate while searching and VSS after done, as the first cut did inside the sensor. The loads and VCP are back as before, the replicas carry 3 nA after done at ff, and the logic agrees with the search at every corner.

**Calibrated S21 settled low on the extracted core.** With the sensor reading correctly and Rf1 and RB shortened for S11, the calibrated S21 was 11.18 to 11.59 dB over the five corners on the extracted core. Fix: a tap string of five units, which puts it at 11.6 to 12.3 dB.

## 3. Comparator and logic

**Comparator kickback read as a decision.** In the whole circuit every decision was 1. TAP hangs from a 10 kΩ string and SNS from 1.25 kΩ, so the StrongARM's kickback pulled TAP down by 180 mV during evaluation while SNS barely moved. Fix: 1 pF of cap_mim_m3_1 on each of SNS and TAP to VDD, so the kickback stays common mode.

**Comparator offset.** The first sizing (tail 8/0.15, pair 16/0.5, latch nfets 4/0.15) had an offset sigma of about 6.4 mV, because the pair ran at high overdrive. Fix: a current-limited tail (1/0.3), latch nfets of 8/0.5 and a pair of 24/0.5 give about 2.3 mV, and the ss decision time rose from 0.8 to 3.5 ns.

**vlnggen output name.** vlnggen names the shared object after a source ending in `.v`, so SystemVerilog sources gave a hidden file with no base name. Fix: the build script cleans its folder, expects one shared object and renames it.

**Kickback moved the calibration threshold with history.** The StrongARM kicked SNS (285 Ω of R_sense) and TAP (10 kΩ of string) by tens of millivolts before it resolved, and the two sources recover at different rates, so the decision followed the kick. The search's threshold moved by 1 to 2 LSB with the previous decision, and at ff_low_vdd the search settled five codes above the static trip. Fix: a resistively loaded nfet pair with a gain of about 5 drives the StrongARM, so the kick lands on two equal 12.5 kΩ loads and stays common mode. The cmp bench finds the threshold within 0.25 mV of zero after either decision at every corner and crossing.

**Preamplifier starved at ss.** The first bias branch had an nfet enable switch in series with a narrow diode, so at ss, 1.62 V and −40 °C the switch was nearly off and the tail carried 10 µA instead of 37 µA, with a gain of 1.8. Fix: a pfet switch at the top of the bias resistor and a 40/1 diode in weak inversion, which hold the tail at 29 to 53 µA and the gain at 3.8 to 6.4 over every corner and crossing.

**Output latch left at mid-rail by the operating point.** In the mismatch run at ss, sample 17 hung in the search. Dynamic gmin stepping failed at a trial code, true gmin stepping then settled the SR latch at its symmetric point (q and qb near 0.7 V), and the next one-clock transient crawled at 3 ps steps. With the old comparator the same sample had landed on a rail by chance, and a second node set on qb in the fixture still left sample 9 at mid-rail. Fix: a weak pfet (0.42/4, about 1 µA) pulls qb up, so the gmin path leads to one state. The StrongARM's set and reset overpower it within the clock's high phase.

**Preamplifier outputs kicked above VDD.** With the comparator in place at its searched code, the preamplifier's outputs rose to 2.47 V at tt and 2.11 V at ss (0.67 and 0.49 V over VDD) at each falling clock edge, and the kick reached SNS (−10.1 mV at tt) and TAP (+6.4 mV). At reset the StrongARM's precharge lifts the pair drains and the tail node, and the input pair's channel charge, about 0.1 pC, returns onto the preamplifier's outputs. These had about 0.13 pF each behind their 12.5 kΩ loads and sat only 0.25 V under VDD, and with a large input the off side sits at VDD itself, so capacitance alone cannot hold it inside. Fix: the two loads share a resistor to VDD (RALC, res_high_po_0p35 of L 6 µm), which holds the off side at least 0.2 V under VDD at full steering and leaves the gain as it was, and 0.4 pF of cap_mim_m3_1 on each output takes the reset charge. A shared resistor of L 9.5 µm left the preamplifier's pair only 63 mV of Vds − Vdsat at ff, where SNS lies 0.2 V under a 1.98 V supply, so it was shortened.

## 4. Benches

**Slow transients in the search.** With trapezoidal integration some one-clock decision transients took 20 to 130 s, at about 30 Newton iterations a time point. Fix: Gear integration for every bench, and a node set on the comparator's output latch, whose operating point is bistable. A search now takes about 5 s.

**Startup error from the analyser's blocks.** The start-up bench first kept the analyser's 1 µF port blocks, which charge far more slowly than the ramp, so ff read 1.3% of bias error. Fix: the start-up bench couples the ports through 1 nF, as the application does.

**Step figure passed an inverted or absent response.** The overshoot was referred to |S21| at 100 MHz, multiplied by the sign of Re S21 and clamped at zero, so a flipped step read 0% and the 0.74% printed at tt was the global loop's creep at the end of the window. Fix: the post script fits the plateau of the fast poles over the second half of a 4 ns window, takes the peak above it referred to the sign of the input step, prints the creep apart, and fails on an inverted, absent or unsettled response. tt now reads 0.07% with 0.43%/ns of creep.

**Start-up figure was the comparator clock.** The bench compared the clocked average supply current with a clock-low operating point, so ff read 1.50% with or without the ramp. Fix: the reference is a transient from the operating point at full supply under the same clock, averaged over the same window. ff reads 0.011%, and the same bench without the ramp 0.0005%.

**Values lost between analyses.** A `meas` result or `let` vector belongs to the plot of its analysis, so the next `tran` or `ac` made it invalid ("RHS invalid", "no such variable"). Fix: keep such values in shell variables (`set name = "$&name"`), as the search does.

**IN settles slowly with the stated coupling.** With 6.8 nF at IN, the pin charges from zero at power-up through M1's gate bias resistor (about 5.7 µs), and stays more than 1 mV from its operating point until 36 µs after done at tt. The 9.5 µs transient had read power before that. Fix: the stated-coupling run lasts 70 µs, and cal fails if IN has not settled before the power window.

**A search transient hung at tt.** With R_sense and Rf2 made of a 3.6 µm unit, one decision transient of the tt search ran for more than ten minutes and was stopped. The 3.75 µm unit does not show it. The cause was not found.

**Bisection state lost between transients.** In the cmp bench, vectors made with let vanished after each tran, because every analysis opens a new plot, and the loop's bounds read as empty. Fix: the loop keeps its state in control variables (set) and reads them back with $.

**Core devices not found in the extracted netlist.** The extracted core numbers its devices afresh and splits each one by finger, so the operating-point probes by schematic name (`@m.xdut.xcore.xm1...`) failed and voided every sparams run on it. Fix: the operating-point figures moved to a command bench, `oppoint`, which finds the core's devices by their connections in the netlist that signoff hands over and sums their fingers.

**Power-up on the extracted core took tens of minutes.** With several hundred devices in the extracted core, the 70 µs power-up with the stated coupling held to 2 ns steps by a clock edge every 50 ns ran for more than 20 minutes. Fix: the bench clock stops 3 µs after reset release, well after done, and the step may grow to 50 ns; the run takes about 90 s at tt and settles on the same code.

**A search transient stalls in about one draw in a hundred.** At tt, 1.8 V, 85 °C, and in several of the first 156 mismatch samples at ss (87, 102, 140 and 146 among them), one decision transient crawled for more than 15 minutes. In sample 102 the one-clock transient at code 4 hung when run to 45 ns, with any output step or largest step, and finished in under a minute when run to 44, 44.8, 45.01 or 46 ns from the same operating point, while no node moved by more than a few millivolts in its last nanoseconds. The stop time sets ngspice's first step, so the whole step sequence changes with it. A 1e12 Ω shunt on every node (`rshunt`) let samples 87 and 102 finish but hung sample 127, which had finished without it, and was dropped. Ending the transient at 44.8 ns let 87, 102, 140 and 146 finish, and the 300-sample run then hung in samples 192 and 221 instead. The same crawl then stopped a clean-clone CI run: the wired core's search at tt hung in its first decision, at 10.005 ns, just after the clock edge began, with steps of 0.8 to 3 fs and about 26 Newton iterations a time point. Raising any few of the wire estimates, or KLU in place of Sparse, let that run finish, so it was again a matter of the step sequence, and a run that finished still took about twelve Newton iterations a time point. Cause: the fixture's 1 µF DC blocks lay between two free nodes, the 50 Ω port's end and the pin. At a femtosecond step such a block is 1e9 S between them, beside conductances of millisiemens, so the rounding of the solution stays above Newton's tolerances at the pin and the step shrinks further. Fix: each block sits on the port source's node and the 50 Ω between it and the pin, joined to the pin by a zero-volt probe, so the port plane is the pin. The wired search at tt finishes with the same decisions as before the hang, a time point takes about three iterations, and a search on the extracted core takes 15 to 18 s in place of 55 s (`signoff sim signoff/gotrim.toml wires --corner tt`). Mismatch samples 192 and 221 at ss on the schematic, which had hung on an earlier core and finish on this one, settle on the same codes in 2.7 s each against 16 and 55 s with the old fixture.

**Start-up time read zero.** In the start-up bench, `abs(v - final) > 0.01 * abs(final)` did not give a vector of 0 and 1, and `$node[last_point]` inside a loop over node names was taken as an index into the loop variable, so every node read as settled before the supply reached 1.62 V. Fix: the comparison uses `gt` in parentheses, and each node's vector is copied before it is indexed.

**Comparator bench blind to the sensor.** The cmp bench drove the comparator from ideal Thevenin sources behind copies of R_sense and the TAP string, so it saw neither the kick that returns through TAP's cascode and the replica gates nor the preamplifier's outputs leaving the rails. Fix: the bench searches the whole block, holds the code with EN high and steps a source between the sensor's SNS and the comparator, referring the threshold to SNS − TAP at the operating point.

**Fixture's top level chosen by `.if`.** A netlist `.if` on a parameter around the fixture's instance, meant to let the cmp bench place its own top level, left the parameters of the kit's model files undefined in ngspice 45 ("Undefined parameter [crdlm5]", "Cannot compute substitute"), and the run stopped before the first analysis. Fix: the fixture's sources and ports moved to `sources.sp`, which `fixture.sp` and the cmp bench's own top level both include.

**The model bench stood within 70 s of its time-out.** The core-alone run read some 4,700 device parameters at each of the 32 codes with `let` sums of `@m...[gm]` and the like, and each read cost ngspice about 2 ms of looking up; with the other benches beside it, the run took 630 to 650 s a corner and the bench 724 to 833 s in a clean-clone CI run, within 70 s of its 15-minute limit. Another CI run of the same commit failed after 37 minutes; the part of its log that could be read did not name the failing item, and this bench is the one that stood nearest its limit. Fix: the deck saves each vector once (`.save`), writes every operating point to one raw file, and the bench sums the fingers in Python; the core-alone run takes about 20 s and the bench about 110 s at ss (`signoff sim signoff/gotrim.toml model --corner ss`), with the same table to the printed digits.

## 5. Measurement code and tests

**Ten mutations of the measurement code survived.** The tests checked K only for K > 1 and had no networks whose rows differ or whose worst match lies outside the band. Fix: hand-computed K and Δ in both port orders, an asymmetric network through the sparams post in both orders, the step and noise figure through their post scripts on simulated networks of known answer, the mc window's edges and the nodal solution against a controlled-source copy. All ten are caught now.

**Port node named like an inner node.** The nodal test deck first named M2's source s2, which is also port 2's source node, so the network was shorted there and disagreed with the hand solution. Fix: inner nodes get names of their own.

**Two spellings of noise contributions.** ngspice names a MOS device's output noise onoise.DEVICE and its sources onoise.DEVICE.SOURCE, but a resistor's onoise_DEVICE and onoise_DEVICE_SOURCE. Fix: the noise post accepts both separators, sums the sources of each schematic instance and fails unless the shares add up to the total within 1%.

**CI found no PDK under a plain environment.** Under `env -i` with a plain PATH the clone has no PDK_ROOT, so `.ci/run` stopped before building. Fix: it defaults to the image's `/opt/pdk` and still checks that sky130A is there.

## 6. Layout

**Stacked Cf1 could not be drawn with the kit's generators.** A cap_mim_m3_2 placed over each cap_mim_m3_1 fails cap2m.8 (the via4 contact of the upper capacitor must not cross the via3 contact of the lower one) unless both contacts coincide, and where they coincide the upper unit's metal4 plate covers the lower unit's metal4 tab, which carries the lower metal3 plate, and shorts the two nodes. Shifting the upper unit 1.6 µm clears the tab but then the contacts cross, and cap2m.11 and met5.2 fail against the neighbours. Fix: Cf1 stays a single layer of cap_mim_m3_1 units, and its plate is carried in the schematic and extracted.

**A second device with the same parameters was not placed.** The generator names its cell by a hash of the parameters and, when asked for the same parameters again, placed no new instance, so every second identical device was missing. Fix: each device gets a tag parameter of its own, which makes its cell unique.

**Stubs of neighbouring devices overlapped.** Devices were spaced by a fixed margin, so the wide drain stub of MC1 and the source stub of M2 merged and shorted D1 to S2 and, through the pfet row, to VDD. Fix: each device's margin includes its own stub widths.

**Cut regions that partly overlap.** Where a bus strap and a stub strap each carried a via2 region and the regions overlapped in an L, Magic filled each tile with its own grid of cuts, which broke via2 spacing by thousands. Fix: every strap takes an explicit cut region, and stubs start their cuts clear of the bus they leave.

**Via on a track's edge.** Vias drawn to a track's full height left the metal3 enclosure at zero where the track ended, and small landings broke the metal3 minimum area. Fix: vias are inset from the track's edges, tracks reach 0.1 µm past their last via, and landings are at least 0.5 µm square.

**Long stubs under a tall resistor.** With rows centred, the 89 µm RST set the lower row's height and every nfet stub ran about 45 µm of metal2 to the channel, several ohms in M1's source and more than 20% of Rs2 in M2's. Fix: rows are aligned on their edges towards the channel, and the lower row's buses and stubs carry metal3 in parallel (metal4 too for S2).

**Latch-up distance in the MOS capacitors.** Drawn with four fingers of 50 µm, the decoupling capacitors put diffusion more than 15 µm from their guard ring (LU.2, LU.3). Fix: fingers of at most 25 µm, which also bounds the pfet sources' fingers.

**Via cuts at the end of a 22.86 µm finger.** MPC1's halves at 14 fingers of 22.86 µm left the strip's metal1 flush with the via1 region at one end (via.5a). Fix: 16 fingers of 20 µm.

**Channel tracks hid tens of ohms.** The first core ran every net as one metal3 track across a 941 µm channel, which put about 21 Ω in series with Rf1 and 3.5 Ω between M1's star and the VSS pin; inserted into the extracted netlist they took S11 to −7.1 dB at tt. Fix: the core is placement and short straps, and its script writes the estimates that the wires bench inserts.

**D1's strap ten times too wide is no longer caught.** Applied to the redrawn core, where D1 is short, the slip adds about 19 fF at D1, and S11 stays inside its limit at every corner, so the planted fault that checked this in the first core would pass. The layout fault is now the VSS strap drawn at a tenth of its height, which the track estimates carry to the wires bench's budget rows; the D1 patch is kept in `tests/faults` and listed in `signoff/pending` as a miss.

**A search transient stalled on one variant of the core.** With the gaps around D1 widened to 2 µm, the search transient at ff_high_rc stalled at trial code 6. The gaps were put back, and the delivered core finishes at every corner; the stall itself is the numerical hazard listed as `search_stall`.

## 7. Model

**The model read 0.6 dB high at tt.** The first model took all of M1's current into D1. M1's cascode passes only about 93% of it, because M1's output conductance at L = 0.15 µm is large next to MC1's transconductance, so part of M1's signal current stays in its own drain node. Fix: the table carried the cascode's current share, taken from the same operating point, and Gm1 was scaled by it. X1 is now a node of the model with MC1 as a transconductor, so the share follows from M1's and MC1's own conductances.

**Wiring capacitance across a cascode cut the model's bandwidth.** The extracted capacitors from D1 to A1 (120 fF) and from OUT to A2 (235 fF) lie across the pfet cascodes. Taken to ground at D1 and OUT, they cut the model's bandwidth at tt from 2.36 to 1.71 GHz, against 2.11 GHz on the transistors. Fix: capacitors across a cascode were left out of the node capacitances. Now that A1 and A2 are nodes of the model, the tracks are capacitors between D1 and A1 and between OUT and A2.

**The model read 0.17 dB high at tt and 0.31 dB at ss at 100 MHz.** Two errors of the table, which cancel at the hot corners. ngspice reports a kit fet's gm, gds and gmbs above its terminal conductances, as if without a source resistance of about 17 Ω a 4 µm finger (the kit's rdsw is 66 Ω·µm). The AC currents of M1 and M2, read through zero-volt sources in the extracted core's drains, came out 2.2% below their reported gm, gds and gmbs at tt and 2.6% below at ff. ngspice also reports a res_high_po unit without its temperature coefficient, so Rf1, Rf2, Rs2 and RB read 1.9 to 2.7% high at −40 °C and 1.9 to 2.7% low at 85 °C against the same units on a source. Fix: each role's conductances are scaled by one finger of its own size, biased from the core's operating point, whose terminal conductances an AC run reads, and each kind of resistor unit is measured as a copy on a 0.1 V source. The S21 error at 100 MHz is now 0.014 to 0.020 dB at the five corners.

**The model's bandwidth read 6 to 25% high.** A linear equivalent of the extracted core at tt, with every signal device as its terminal conductances and its whole capacitance matrix and every extracted capacitor, came within 0.02 dB and 1% of the transistors, and it was then reduced one part at a time. Taking MPC1 over MP1 as a plain output conductance at D1 raised its bandwidth from 2.28 to 2.54 GHz. A1 holds about 1.6 pF (MP1's drains and MPC1's sources) against MPC1's 29 mS, a pole near 3 GHz, so above 1 GHz the cascode's admittance at D1 gains a real part that damps D1. The same reduction at OUT moved the bandwidth by 3% the other way. Fix: A1 and A2 are nodes of the model, with MPC1 and MPC2 as transconductors into them and MP1's and MP2's output conductance on them.

**M1's gate-drain capacitance left S11 optimistic at 1 GHz.** MC1 is a weak cascode, so X1 swings about as much as IN in antiphase, and M1's 22 fF from IN to X1 counts about twice at IN. Taken to ground at IN, it left the model's S11 at 1 GHz 0.6 dB below the transistors' at tt. Fix: X1 is a node of the model, and M1's gate-drain share and its track are a capacitor from IN to X1.

**M2's gate capacitance was taken to ground.** M2's gate-source (135 fF at tt) and gate-drain (51 fF with its track) capacitance counted at D1, S2 and OUT to ground. In the linear equivalent they move the bandwidth by about 1%, and the circuit has them, so the model carries M2's Meyer gate shares and the tracks from D1 to OUT, D1 to S2 and OUT to S2 as capacitors between its nodes.

**Model against the transistors after these fixes.** The table below gives the model bench at the searched code of each corner on the extracted core (`signoff sim signoff/gotrim.toml model`, one corner at a time), before and after the fixes. Both rows of the design budget (0.2 dB and 10%) are met at every corner.

| Figure | tt | ss | ff | ff_low_vdd | ff_high_rc |
|---|---|---|---|---|---|
| S21 error at 100 MHz, before (dB) | 0.17 | 0.31 | 0.02 | 0.02 | 0.01 |
| Bandwidth error, before (%) | 11.1 | 5.8 | 20.1 | 24.6 | 16.5 |
| S11 error at 1 GHz, before (dB) | −1.09 | −0.70 | −1.76 | −1.84 | −1.17 |
| S21 error at 100 MHz, after (dB) | 0.018 | 0.018 | 0.017 | 0.020 | 0.014 |
| Bandwidth error, after (%) | −2.0 | −2.6 | −1.3 | 0.1 | −1.9 |
| S11 error at 1 GHz, after (dB) | −0.26 | −0.23 | −0.33 | −0.35 | −0.20 |

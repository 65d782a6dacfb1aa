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

## 2. DAC and sensor

**Series pfet switches stayed off.** With Vsg equal to VBN, below |Vth| at ss, the DAC's series switches never conducted. Fix: each bit steers its unit through a cascode to IB or to a dump, by driving the cascode gate to its bias or to VDD.

**pfet threshold at long L.** |Vth| of pfet_01v8 is 1.0 to 1.26 V at L ≥ 0.35 µm, which left the sensor's first pfet loads without headroom. Fix: L = 0.15 µm pfets in the sensor.

**Replica cascode headroom.** Replicas of two units each left the B-side cascode without headroom at ss, 1.62 V, code 31. Fix: each replica at MB's current density, one unit each in the first cut (see the next note for four).

**Replica mismatch lost the yield.** With one unit in each replica, 28 of 30 mismatch samples at ss, 1.62 V, −40 °C calibrated inside 11 to 13 dB (sigma 0.42 dB): the pair's Vth mismatch moved the trip by more than an LSB. Fix: four units in each replica at the same current density, with the pfet loads, the common-gate device and R_sense scaled by four, and R_sense's length retrimmed to 8.7 µm. The same run then gave 30 of 30 (sigma 0.27 dB).

**Divider current into VBN.** A degenerated pfet string source with plain nfet mirrors put 4.8 µA into VBN. Fix: cascoded mirrors and a cascoded string source bring it to 0.1 to 0.5 µA.

**IDIV switch could not pass.** A series nfet switch on IDIV could not conduct at ss with the pin near 1.0 V. Fix: a pull-down turns the sensor off.

**Rf2 and R_sense of different resistors.** Rf2 was one res_high_po_5p73 (about 15% head) and R_sense eight res_high_po_1p41 (about 10% head), so their ratio moved by 1.4% between the resistor corners. Fix: one unit (res_high_po_5p73, L 3.75 µm, 285 Ω at tt) for both, Rf2 as 1.5 units (one in series with two in parallel) and R_sense as one (two series pairs in parallel). R_sense keeps its old value, so the trip current is unchanged, and the higher Rf2 makes up the gain that the shorter Rf1 takes away.

**Sensor pfet loads short of headroom at ff.** MPA and MPB had 26 to 42 mV over Vdsat at ff and ff_low_vdd, because the VCP generator runs on IDIV while the loads carry the code's current. Fix: RV1 16 µm long (was 11.5 µm), which moves VCP down and shifts margin from the load cascodes (330 mV) to the loads.

**Replica pair reads its gm 7 to 15% low.** (I_A − I_B)/ΔV falls 6.7% (ss) to 15.0% (ff_low_vdd) short of the replicas' mean gm. The two replica cascodes carry currents about 2:1 apart, so SA sits 75 mV below SB, and the replicas' output conductance across that spread accounts for all but 1% (tt) to 4% (ff) of the error. The sensed current reaches R_sense within −4.2 to +4.0%, the rest of the spread being the pfet loads' copy at ff. Not fixed yet: the replica drains need to be held equal (a regulated or much wider cascode), with the mean drain still on MB's.

## 3. Comparator and logic

**Comparator kickback read as a decision.** In the whole circuit every decision was 1. TAP hangs from a 10 kΩ string and SNS from 1.25 kΩ, so the StrongARM's kickback pulled TAP down by 180 mV during evaluation while SNS barely moved. Fix: 1 pF of cap_mim_m3_1 on each of SNS and TAP to VDD, so the kickback stays common mode.

**Comparator offset.** The first sizing (tail 8/0.15, pair 16/0.5, latch nfets 4/0.15) had an offset sigma of about 6.4 mV, because the pair ran at high overdrive. Fix: a current-limited tail (1/0.3), latch nfets of 8/0.5 and a pair of 24/0.5 give about 2.3 mV, and the ss decision time rose from 0.8 to 3.5 ns.

**vlnggen output name.** vlnggen names the shared object after a source ending in `.v`, so SystemVerilog sources gave a hidden file with no base name. Fix: the build script cleans its folder, expects one shared object and renames it.

## 4. Benches

**Slow transients in the search.** With trapezoidal integration some one-clock decision transients took 20 to 130 s, at about 30 Newton iterations a time point. Fix: Gear integration for every bench, and a node set on the comparator's output latch, whose operating point is bistable. A search now takes about 5 s.

**Startup error from the analyser's blocks.** The start-up bench first kept the analyser's 1 µF port blocks, which charge far more slowly than the ramp, so ff read 1.3% of bias error. Fix: the start-up bench couples the ports through 1 nF, as the application does.

**A search transient hung at tt.** With R_sense and Rf2 made of a 3.6 µm unit, one decision transient of the tt search ran for more than ten minutes and was stopped. The 3.75 µm unit does not show it. The cause was not found.

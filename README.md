# gotrim-wideband-gain

gotrim-wideband-gain is a 50 Ω matched wideband gain block for the receive chain of a radio transceiver on SKY130 at 1.8 V. The amplifier is the Kukielka multiple-feedback pair with source capacitive peaking ("Analysis and Design of Matched-Impedance Wide-Band Amplifiers with Multiple Feedback Loops Using 0.35 µm TSMC Complementary Metal Oxide Semiconductor Technology", section 2.7). Its gain follows the transconductance of M1 against the resistor type of Rf2, so a 5-bit successive-approximation calibration at power-up sets the bias current until a replica of M1 shows the transconductance that gives 12 dB. The gain then holds across process, 1.62 to 1.98 V and −40 to 85 °C.

```
            IREF (20 uA)
              |
     +--------+-----------------+
     | gotrim_dac  5-bit binary |<------------------ code[4:0] -----------+
     +----+---------------+-----+                                         |
          | IB(code)      | IDIV                                          |
   +------v------------+  |   +------------------+    +-------------+     |
IN-| gotrim_core       |  +-->| gotrim_sensor    |SNS | gotrim_cmp  | CMP | gotrim_fsm
   | M1 -> M2, Rf2,    |<-RG--| gate string on   |--->| preamp,     |---->| (SAR,
   | Rs2 || Cs2,       |      | VBN, R_sense,    |TAP | StrongARM,  |     |  10 MHz)
   | Rf1 + Cf1,        |--RD->| TAP              |--->| SR latch    |     |
   | replica pair,     |-OUT  +--------^---------+    +------^------+     |
   | pfet sources      |               +------------ EN -----+-----------+
   +-------------------+
```

The core is drawn by one Magic script (`layout/gotrim_core.tcl`) with the kit's device generators and is simulated as its extracted netlist in every bench. The other cells are simulated from their schematics.

![Layout of the core](doc/gotrim_core_layout.png)

The [datasheet](doc/datasheet.md) gives the block's pins, operating conditions, results at five corners, calibration, mismatch, curves, model and logic in full. It is generated from the last whole sign-off run.

## 1. Results

The table below gives the calibrated block's figures from one `signoff run signoff/gotrim.toml` of this tree (2026-12-25 21:59 UTC, verdict PASS), run by `.ci/run` on a clean clone. The core is its extracted layout (Magic, capacitance only) and the DAC, sensor and comparator are their schematics. The last four rows are the same core with the layout script's track resistance estimates inserted (`wires` bench). Power is a row at tt only.

| Figure | Limit | tt | ss | ff | ff_low_vdd | ff_high_rc |
|---|---|---|---|---|---|---|
| Settled code, search and logic | | 10 | 5 | 17 | 17 | 7 |
| S21 at 100 MHz (dB) | 11 to 13 | 12.26 | 12.14 | 11.84 | 11.60 | 11.97 |
| 3-dB bandwidth (GHz) | ≥ 1.0 | 2.33 | 1.99 | 2.65 | 2.35 | 2.00 |
| Worst S11, 10 MHz to 1 GHz (dB) | ≤ −8 | −11.77 | −9.55 | −10.99 | −10.88 | −9.21 |
| Worst S22, 10 MHz to 1 GHz (dB) | ≤ −7 | −12.53 | −10.07 | −16.08 | −15.39 | −10.64 |
| Least Rollett K, 10 MHz to 10 GHz | > 1 | 1.89 | 1.95 | 1.90 | 1.95 | 1.97 |
| Greatest abs(Δ), 10 MHz to 10 GHz | < 1 | 0.47 | 0.50 | 0.42 | 0.42 | 0.50 |
| Step overshoot (%) | ≤ 25 | 0.30 | 0.22 | 0.12 | 0.00 | 0.09 |
| Bias error after a supply ramp (%) | ≤ 2 | 0.03 | 0.02 | 0.00 | 0.02 | 0.02 |
| Bias settled after VDD reaches 1.62 V (µs) | ≤ 0.5 | 0.12 | 0.31 | 0.18 | 0.03 | 0.18 |
| Logic done after reset release at the ramp's end (µs) | | 1.85 | 1.85 | 1.85 | 1.85 | 1.85 |
| Power, calibration done (mW) | ≤ 20 at tt | 16.8 | 10.8 | 26.0 | 20.3 | 17.0 |
| Replica current after done (µA) | ≤ 1 | 0.001 | 0.001 | 0.004 | 0.003 | 0.004 |
| IN within 1 mV after done, 6.8 nF coupling (µs) | | 29 | 34 | 26 | 26 | 34 |
| S21 at code 16, not calibrated (dB) | | 13.17 | 14.12 | 11.71 | 11.47 | 13.60 |
| S21 drift after a 27 °C calibration (dB) | | 0 | 0.40 | −0.29 | −0.29 | −0.36 |
| Comparator threshold in place, after a 1 or a 0 (mV) | ≤ 0.65 | 0.07 | 0.13 | 0.03 | 0.03 | 0.28 |
| The same, in quarters of the local LSB | ≤ 1 | 0.06 | 0.09 | 0.04 | 0.03 | 0.21 |
| Model S21 error at 100 MHz (dB) | ≤ 0.2 | 0.02 | 0.02 | 0.02 | 0.02 | 0.01 |
| Model bandwidth error (%) | ±10 | −2.1 | −2.6 | −1.3 | 0.1 | −1.9 |
| Model S11 error at 1 GHz (dB) | | −0.27 | −0.23 | −0.34 | −0.35 | −0.21 |
| Code, with track estimates | | 10 | 5 | 17 | 17 | 7 |
| S21 at 100 MHz, with track estimates (dB) | 11 to 13 | 12.29 | 12.17 | 11.88 | 11.64 | 12.00 |
| Worst S11, with track estimates (dB) | ≤ −8 | −11.64 | −9.45 | −11.04 | −10.93 | −9.12 |
| Worst S22, with track estimates (dB) | ≤ −7 | −12.40 | −9.98 | −15.87 | −15.18 | −10.55 |

RST_N may be released once VDD is within its range and IREF stands at its 20 µA. The calibration trims the bias against IREF, so a reference still settling at the release sets a wrong code. After the release the logic waits a settle count of 8 clocks (0.8 µs), at least twice the slowest start-up of the bias, before its first trial. The cal bench releases reset at the end of its 1 µs supply ramp, and the logic, through d_cosim, settles on the search's code at every corner with 6.8 nF, 1 nF and 100 pF of coupling. S11 at 10 MHz through the stated 6.8 nF is −10.3 to −12.4 dB at the worst phase.

At ss, 1.62 V and −40 °C, all 30 fixed-seed mismatch samples calibrate to S21 from 11 to 13 dB (mean 12.15 dB, sigma 0.28 dB, least 11.68 dB), against the 29 that the specification asks. At ff_low_vdd the 30 samples settle on codes 12 to 22. A longer run of 300 samples at ss on the extracted core (`make mc300`, outside CI, made on the tree before the comparator's load change below) finished every sample and puts 299 in the window (mean 12.21 dB, sigma 0.31 dB, least 10.97 dB, codes 2 to 10); a sample took 17 to 65 s with other runs beside it. Every search transient is bounded by a count of time points, and one that reaches it fails its run; none did.

The project's own rows are met in the same run: M1 carries 0.982 to 1.016 of ten times MB's current, every biased device keeps at least 42 mV of Vds over Vdsat (at ss), the replica pair's mean drain lies within −21.6 to +3.9 mV of M1's drain, and the start-up device is held off by at least 255 mV once the bias stands. The comparator is measured in place, with the sensor and the core at the corner's code: it decides in 2.27 ns or less, its kick moves SNS and TAP by at most 2.0 mV, and the preamplifier's outputs stay at least 0.2 V under VDD at every clock edge, since its two loads share a resistor to VDD and carry 0.3 pF of MIM each against the StrongARM's reset charge.

The drawn core has its own configuration, `signoff/gotrim_core.toml`, which passes DRC (KLayout and Magic), LVS and extraction in the same CI run, and its bench (the core alone, biased by a bench current for 12 dB) gives a bandwidth of 1.96 to 2.69 GHz at the five corners. The core is 903 × 189 µm (0.17 mm²), and the Cf1 array is two thirds of it. Cf1 is 100 units of cap_mim_m3_2 (180 pF), and Cs2, the peaking capacitor on M2's source, is a cap_mim_m3_1 of its own (1.50 pF at tt, 1.32 to 1.68 pF over the cap corners); with Cf1's plate and the tracks the extracted S2 node holds 2.76 to 3.14 pF to ground, within 2% of the schematic's estimate at ss. The replica pair of the sensor and its cascodes are in the core, in M1's row of fingers, and their cascode gate RCG is a port that the sensor drives from VCAS while it searches and pulls to VSS after done. A start-up nfet from VDD, with its gate on VBN, pulls VCAS up while VCAS lies below VBN, and is off once VCAS stands above it.

The layout script places the devices and joins them by short, wide straps. Rf1 lies between the IN pin and the Cf1 array, whose top plates meet a metal5 bar that runs on as F1 over S2, and Cf1's metal4 bottom plate reaches M2's source, Rs2 and Cs2. M1, MB, MB2 and the replica pair share one row of fingers, whose sources meet in one star with a 0.011 Ω link to the VSS pin. The script prints the estimated resistance, current density and via current of every path that carries more than 100 µA or lies in series with Rf1, Rf2 or Rs2, which capacitance-only extraction leaves out, and writes them as series resistors to `build/layout/gotrim_core_wires.spice`: at most 0.41% of Rf1, 0.77% of Rf2 and 0.45% of Rs2, and at most 0.47 of the kit's current density and via limits (the datasheet's track resistance section has the table). Set against Magic's resistance extraction of the core (`make wire-check`, outside CI, `doc/wire_check.md`), the estimates along single straps come within 13%, those with a wide device at one end are high by up to 6.6 times and S2's reach to Cf1's plate 12 times, and the reach from MC1's drains to Rf2 (3.93 Ω extracted against 3.33 Ω estimated, 0.9% of Rf2) is the largest share of a feedback element.

The two-pole Verilog-A model (`model/gotrim.va`, compiled by OpenVAF) carries Gm1 and Gm2, the cascodes with their source nodes, the capacitance of each node and between the nodes that a device or a track joins, and the feedback network, from a table that the `model` bench builds at each corner from the extracted core alone at every code 0 to 31. In the same run, at the searched code, its S21 at 100 MHz lies within 0.02 dB of the extracted transistors' and its bandwidth within 2.6% at every corner (rows `model_s21` and `model_bw`); its S11 at 1 GHz reads 0.21 to 0.35 dB lower than the transistors', which no row judges.

In the same run the calibration FSM passes its self-checking Icarus testbench (45,561 checks over the five corners' sensor tables, every target between two codes, the settle count, done's cycle, en, the held code and a reset in mid-search) and a reset test with no unknown output. Through the stock OpenROAD flow on sky130hd at 10 MHz it routes with no violation in 124 cells (3,416 µm² of core), with 29.03 ns of setup slack and 0.171 ns of hold slack at the worse of the slow and fast corners, 5% derate included.

Five planted faults are caught in the same runs: a mistyped R_sense label (row s21), Rf2 drawn with one unit fewer in the schematic and the layout script alike, which LVS passes (row s21), the VSS strap drawn at a tenth of its width, which LVS cannot see and which raises the star's path share (row wires_path_share), an inverted SAR decision (row fsm_bench), and a missing via in the Rs2 strap (LVS of the drawn core). D1's strap drawn ten times too wide is no longer caught on this floor plan and stays listed in `signoff/pending`. Tests apply four further slips to a copy of the project and catch each: the model's two poles swapped in a table row, the sensor table's corner columns swapped, a step peak search that skips the tail, and the sign of the model's S21 error.

CI (`.ci/run` on a clean clone, empty HOME, plain PATH) took 26 min 8 s on 8 cores with nothing else running (2026-12-26 08:57 UTC, after the model bench came to read its table from saved vectors; the datasheet made from that run gives the same figures as the run above); the longest benches are cmp, at 9 to 12 minutes a corner, and cal, at 6 to 7 minutes, and the model bench takes under 2 minutes.

The stretch rows are printed: 2.33 GHz of bandwidth at tt (goal 1.5 GHz, met) and a noise figure of 9.37 dB at 500 MHz (goal 5 dB, missed). `doc/crossings.md` gives the seven crossings outside the locked corners on the extracted core, from one `make crossings` run that it names. Every crossing calibrates, and the worst S11 is −8.84 dB at ss, 1.62 V, 85 °C with high passives (−8.75 dB with the track estimates), inside the −8 dB limit and the −8.5 dB budget. `signoff/pending` lists every open item, among them the design budgets that are missed, and CI prints it.

## 2. Use

Two commands do all the set-up and work:

```
make cal            # power-up and calibration at the typical corner, then AC at the settled code
make check          # builds, runs the tests and signs off, as CI does
```

`make cal CORNER=ss VDD=1.62 TEMP=-40` runs the whole circuit from a 1 µs supply ramp with reset released at its end, the FSM cosimulated through d_cosim and Verilator and a 10 MHz bench clock, which stops 3 µs after reset release; done comes 1.85 µs after the release. It prints the settled 5-bit code, then S21, S11, S22 and bandwidth at that code. The pins are coupled through the stated application capacitance of 6.8 nF, which keeps S11 at 10 MHz below −8 dB at any phase of a core that meets its own −8.5 dB budget; IN then settles within 1 mV 29 µs after done at tt. Other targets:

| Target | What it does |
|---|---|
| `make sparams CORNER=ff` | search, then two-port S-parameters; writes `build/sparams/gotrim_ff.s2p` and prints least K and greatest abs(Δ) |
| `make mc VDD=1.62 CORNER=ss` | each mismatch sample's calibrated S21, and the yield (`SAMPLES=300` for a longer run). The code-range row, which sign-off judges at ff_low_vdd, is printed at the chosen corner too; at ss the 30 samples of the sign-off run settle on codes 2 to 9, inside the span, and the command ends with status 0 |
| `make core CORNER=tt` | the drawn core alone, biased by a bench current searched for 12 dB |
| `make wires CORNER=tt` | the extracted core with the layout script's estimated track resistance inserted, searched and swept beside the core alone; prints the shift of code, S21, bandwidth, S11 and S22, the largest path share and current density. `WIRES=tests/cases/wires_schematic.spice VIEW=schematic` runs it on hand-written estimates |
| `make sweep CORNER=tt` | S21, its step, power and the sensor's drop at all 32 codes |
| `make layout` | draws the core, writes `build/layout/gotrim_core.gds` and the wire estimates `build/layout/gotrim_core_wires.spice`, and prints each path's estimated resistance, current density and via current, and the area |
| `make layout-png` | remakes `doc/gotrim_core_layout.png` from the GDS |
| `make wire-check` | each wire estimate against Magic's resistance extraction of the core, outside CI; writes `doc/wire_check.md` |
| `make crossings` | sparams, oppoint, cmp, wires and startup once at seven crossings outside the locked corners; writes `doc/crossings.md` |
| `make model CORNER=ss` | the model table of the extracted core at every code, the Verilog-A model compiled by OpenVAF, and its S21 error against the transistors |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last whole sign-off run (`make check`) and `make mc300` |
| `make mc300` | 300 mismatch samples at ss on the extracted core, outside CI, for the datasheet |
| `make fsm`, `make flow` | the logic's Icarus testbench and reset test; the logic through the stock OpenROAD flow |
| `make stub-table` | the model bench at the five corners, then `tests/cases/sensor_table.txt`, the sensor table that the logic testbench reads |
| `make netlists`, `make cosim`, `make test` | leaf netlists from the schematics, the Verilator model of the FSM, the measurement code's tests |

Every bench takes `VIEW=extracted` (the default, the drawn core's extracted netlist) or `VIEW=schematic`. Corners are tt, ss, ff, ff_low_vdd and ff_high_rc. A supply outside 1.62 to 1.98 V and a temperature outside −40 to 85 °C are refused.

## 3. Tools

The project needs ngspice 45, xschem, Magic, KLayout, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default) and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, which `make venv` installs into `build/venv` because the distribution's Python refuses pip. The benches and `make check` run through `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 4. Sources

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics `gotrim_core`, `gotrim_dac`, `gotrim_sensor`, `gotrim_cmp`, with symbols; the netlists are made from these |
| `spice/gotrim.spice` | hand-written top level |
| `layout/` | `gotrim_core.tcl`, the Magic script that draws the core, `plot_layout.py`, which pictures it, and `wire_check.py`, which checks its wire estimates against a resistance extraction |
| `rtl/` | the calibration FSM, its cosimulation wrapper and build script, its self-checking testbench and reset test |
| `model/` | `gotrim.va`, the two-pole Verilog-A model |
| `flow/` | the OpenROAD flow script of the FSM, its settings and constraints |
| `benches/` | ngspice benches, the `cal`, `oppoint`, `wires`, `model`, `fsm` and `flow` command benches and the crossings configuration |
| `python/gotrim/` | measurement code: raw files, S-parameters, stability, step, noise figure, hand values, the model table, the track estimates and the flow's reports |
| `signoff/` | sign-off configurations of the block and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the measurement code and of the bench methods, and the planted faults |
| `doc/` | the datasheet and its generator, design review, failure notes, crossings, the wire check and the layout picture |

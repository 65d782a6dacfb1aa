# gotrim-wideband-gain

gotrim-wideband-gain is a 50 Ω matched wideband gain block for the receive chain of a radio transceiver on SKY130 at 1.8 V. The amplifier is the Kukielka multiple-feedback pair with source capacitive peaking ("Analysis and Design of Matched-Impedance Wide-Band Amplifiers with Multiple Feedback Loops Using 0.35 µm TSMC Complementary Metal Oxide Semiconductor Technology", section 2.7). Its gain follows the transconductance of M1 against the resistor type of Rf2, so a 5-bit successive-approximation calibration at power-up sets the bias current until a replica of M1 shows the transconductance that gives 12 dB. The gain then holds across process, 1.62 to 1.98 V and −40 to 85 °C.

```
            IREF (20 uA)
              |
     +--------+-----------------+
     | gotrim_dac  5-bit binary |<------------------ D[4:0] -------------+
     | cascode pfet_01v8        |                                         |
     +----+---------------+-----+                                         |
          | IB(code)      | IDIV                                          |
   +------v------------+  |   +------------------+    +-------------+     |
IN-| gotrim_core       |  +-->| gotrim_sensor    |SNS | gotrim_cmp  | CMP | gotrim_fsm
   | MB, MB2 -> M1     |      | replica pair of  |--->| StrongARM + |---->| (SystemVerilog,
   | M1 -> M2, Rf2,    |-OUT  | M1 at VBN +-dV/2 |TAP | SR latch    |     |  SAR, 10 MHz)
   | Rs2||Cs2, Rf1+Cf1 |      | R_sense, TAP     |--->|             |     |
   | pfet sources      |-VBN->|                  |    +------^------+     |
   +--------VCAS-------+----->+--------^---------+          CLK          |
                                       +------------ EN <-----------------+
```

## 1. Results

The table below gives the figures of the calibrated block. Every figure comes from the schematic netlists (xschem, ngspice 45, no layout extracted yet), from one `signoff run signoff/gotrim.toml` of this tree (the run of 2026-12-24) at the corners tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, high resistance and capacitance) and ff (1.98 V, 85 °C, low resistance and capacitance). The specification's rows hold on the extracted core, which is not drawn yet, so none of these figures signs off a row.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Settled code (logic through d_cosim) | | 10 | 5 | 25 | cal |
| Code of the search, same corner | | 11 | 5 | 25 | sparams |
| S21 at 100 MHz at the settled code (dB) | 11 to 13 | 11.82 | 11.94 | 12.20 | cal |
| S21 at 100 MHz at the search's code (dB) | 11 to 13 | 12.02 | 11.94 | 12.20 | sparams |
| 3-dB bandwidth (GHz) | ≥ 1.0 | 1.98 | 1.72 | 2.30 | sparams |
| Worst S11, 10 MHz to 1 GHz (dB) | ≤ −8 | −10.4 | −8.7 | −13.0 | sparams |
| Worst S22, 10 MHz to 1 GHz (dB) | ≤ −7 | −13.2 | −10.8 | −17.4 | sparams |
| Least Rollett K, 10 MHz to 10 GHz | > 1 | 2.16 | 2.17 | 2.13 | sparams |
| Greatest abs(Δ), 10 MHz to 10 GHz | < 1 | 0.32 | 0.34 | 0.29 | sparams |
| Step overshoot (%) | ≤ 25 | 0.7 | 0.3 | 1.3 | step |
| Bias error after a supply ramp (%) | ≤ 2 | 0.03 | 0.10 | 1.50 | startup |
| Power, calibration done (mW) | ≤ 20 at tt | 15.3 | 10.5 | 28.5 | cal |
| Noise figure at 500 MHz (dB), stretch | ≤ 5 | 9.9 | | | noise |
| S21 at code 16, not calibrated (dB) | | 12.81 | 13.93 | 11.16 | sparams |
| S21 drift after a 27 °C calibration (dB) | | 0 | 0.55 | −0.34 | drift |

At ss, 1.62 V and −40 °C, 30 of 30 fixed-seed mismatch samples calibrate to S21 from 11 to 13 dB (mean 12.03 dB, sigma 0.27 dB, least 11.49 dB, greatest 12.77 dB, codes 1 to 10; bench `mc`, same run), against the 29 that the specification asks. The noise figure, a stretch row, is missed: 9.9 dB against 5 dB.

The project's configuration adds four rows of its own, met in the same run: the settled code with 1 nF and with 100 pF coupling lies within one LSB of the operating-point search's code (at most 1 LSB off, at tt), M1 carries 0.977 to 1.013 of ten times MB's current, the replica pair's mean drain lies −6.7 to 28.5 mV from MB's drain, and every reference, replica and cascode device keeps at least 39 mV of Vds over Vdsat (at ss).

The model, the logic's Icarus bench and flow, and the core's layout are not built yet. `signoff/pending` lists every open item, and CI prints it.

## 2. Use

Two commands do all the set-up and work:

```
make cal            # power-up and calibration at the typical corner, then AC at the settled code
make check          # builds, runs the tests and signs off, as CI does
```

`make cal CORNER=ss VDD=1.62 TEMP=-40` runs the whole circuit from a 1 µs supply ramp, with the FSM cosimulated through d_cosim and Verilator and a 10 MHz bench clock. It prints the settled 5-bit code, then S21, S11, S22 and bandwidth at that code. Other targets:

| Target | What it does |
|---|---|
| `make sparams CORNER=ff` | search, then two-port S-parameters; writes `build/sparams/gotrim_ff.s2p` and prints least K and greatest abs(Δ) (`VIEW=extracted` is refused until the core is drawn) |
| `make mc VDD=1.62 CORNER=ss` | each mismatch sample's calibrated S21, and the yield |
| `make sweep CORNER=tt` | S21, its step, power and the sensor's drop at all 32 codes |
| `make netlists` | leaf netlists from the xschem schematics |
| `make cosim` | the Verilator model of the FSM for d_cosim |
| `make test` | the measurement code's tests |

A corner other than tt, ss or ff, a supply outside 1.62 to 1.98 V and a temperature outside −40 to 85 °C are refused.

## 3. Tools

The project needs ngspice 45, xschem, Verilator, the SKY130 PDK under `$PDK_ROOT` and Python 3 with numpy, scipy, scikit-rf and pytest (`.ci/run` installs the Python packages). The benches and `make check` run through `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## 4. Sources

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics `gotrim_core`, `gotrim_dac`, `gotrim_sensor`, `gotrim_cmp`, with symbols; the netlists are made from these |
| `spice/gotrim.spice` | hand-written top level |
| `rtl/` | the calibration FSM, its cosimulation wrapper and build script |
| `benches/` | ngspice benches and the `cal` command bench |
| `python/gotrim/` | measurement code: raw files, S-parameters, stability, noise figure, hand values |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and of the bench methods |
| `doc/` | design review and failure notes |

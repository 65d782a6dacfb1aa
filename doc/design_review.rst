.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was read by reviewers who had only the specification and the plan.
They worked cases by hand and by low-frequency nodal solves. A second reading
of the revised plan added DR-9 to DR-13, and a third reading added R3-1 to
R3-3. The first cut of the circuit was then read and rerun (DR-14 to DR-24),
and the revised plan read once more (DR-25 to DR-29). The drawn design was then
read and rerun (DR-30 to DR-36), and the plan revised for the drawn core, the
calibration and the gain modes was read again (DR-37 to DR-41). Each finding is listed below with its failing case, its severity, the
fix now in the design, and the bench or test that covers it in this project.
A finding whose covering bench is not yet built says so.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gain does not follow Gm1·Rf2 at the planned Rs2, because Rs2 keeps
       G'm2·RL near 1 (S21 of 0.6 to 4.2 dB at Rs2 = 40 Ω).
     - high
     - Core sized from the full nodal solution and then from simulation:
       Rf2 428 Ω (1.5 units of the resistor shared with R_sense), Rs2
       18.5 Ω and Rf1 165 Ω at tt (``oppoint``, schematic), above the 150 to
       300 Ω of Rf2 first planned; the values were set by simulated S21,
       bandwidth and match at the typical code.
       The trip ratio comes from simulated S21 against the bias current.
     - ``oppoint`` prints the equation and nodal values, ``sparams`` the simulated ones, side by
       side. ``make sweep`` prints S21 at every code.
   * - DR-2
     - The Rf1 level shift has no working window at ss, −40 °C, 1.62 V.
     - high
     - Rf1 returns to M1's gate through Cf1, and M1's gate is biased from a
       replica through a res_high_po bias resistor.
     - ``oppoint`` prints the headroom of each pfet source and the ratio of
       M1's current to its mirror at the calibrated code.
   * - DR-3
     - A divider anchored at the sensed gate drives DC through the gate
       filter, or puts SNS and TAP far apart.
     - high
     - The replica pair takes its bias from VBN, the step resistor is fed by
       a matched source and sink, and SNS and TAP are both drops from VDD
       across the same resistor unit.
     - ``oppoint`` prints the net divider current into VBN. ``make sweep``
       prints V(SNS) − V(TAP) at every code.
   * - DR-4
     - A StrongARM operating point holds no decision, so an operating-point
       search can settle at either rail.
     - medium
     - Each decision is the sensor's operating point followed by one
       comparator clock in transient from precharge. A decision that is not
       within 10% of a rail fails the run.
     - Every searching bench. The test copy with the comparator inputs
       swapped is in ``tests/test_swapped_comparator.py``.
   * - DR-5
     - SAR steps cannot settle through the port coupling capacitors when M1's
       gate is on IN.
     - high
     - The sensor reads VBN, which drives no resistor (see R3-1). The
       application couples the pins through 6.8 nF (DR-28).
     - ``cal`` runs with 6.8 nF, 1 nF and 100 pF and prints the three codes
       beside the operating-point search's code (row ``code_agreement``). The
       datasheet's operating conditions give the coupling and IN's settling
       after done at each corner.
   * - DR-6
     - The DAC LSB and span miss the budget and the crossings.
     - high
     - IB = Iu·(10 + code) with Iu about 11.8 µA at tt, a span of 4 to 1,
       with the typical corner at code 8.
     - Row ``code_range`` (codes 2 to 29 at every corner) and
       ``mc_code_range`` at ff_low_vdd. ``make sweep`` prints S21, its step
       and power at every code. The step across the trip at ss is 0.28 dB
       (codes 5 to 6, ``make sweep CORNER=ss`` on the extracted core).
   * - DR-7
     - The gain-error shares do not give 29 of 30 samples.
     - medium
     - Systematic error at ss of at most 0.3 dB and a mismatch sigma of at
       most 0.25 dB.
     - Row ``mc_yield`` (30 samples at ss, 1.62 V, −40 °C). The datasheet
       gives the samples' mean and sigma from the last sign-off run and the
       300-sample run (``make mc300``). Sigma is over its 0.25 dB share, listed
       in ``signoff/pending`` as ``mc_sigma``.
   * - DR-8
     - The power budget names no code and does not add up.
     - medium
     - Power is budgeted at the typical code plus three LSB, all branches
       counted.
     - ``cal`` prints power with its code. ``make sweep`` prints power at
       every code.
   * - DR-9
     - A one-sided replica pair reads a secant gm that moves with corner.
     - high
     - The replica gates sit at VBN ± ΔV/2.
     - ``oppoint`` prints ``replica_gm_error_pct``. The replica cascodes are
       now 124/0.2 µm and 64/0.2 µm, so the two replica drains sit within
       30 mV of each other at the trip; the error on the extracted core is
       −0.1 to −3.6% at five corners, still above the 1% aim because the
       secant over ΔV differs from the mean of the two end gm values. The
       miss is listed in ``signoff/pending`` as ``replica_gm``.
   * - DR-10
     - The sensor pair's offset uses up the mismatch budget.
     - high
     - The trip error sigma is held to 1.8% of gm by the pair's area against
       ΔV.
     - ``mc`` at ss. The 300-sample run by block is not yet made.
   * - DR-11
     - The current-difference extraction has no headroom and multiplies
       errors.
     - high
     - The subtracting device sits at the same source-drain voltage as its
       reference.
     - ``oppoint`` prints ``sense_current_error_pct``: within ±0.1% on the
       extracted core at five corners against the 1% aim, with the pfet loads
       at 1152/0.3 µm and the common gate at 48/0.15 µm.
   * - DR-12
     - MB does not sit at M1's drain voltage, so M1 carries 9 to 18% more
       than its mirror.
     - medium
     - See R3-2: M1 and MB are both cascoded from one VCAS at one current
       density, so their drain voltages agree by construction.
     - ``oppoint`` prints the ratio of M1's current to its mirror and the
       current in Rf2.
   * - DR-13
     - The global loop opens below 3 MHz, and no bench sees it.
     - medium
     - The bias resistor is held to 0.5 to 0.9 kΩ and the step is referred
       to |S21| at 100 MHz.
     - ``sparams`` prints ``k_lf_min`` from 100 kHz. The step measurement is
       tested on a two-pole response with a slow doublet.
   * - R3-1
     - VBN drives M1's gate resistor, so after a code step it waits on the
       1 nF at IN, and the search decides on a wrong bias.
     - high
     - M1's gate is biased from a second cascoded diode, MB2, so VBN drives
       gates only.
     - Row ``code_agreement`` of the project's configuration: ``cal`` with
       1 nF and with 100 pF must settle within one LSB of the search's code
       at every corner.
   * - R3-2
     - A cascoded diode cannot hold MB's drain above its gate at VDR, and a
       cascode gate for that drain would sit above the supply at ss.
     - high
     - The drain reference is dropped. M1, MB, MB2 and the sensor replicas
       each sit under an nfet cascode from one VCAS, in a low-voltage
       cascode arrangement.
     - Rows of the project's configuration, from ``oppoint`` at every
       corner: ``mirror_ratio`` (M1's current against ten times MB's, 0.97
       to 1.03), ``replica_drain`` (the replica pair's mean drain against
       MB's, within 50 mV) and ``sat_margin`` (least Vds − Vdsat of M1, MB,
       MB2, the replicas and their cascodes, at least 20 mV).
   * - R3-3
     - Each reset in a mismatch search could draw new devices, so no single
       sample would be calibrated.
     - medium
     - The search sets the code with alter and no reset. Every search watches
       one sensor device's drawn threshold shift and fails the run if it
       changes. With ngspice 45 and a fixed seed, alterparam and reset were
       also seen to keep the draw.
     - ``tests/test_mismatch_draw.py``, and every searching bench.
   * - DR-14
     - Cf1's metal3 bottom plate (about 2.2 pF on M2's source) was missing from the
       schematic, and S11 at ss fell to −7.8 dB with it.
     - high
     - Superseded by DR-31 and DR-40: Cf1 is 100 cap_mim_m3_2 units (180 pF),
       whose metal4 plate lies farther from the substrate, and Cs2 is a MIM of
       its own. The schematic view keeps the plate as a labelled estimate that
       the netlists for LVS leave out.
     - ``sparams`` S11 row at five corners on the extracted core; ``core`` bench
       (``core_bw``) in ``signoff/gotrim_core.toml``.
   * - DR-15
     - Comparator kickback moved the calibration threshold by 1 to 2 LSB with the
       previous decision.
     - high
     - A preamplifier (loaded pair, gain 3.8 to 6.4) ahead of the StrongARM, off when
       EN is low.
     - Rows ``cmp_threshold`` and ``cmp_quarter_lsb`` (``cmp`` bench, the whole
       block held at the corner's code, both histories, threshold referred to
       SNS − TAP) at every corner; row ``code_agreement`` from ``cal``.
   * - DR-16
     - The saturation row left out MCN2 in triode at ss and the pfet sources with 42
       to 46 mV.
     - high
     - MCN2 and MPC4 removed, VCASP and VCAS from self-biased stacks (MPVA/MPVB,
       MVA/MVB), pfet sources at half density.
     - Row ``sat_margin`` from the ``oppoint`` bench, over every biased device of
       core, sensor and DAC, the core's found by connection in the extracted
       netlist; the worst device is named in the log.
   * - DR-17
     - The step figure passed an inverted or absent response.
     - medium
     - Overshoot is the peak above the fast plateau, referred to the step's own sign;
       inverted, absent or unsettled responses fail.
     - ``tests/test_step_noise.py``; row ``stability``.
   * - DR-18
     - The start-up figure compared clocked and unclocked supply current.
     - medium
     - The reference is a transient at full supply under the same clock.
     - Row ``startup``; a run without the ramp read 0.0005% at ff (schematic, outside
       CI). The sensor's idle state once added a slow leak to this figure (1.6% at
       ff, see the failure notes); row ``replica_idle`` now guards it.
   * - DR-19
     - Ten mutations of the measurement code survived the tests.
     - medium
     - Known-answer tests of K and Δ in both port orders, an asymmetric two-port,
       step and noise figure on simulated networks, the mc window's edges.
     - ``tests/test_figures.py`` and ``tests/test_step_noise.py``; the ten mutations
       were rerun on a throw-away copy and all were caught.
   * - DR-20
     - The mirror ratio fell to 0.946 at ff, 1.62 V, −40 °C, and codes reached 31 in
       mismatch at ff_low_vdd.
     - high
     - Bias cascodes of MB and MN1 at L 0.2 µm and pfet sources at half density; the
       DAC is IB = Iu·(10 + code) with Iu about 11.8 µA at tt.
     - Rows ``mirror_ratio`` and ``code_range`` at five corners, ``mc_code_range``
       (30 samples at ff_low_vdd); ``make crossings`` (``doc/crossings.md``).
   * - DR-21
     - Rf2 and R_sense were different resistors, so their ratio moved with the
       resistor corner.
     - medium
     - Both are made of one res_high_po_5p73 unit of L 3.75 µm: Rf2 is 1.5 units,
       R_sense 1 unit.
     - ``drift`` figure and the crossings with resistors against transistors (``make
       crossings``).
   * - DR-22
     - CI failed on the distribution's Python (PEP 668).
     - medium
     - The measurement code runs from ``build/venv``, made by ``make venv``.
     - ``.ci/run`` on a clean clone with an empty HOME and a plain PATH.
   * - DR-23
     - Noise figure 9.9 dB at 500 MHz.
     - stretch
     - MOS decoupling of VCAS, VBN, GP and VCASP (kept); decoupling VB2 (reverted).
       Less gm in MP1 was not tried, for lack of headroom.
     - ``noise`` bench prints NF at three frequencies and the five largest
       contributors; the missed stretch stands in ``signoff/pending`` as
       ``nf_stretch``.
   * - DR-24
     - The hand values were far from the design without a reason.
     - low
     - The nodal solve takes the simulated gm and go of M1 and M2.
     - ``oppoint`` prints the equation values, the nodal S21, S11 and S22 and the
       values they use; the nodal S21 is about 0.7 dB above the simulated one
       at tt, because the solve leaves out the device capacitances. The
       datasheet's feedback-resistor section (``make datasheet``) sets the
       equation, nodal and drawn values of Rf1 and Rf2 side by side with the
       reason they differ.
   * - DR-25
     - The replica pair's offset uses most of the mismatch budget.
     - medium
     - Not mended. The pair now sits in the extracted core, whose devices are
       renumbered, so ``mc`` prints only the preamplifier's share
       (``preamp_offset_mv``); the shares of sigma by block are the next part of
       the calibration work.
     - ``mc`` at ss on the extracted core; sigma 0.28 dB against the 0.25 dB
       budget, with 30 of 30 in the window; listed in ``signoff/pending`` as
       ``mc_sigma``.
   * - DR-26
     - One fixed-current string seemed unable to set both TAP and the gates.
     - answered
     - The string's cascode takes up the difference; the tap string is 5 units, which
       centres the calibrated S21 on the extracted core.
     - The crossings at 1.62 and 1.98 V (``make crossings``).
   * - DR-27
     - Capacitance-only extraction hides the source and plate-return resistances.
     - high
     - The core is placement and short, wide straps. M1, MB, MB2 and the replica
       pair share one row of fingers and one star, linked to the VSS pin by
       0.011 Ω. F1 and S2 leave the MIM array as metal5 over metal4, Rs2 lies
       under M2 on the VSS strap, and a p-tap ring surrounds the array.
     - ``make layout`` prints every path's squares, resistance, share of its
       element, current density and via current, and writes them to
       ``build/layout/gotrim_core_wires.spice``. The worst are 0.41% of Rf1
       and 0.45% of Rs2 (limit 1%) and 0.36 mV between compared sources
       (limit 1 mV), and every density and via current is within half its
       limit.
   * - DR-28
     - A 1 nF coupling capacitor costs the match at 10 MHz.
     - medium
     - The stated application coupling is 6.8 nF, and ``cal`` runs with it, with 1 nF
       and with 100 pF.
     - Rows ``application_match`` and ``code_agreement`` from ``cal``. The
       datasheet's operating conditions state the coupling.
   * - DR-29
     - A fixed comparator bound is half an LSB at the top codes.
     - low
     - The bound is a quarter of the smallest LSB at the sensor over codes 2 to 29:
       0.65 mV.
     - Row ``cmp_threshold`` at every corner.
   * - DR-30
     - Track resistance left out of the extraction broke S11 and the calibration:
       the channel router ran each net across the 941 µm core (about 21 Ω in
       series with Rf1, 3.5 Ω between M1's star and the VSS pin).
     - high
     - The core is redrawn as placement and short, wide straps (DR-27). The
       layout script writes its estimates as series resistors, and the
       ``wires`` bench simulates the extracted core with them inserted.
     - Rows ``wires_s21``, ``wires_s11``, ``wires_s22``, ``wires_path_share``
       and ``wires_density`` at five corners; the bench prints the shift of
       code, S21, bandwidth, S11 and S22 against the core alone. ``make
       wire-check`` compares the estimates with a resistance extraction by
       Magic once, outside CI (``doc/wire_check.md``). Planted fault
       ``thin_vss_strap``.
   * - DR-31
     - Cs2 was a parasitic: S2's only capacitance was Cf1's bottom plate
       (3.07 pF), which the schematic lacked.
     - high
     - Cs2 is a cap_mim_m3_1 of its own (27.2 µm square, 1.32 to 1.68 pF over
       the cap corners). The plate of Cf1 on cap_mim_m3_2 is 1.26 pF on the
       extracted core, below Cs2. The schematic view keeps a 1.22 pF estimate
       (``lvs_ignore``), and its S2 capacitance is within 2% of the extracted
       core's at ss.
     - ``model`` prints ``s2_cs2_pf``, ``s2_plate_pf`` and ``s2_total_pf`` at
       every corner; the datasheet gives them at the low and high cap
       corners. ``sparams`` at five corners.
   * - DR-32
     - Reset released at the end of the supply ramp calibrated to the wrong
       code: the bias was not up when the MSB was decided (code 16 in place
       of 3 at ss, 1.62 V, −40 °C).
     - high
     - The start-up device of DR-41 brings the bias up within 0.32 µs, and
       the logic waits a settle count of 8 clocks (0.8 µs) after reset
       release, at least twice the slowest start-up at any corner or
       crossing, before its first trial. ``cal`` releases reset at the end of
       its 1 µs supply ramp. RST_N is also released only once IREF stands,
       since the search trims against it, as the README and the datasheet's
       start-up and timing section say.
     - ``cal`` at five corners: rows ``code_agreement`` (the logic's code with
       6.8 nF, 1 nF and 100 pF against the search's) and ``function``; it
       prints ``done_after_release_us``. The logic testbench and the reset
       test check en, done and the held code edge by edge through the settle
       count (rows ``fsm_bench`` and ``fsm_reset``); the flow reruns on the
       new logic (rows ``flow_setup``, ``flow_hold``). No bench ramps IREF;
       ``cal`` draws it from the ramp's start.
   * - DR-33
     - A search transient stalled at a nominal corner and in about one
       mismatch draw in a hundred.
     - high
     - The cause was the bench fixture: its 1 µF DC blocks lay between two
       free nodes, which at femtosecond steps left Newton's iteration short
       of its tolerances. The blocks now sit on the port sources' side (see
       the failure notes). Every decision transient of the search is bounded
       by 2000 accepted time points, and one that reaches the bound fails its
       run; no bench is stopped by a clock.
     - Every bench that searches (``sparams``, ``mc``, ``cal``, ``wires``,
       ``oppoint``, ``noise``, ``step``, ``drift``, ``model``); ``make mc300``
       (300 samples at ss on the extracted core, outside CI) and ``make
       crossings``. A test runs the search with a bound too small for one
       transient and checks that the run fails.
   * - DR-34
     - Kickback reached the sensor through TAP's cascode, which the
       comparator bench, driven from ideal sources, could not see.
     - medium
     - The cmp bench runs the whole block at the corner's searched code, with a
       source between the sensor's SNS and the comparator, and bisects the
       threshold after a forced 1 and a forced 0, referred to SNS − TAP. In
       place the preamplifier's outputs rose 0.49 to 0.90 V above VDD at each
       falling clock edge, from the StrongARM's reset charge; the two loads
       now share a resistor to VDD (RALC) and carry 0.3 pF of MIM each, which
       keeps them at least 0.2 V under VDD.
     - Rows ``cmp_threshold``, ``cmp_quarter_lsb`` (threshold within a quarter
       of the local LSB), ``cmp_decision`` and ``cmp_preamp_rails`` at five
       corners; the bench prints the kick at SNS and TAP.
   * - DR-35
     - ``make mc VDD=1.62 CORNER=ss`` exited 2, because 6 of 30 samples settled
       below code 2.
     - medium
     - With the tap string of five units and the replicas in the core, the
       30 samples at ss settle on codes 2 to 10 and those at ff_low_vdd on
       codes 11 to 22 (extracted core). The step of S21 across the trip is
       0.28 dB at ss (codes 5 to 6), within the 0.3 dB LSB budget.
     - Row ``mc_code_range`` at ff_low_vdd in CI; ``make mc VDD=1.62
       CORNER=ss`` exits 0; ``make sweep`` prints the step at every code.
   * - DR-36
     - Smaller findings: done time measured from t = 0, one schematic
       circuit fault, the model's S11 and bandwidth errors unstated, slips
       that survived the tests, stale device and coupling notes, device-level
       rows rather than interdigitated fingers.
     - low
     - The datasheet gives done after reset release. A schematic slip, Rf2
       with one unit fewer in the schematic and the layout script alike, is a
       planted fault. The model bench prints its bandwidth and S11 errors,
       and the README and the datasheet state them. Tests catch the model's
       poles swapped in a table row, the stub table's corner columns swapped
       (the logic bench reads the header), a step peak search that skips
       the tail and the sign of the model's S21 error. The notes are
       corrected, and M1, MB, MB2 and the replicas share one row of fingers
       (DR-30).
     - Planted fault ``missing_rf2_unit`` (row ``s21``); ``tests/test_slips.py``;
       the datasheet's timing section.
   * - DR-37
     - A switch near 0.9 V has no gate drive at ss, so a switched gain leg at
       D1, OUT or IN breaks the 12 dB mode.
     - high
     - Covered by the later part that adds the 18 dB mode; this core leaves room
       beside Rs2 and Rf2 for legs switched at VSS potential. The same finding
       ruled out a series switch between VBN and the sensor's gate string
       (see DR-39).
     - Not yet built: the gain bench.
   * - DR-38
     - Switching Rf2 and Rf1 alone cannot give the 18 dB match.
     - high
     - Covered by the later part that adds the 18 dB mode.
     - Not yet built: the ideal-switch solution and the gain bench.
   * - DR-39
     - A separate sense ground would carry the replica current unseen by
       capacitance-only extraction.
     - medium
     - The replica pair and its cascodes sit in the core, in M1's row of
       fingers and star (star link 0.011 Ω). The sensor cuts them after done
       through the cascodes' gate, which it drives on a port of its own
       (RCG): VCAS through a pass gate while searching, VSS after. Pulling
       RGP and RGN to VSS would load VBN through the gate string, a switch
       between VBN and the string has no gate drive at ss, and cutting the
       drains left the sensor's loads leaking or their bias slow at enable
       (failure notes).
     - Row ``replica_idle`` (current into the replica drains after done, from
       the ``cal`` transient, at most 1 µA); rows ``replica_drain``,
       ``mirror_ratio`` and the ``wires`` rows with the star link inserted.
   * - DR-40
     - The plate falls below Cs2 only with Cf1 on the upper MIM, whose metal4
       and metal5 plates the supply straps over the array would short.
     - low
     - Cf1 is on cap_mim_m3_2, and the supply straps run beside the array. 60
       units failed S11 at 10 MHz (−6.95 dB at ff_low_vdd on the schematic), so
       Cf1 is 100 units.
     - ``sparams`` at five corners; the datasheet's table of Cs2, plate and
       their sum.
   * - DR-41
     - A long settle count overruns the calibration transient.
     - low
     - A start-up device (MSU, on while VBN floats high and VCAS is low) brings
       the bias up within 0.32 µs of the supply reaching 1.62 V at every
       corner on the extracted core, and is off once the bias stands. The
       logic's settle count is 8 clocks, so done comes 1.85 µs after reset
       release, well inside the calibration transient.
     - Rows ``startup_time`` (``startup.startup_us``, at most 0.5 µs) and
       ``startup_off`` (VCAS at least 150 mV above VBN after done) at five
       corners; the crossings print ``startup_us``.

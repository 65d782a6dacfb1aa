.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was read by reviewers who had only the specification and the plan.
They worked cases by hand and by low-frequency nodal solves. A second reading
of the revised plan added DR-9 to DR-13, and a third reading added R3-1 to
R3-3. The first cut of the circuit was then read and rerun (DR-14 to DR-24),
and the revised plan read once more (DR-25 to DR-29). Each finding is listed below with its failing case, its severity, the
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
       and power at every code. The step above ss's code is 0.34 dB, listed
       in ``signoff/pending`` as ``lsb_ss``.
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
     - ``oppoint`` prints ``replica_gm_error_pct``. It reads −7 to −15% on
       the schematic at five corners against the 1% aim, because the two
       replica cascodes carry currents 2:1 apart; the miss is listed in
       ``signoff/pending`` as ``replica_gm``.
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
     - ``oppoint`` prints ``sense_current_error_pct``: −4.2 to +4.0% on the
       schematic against the 1% aim, listed in ``signoff/pending`` as
       ``sense_current``.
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
     - Cf1 is 140 cap_mim_m3_1 units (255 pF) in one layer, Cs2 has no MIM of its own
       and is the plate. A stacked Cf1 could not be drawn with the kit's
       generators (see the layout notes in the failure list). The schematic
       carried a 1.79 pF plate estimate until the core was drawn, and the
       extracted core now carries the plate.
     - ``sparams`` S11 row at five corners on the extracted core; ``core`` bench
       (``core_bw``) in ``signoff/gotrim_core.toml``.
   * - DR-15
     - Comparator kickback moved the calibration threshold by 1 to 2 LSB with the
       previous decision.
     - high
     - A preamplifier (loaded pair, gain 3.8 to 6.4) ahead of the StrongARM, off when
       EN is low.
     - Row ``cmp_threshold`` (``cmp`` bench, both histories, inputs through the
       sensor's source resistances) at every corner; row ``code_agreement``
       from ``cal``.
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
       CI).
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
     - Not mended: the pair's share is printed per sample (``pair_error_pct``), with
       the preamplifier's (``preamp_offset_mv``).
     - ``mc`` at ss; sigma 0.38 dB on the schematic against the 0.25 dB budget, with
       the yield met; listed in ``signoff/pending`` as ``mc_sigma``.
   * - DR-26
     - One fixed-current string seemed unable to set both TAP and the gates.
     - answered
     - The string's cascode takes up the difference; the tap string is 4 1/6 units.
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

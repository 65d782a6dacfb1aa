.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was read by reviewers who had only the specification and the plan.
They worked cases by hand and by low-frequency nodal solves. A second reading
of the revised plan added DR-9 to DR-13, and a third reading added R3-1 to
R3-3. Each finding is listed below with its failing case, its severity, the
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
       Rf2 406 Ω, Rs2 18.5 Ω and Rf1 185 Ω at tt (``sparams``, run of
       2026-12-24), above the 150 to 300 Ω of Rf2 first planned; the value was
       set by simulated S21 and bandwidth at the typical code.
       The trip ratio comes from simulated S21 against the bias current.
     - ``sparams`` prints the equation, nodal and simulated values side by
       side. ``make sweep`` prints S21 at every code.
   * - DR-2
     - The Rf1 level shift has no working window at ss, −40 °C, 1.62 V.
     - high
     - Rf1 returns to M1's gate through Cf1, and M1's gate is biased from a
       replica through a res_high_po bias resistor.
     - ``sparams`` prints the headroom of each pfet source and the ratio of
       M1's current to its mirror at the calibrated code.
   * - DR-3
     - A divider anchored at the sensed gate drives DC through the gate
       filter, or puts SNS and TAP far apart.
     - high
     - The replica pair takes its bias from VBN, the step resistor is fed by
       a matched source and sink, and SNS and TAP are both drops from VDD
       across the same resistor unit.
     - ``sparams`` prints the net divider current into VBN. ``make sweep``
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
     - The sensor reads VBN, which drives no resistor (see R3-1). The pins
       accept up to 1 nF of coupling.
     - ``cal`` runs with 1 nF and with 100 pF and prints both codes beside the
       operating-point search's code.
   * - DR-6
     - The DAC LSB and span miss the budget and the crossings.
     - high
     - IB = 10 µA·(12 + code), a span of 3.6 to 1, with the typical corner
       near code 11.
     - ``make sweep`` prints S21, its step and power at every code.
   * - DR-7
     - The gain-error shares do not give 29 of 30 samples.
     - medium
     - Systematic error at ss of at most 0.3 dB and a mismatch sigma of at
       most 0.25 dB.
     - ``mc`` prints each sample's S21, whose mean and sigma ``signoff sim``
       reports. The schematic run of 2026-12-24 at ss, 1.62 V, −40 °C gave
       30 of 30 samples in the window, mean 12.03 dB and sigma 0.27 dB: the
       yield is met, but sigma is 0.02 dB over its share.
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
     - Not yet covered: the tangent-gm check at every corner is planned for
       the sensor's own bench.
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
     - Not yet covered by a printed figure.
   * - DR-12
     - MB does not sit at M1's drain voltage, so M1 carries 9 to 18% more
       than its mirror.
     - medium
     - See R3-2: M1 and MB are both cascoded from one VCAS at one current
       density, so their drain voltages agree by construction.
     - ``sparams`` prints the ratio of M1's current to its mirror and the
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
     - Rows of the project's configuration, from ``sparams`` at every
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

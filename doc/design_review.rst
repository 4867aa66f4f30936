Design review
=============

The plan was reviewed against the specification before design, by hand calculation and
from the kit's model cards. A second reading of the plan added S1 to S3, the review of the
first circuit added R13 to R30, the review of the whole build R31 to R36, and R49 is a corner
that no bench ran. Each row gives the failing case, its severity, the fix in the design and
the bench or run that covers it. Rows whose bench is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The CTAT loop gain left out gm R_C of the pass device, so a pass-gate capacitor large
       enough for 60 degrees would take 4 to 13 us to slew at wake from the OTA's current.
     - serious
     - Miller capacitor (1 pF) from the pass gate to the R_C node through a nulling resistor
       above 1/gm of the pass device, and a replica fast start that pulls the pass gate down
       until a quarter-size replica carries half its final current.
     - ``loop`` at every corner; ``wake`` at ss_cold in both ranges.
   * - R2
     - The trim DAC's gate line (79 units) was charged only by I_DREF, so leg B missed 0.1% at
       5 us at code 57 and READY rose early.
     - serious
     - Long, narrow DAC units in strong inversion, and a replica fast start on the DAC line
       and on the leg gate line.
     - ``wake`` at codes 32 and 57 in both ranges; ``top.ready_margin_us``.
   * - R3
     - I_HOT rectified in an NMOS diode sinks current, while the summing node adds sourced
       currents, so the hot-end correction has the wrong sign.
     - serious
     - Rectified in a PMOS diode fed by an NMOS PTAT sink and a PMOS CTAT source, its PMOS
       copy sources into the summing node.
     - ``span`` at every corner; ``model`` prints ``ihot_hot_na`` at 125 C (the span bench
       printed it until the summing mirror was drawn).
   * - R4
     - One degeneration resistor for both ranges drops 1 V in the high range and leaves too
       little headroom at ff, 125 C and 3.0 V with an 11.5 kOhm gauge.
     - serious
     - Each leg is four sections of 25 uA with 12 kOhm each, and the high range enables three
       more sections through their cascode gates, so the drop is 0.3 V in both ranges with no
       switch in the degeneration path.
     - ``compliance`` at every corner; ``trim`` in both ranges. The crossing run at ff, 125 C
       and 3.0 V has not been run yet and is listed as pending.
   * - R5
     - The settling budget summed to 3.9 us and left out the leg line's own tail.
     - moderate
     - Settling budgeted as fast-started slews plus the small-signal tail.
     - ``wake`` at every corner.
   * - R6
     - A 16 um2 DAC unit at 22 nA sits in weak inversion at ss_cold, so its sigma is 2.7 to
       3.7% and the major carry can fail.
     - moderate
     - Units of 0.5 um by 20 um, about 0.2 V of overdrive at 25 nA.
     - ``dnl`` under mismatch at every corner in both ranges.
   * - R7
     - With VDD up before VDDL the level shifters start undefined and may enable the source.
     - moderate
     - A VDD-domain detector in every level shifter holds OUT low while VDDL is absent at
       power-up.
     - ``startup`` and ``top`` with VDD first and VDDL first.
   * - R8
     - Just above the I_HOT knee the rectifier carries a few nA and charges its node slowly
       at wake.
     - moderate
     - The wake bench runs a third wake at 50 C, about 8 C above the knee near 42 C.
     - ``wake`` at 50 C.
   * - R9
     - A trimmed code moves leg B by up to 2.5%, so the typical function row would fail in
       normal use.
     - moderate
     - ``top.leg_error_pct`` is taken at code 32 with a matched gauge; code 57 serves the
       ready margin.
     - ``top`` at tt.
   * - R10
     - VBE is 0.68 V at 2 uA, not 0.8 V, so the PTAT share is near 50%.
     - note
     - The share and the I_HOT copy ratio were set by simulation (see the design notes).
     - ``span`` at every corner.
   * - R11
     - The top transient is near 8 minutes rather than 3.
     - note
     - The CI budget carries it.
     - CI time in the closing note of each run.
   * - R12
     - VDDL's share of the power-down current must be counted.
     - note
     - ``sleep`` runs the whole circuit with its sequencer and counts both supplies.
     - ``sleep`` at every corner.
   * - S1
     - If the clock stops as WAKE falls, two synchroniser flip-flops never pass the fall, so
       EN and READY stay high and about 240 uA is drawn in sleep.
     - serious
     - WAKE low clears the synchroniser, EN and READY asynchronously.
     - ``sleep`` enters from a high-range wake with the last clock edge before WAKE falls;
       the sequencer's logic bench drops WAKE with the clock stopped.
   * - S2
     - A slip of the DAC ratio (LSB 0.07% instead of 0.1%) passes DNL, step and drift rows,
       although the bridge can no longer be balanced.
     - serious
     - The trim bench prints the imbalance left at 27 C (``trim.trim_residual_pct``), and
       the DAC bench prints its reach at codes 0 and 63; the project's own rows bound both.
     - ``trim`` and ``dnl`` under mismatch at every corner.
   * - S3
     - A range or trim change between WAKE rising and the synchronised edge takes effect in
       the same wake.
     - moderate
     - RANGE_IN and TRIM_IN are held in latches that close when WAKE rises.
     - The sequencer's logic bench changes both inputs between WAKE rising and EN rising.
   * - R13
     - Transients with logic edges stopped with a time step too small a nanosecond or two into
       a clock, enable or supply edge, so the whole-circuit, start-up and sleep rows and most
       DAC staircases were unmeasured, and ``make`` failed at its last step on a new clone.
     - serious
     - 30 fF from every node to ground (``cshunt``), with the trapezoidal method, xmu = 0.4,
       reltol = 1e-4 and rshunt = 1e12, and self-heating off in the core's three bipolars
       (the start-up bench at ff_hot stopped at 143 us on a NaN in their thermal network). The
       setting is stated beside the figures in the README and the design notes. The DAC and
       trim benches no longer step through codes (R22).
     - A whole signoff run with every simulation run to its end at every corner and in every
       mismatch sample.
   * - R14
     - The leaf schematics were written by a program from device lists, 216 symbols in
       ptat_core with no wire and every pin a label, so no mirror, pair or cascode could be
       seen in xschem.
     - serious
     - The seven leaves drawn in xschem as the sources, with wires for the signal paths and
       labels for supplies and long bias lines. The writer and the device lists are removed.
     - The netlists from the drawings against those from the device lists: device lines
       sorted with instance names and bus brackets dropped, identical for all seven cells,
       and Netgen under the kit's setup matched each pair uniquely with no property error.
       The figures of a whole signoff run against those of the run before.
   * - R15
     - The PTAT core's copies for Q3, the OTA, the cascode bias and the fast starts were drawn at
       L = 4 um against the core's 8 um, and several mirrors set a ratio with one wide device
       against a narrow one, so their ratios carried a narrow-width error that moves with
       process and temperature.
     - moderate
     - A 4 by 8 um PTAT unit at 1 uA, two for each core device, and every copy a count of it.
       The same rule in every block: the CTAT mirror in 4 by 8 um units, the summing diode as
       four 2 by 8 um units, the leg devices as ten fingers of the reference's 1.5 um, the
       DAC's fast-start replica as four DAC units. Where a ratio is not whole (leg B's 30/31,
       I_REF, I_DREF, the leg cascode bias, the I_HOT copy, the CTAT fast-start replica) the
       width is scaled and the reason is written beside the device. The removed width error
       had been fitted into the sizes, so I_REF, I_DREF and the I_HOT copy were fitted again
       (see the design notes).
     - span, supply, dnl and wake at every corner; the wake bench prints the number of boost
       devices left on, judged from their gate and line voltages. It printed the fast-start
       thresholds as device currents until the summing mirror was drawn, and the extraction
       renumbers devices.
   * - R16
     - At wake the legs overshot to 1.6 times final in the low range and 1.95 times in the high
       range, past the output's compliance on an 11.5 kOhm gauge.
     - moderate
     - The start-up now mirrors the excess current of its sense node 32 to 1 onto PG, so its
       pull fades as the core current rises, and a 10 uA kick brings the leg cascode line
       down before I_REF pulls the leg gate line. The wake bench prints the largest overshoot
       as ``wake.overshoot_pct``, bounded by the project row wake_overshoot.
     - wake at every corner, both ranges.
   * - R18
     - ``make check`` failed on a new machine for want of pytest, which only .ci/run installed.
     - moderate
     - requirements.txt, installed with pip by ``make`` and ``make check`` before they run;
       the Debian packages named in the README and installed by .ci/run where missing.
     - ``make`` and ``make check`` in a fresh clone with an empty HOME.
   * - R19
     - The code search left up to 6.5% where 0.1% is due (ff_hot, low range), and READY was
       not seen high before the sleep at ff_hot. In the run of the first circuit with 30 fF the
       trim staircase at ff_hot, low range, sample 4 stopped at 7.2 us, and the deck's code
       loop went on with the vectors that ended near code 29, so both searches returned code
       31 (2.56% left). In the run of the drawn schematics a dc sweep found no operating point
       at -40 C (ss_cold, low range, sample 9) and read 6.09% of drift. READY was missed in
       sleep runs that stopped before it was read.
     - serious
     - The trim bench fails on a stopped transient or an unsolved operating point, takes its
       code search from the bit weights of a 2.8 us static-code run, and starts each
       temperature sweep at 27 C. The sleep bench now runs to its end at every corner.
     - trim at every corner and sample, sleep at every corner.
   * - R17
     - Power-down at ff_hot was 1.92 uA against 1 uA, 1.89 uA of it the sequencer's leakage from
       VDDL.
     - serious
     - The sequencer's supply is switched off in sleep (R29). The sleep bench draws 0.646 uA
       at ff_hot, 0.132 uA at tt and 0.029 uA at ss_cold, with both supplies counted.
     - sleep at every corner, both supplies counted.
   * - R21
     - By the kit's 125 C leakages, dropping the input latches or the applied flip-flops leaves
       1.3 to 1.5 uA; only range and trim held on the VDD side, or the sequencer switched off,
       reaches below 1 uA.
     - serious
     - Range and trim are captured as WAKE rises in seven latches on the always-on supply,
       beside the switched sequencer, whose own latches and flip-flops are unchanged. The
       sequencer bench keeps every check. In the top bench a trim change between WAKE and EN
       waits for the next wake at every corner.
     - sleep at every corner; logic and reset benches; top at every corner.
   * - R23
     - VDD at 3.6 V with VDDL at 1.08 V, and VDD at 3.0 V with VDDL at 1.32 V, put VDDL-driven
       pull-downs against VDD-driven loads in the level shifters and their VDDL detector.
     - serious
     - No change was needed: at both crossings the start-up bench gave a current ratio of 1.00
       and the wake bench settled in 4.02 us and 4.25 us (crossings run of 1ae345d).
     - startup and wake at both supply crossings (doc/crossings.rst).
   * - R20
     - With its deck run to the end, startup at ss_cold left the PTAT core at zero current after
       a slow VDD ramp under VDDL with EN high, and after a VDDL cycle (current ratio 0.0001):
       the start-up's node X was held down by its core-copy sense device at a current ten
       thousand times below the working one.
     - serious
     - The start-up senses one PTAT unit (MSR) through a diode and a mirror (MSD, MSC) against a
       0.45 uA pull-up, so X falls only once the core carries 35 to 55% of its working
       current. The start-up bench has fast and slow VDD ramps in both supply orders.
     - startup at every corner; the fault ptat_startup_gate_grounded.
   * - R22
     - A whole run took 25 minutes, most of it in three top transients and 120 code staircases
       of 13.8 us, and more configurations were to come.
     - serious
     - DNL, smallest step, LSB, reach and the code search are built from six bit weights taken
       in a 2.8 us run of static codes; codes 31 and 63 show whether the weights add up. Each
       DAC run takes about 17 s against 97 s.
     - The wall time of a whole CI run, given with each part.
   * - R24
     - A rule that every copy be a whole count of the 8 by 8 um PTAT unit would double each
       1 uA branch and could not hold for ratios that are not whole.
     - serious
     - R15 as built: the reference's length everywhere, a 4 by 8 um unit at 1 uA, widths scaled
       where a ratio is not whole.
     - supply (overhead), the wake bench's fast-start thresholds and dnl (reach) after R15.
   * - R25
     - A model fitted at codes 0, 32 and 63 and checked on the same points makes every record
       linear by construction, so its DNL and INL read zero.
     - serious
     - The model bench fits the six bit weights against temperature from sweeps at codes 0, 1,
       2, 4, 8, 16 and 32, and judges the model on points the fit did not use (codes 9 and 57,
       and full strain). The records say that the model carries no mismatch and no layout
       effect.
     - ``model`` at every corner (``model.leg_error_pct``, ``model.span_error_max_pct``);
       ``make records``; the fault hot_copy_full_width.
   * - R26
     - Twenty mismatch samples on seeds other than CI's gave span errors up to 2.81% at tt with a
       sigma of 0.52%, while CI's ten seeds showed 1.51%. The hot end spread twice as far as the
       cold end, and I_HOT at 125 C ranged from 270 to 589 nA.
     - serious
     - The kit draws every npn13G2 instance with its own 10% spread of emitter area, whatever
       its Nx, so a single Q1 gave delta-VBE a sigma of 2.7 mV at -40 C. Span decks with the
       mismatch switched off outside one group of devices (tt, ten seeds) put 0.90% of the
       1.26% sigma at 125 C on Q1 and Q2, and 0.09% on the I_HOT copies and rectifier, so the
       I_HOT path was left as it was. Q1 is now four units and Q2 thirty-two, each its own
       instance, at the same ratio of eight. Eight and sixty-four units gave a smaller spread
       but a wake overshoot of 9.9% at ff_hot, too close to the 10% row.
     - ``span`` under mismatch at tt (CI); ``signoff sim signoff/oribrix.toml span --corner
       ss_cold,ff_hot --samples 10 --seed 101`` outside CI, mean plus three sigma 1.15% (tt),
       1.55% (ss_cold) and 1.45% (ff_hot), in the design notes.
   * - R27
     - At every corner the DAC current came on 2.3 to 2.6 us after the legs and then rose to
       1.65 times its final value (ss_cold). This one event set the settling (5.21 us), overshoot
       (11.2%) and ready-margin (-0.22 us) misses at ss_cold.
     - serious
     - Each of the 95 DAC units had its own cascode, and each cascode source node sat at 0 V in
       sleep. At wake every unit had to charge its own node to about 2.3 V from its 25 nA, which
       takes about 3 us with the 30 fF that the simulator setting puts on every node, while the
       gate line was pulled past its level to hurry them. The unit cascodes are removed, and the
       steering switches are NMOS, so that each group node follows its output (LEG_B or DUMP)
       and needs no charge at wake. With PMOS switches the group nodes sat 1.3 V above their
       outputs, and the drawn array's LSB node (about 80 fF) took 4 us to charge from one unit.
       The DAC fast-start threshold is lowered from 0.74 to 0.5 of the low-range replica current,
       so that the boost lets go above the level. The delay from leg A to the DAC at half their
       final values is still 0.9 to 1.6 us, set by the gate line's slew, but the DAC no longer
       overshoots and leg B settles with leg A.
     - ``wake`` at every corner in both ranges, which prints ``dac_delay_us``, the delay from leg
       A to the DAC current at half of their final values; ``top`` at every corner; ``dnl`` for
       the LSB and reach without the cascodes; ``compliance``.
   * - R28
     - Span error under mismatch on seeds other than CI's reached 2.28% at tt, and at ss_cold the
       mean plus three sigma of the hot end comes to about 2.7% with the spread seen at tt.
     - serious
     - Fixed by R26. Before the fix, ten samples on seed 101 (both ranges, 8.5 and 11.5 kOhm,
       40 runs a corner) gave a mean plus three sigma of 2.94% at ss_cold and 3.00% at ff_hot,
       and one of two samples at the crossing ss, 3.6 V, -40 C reached 2.71%. With four and
       thirty-two units the same runs give 1.55% at ss_cold and 1.45% at ff_hot (worst 1.36%
       and 1.34%), and the crossings were run again (doc/crossings.rst).
     - ``signoff sim signoff/oribrix.toml span --corner ss_cold,ff_hot --samples 10 --seed
       101`` outside CI; span under mismatch at the crossings.
   * - R29
     - The sequencer needs no state in sleep, yet all its cells leak from VDDL (1.89 uA at
       ff_hot). Switching its supply off in sleep is a route not weighed before.
     - serious
     - The sequencer runs from a rail switched by a 20/0.5 um lv PMOS header, with 4 pF of
       decoupling and a clamp to 0 V in sleep. Its wake comes from two always-on flip-flops
       two falling clock edges after WAKE, so it stays cleared while its rail rises, and EN
       and READY pass always-on AND gates with that delayed wake. The level shifters stay on
       VDDL, because their VDDL-absent detector is too slow to clear EN when a switched rail
       falls. READY stays below 0.05 V while asleep and at each wake. The top deck runs on
       gear integration. Three attempts are in the design notes.
     - sleep at every corner; top at every corner, with the ready_asleep row and the rail's
       dip printed; logic and reset benches.
   * - R30
     - doc/ptat_core.png showed the PTAT core before the whole-unit mirrors and the current-mode
       start-up.
     - moderate
     - Rendered again by ``make pictures`` from the drawing as it is. Every committed picture is
       rendered again, by its generator, in the commit that changes its source.
     - ``make pictures``; the picture committed with its source.
   * - R31
     - The always-on latches that capture range and trim as WAKE rises were checked by no
       figure: the whole-circuit bench changed the code after both sets of latches had closed,
       and a copy with the latches held open passed every bench. The wake flip-flops were
       cleared by WAKE alone, so WAKE held high through a VDDL ramp left them unknown until the
       clock had run.
     - serious
     - The wake flip-flops are cleared by WAKE and RST_N together (the inverse of the latches'
       open signal). The logic and reset benches hold the always-on cells around the sequencer,
       written at build time from spice/oribrix.spice as Verilog with the kit's cell models, and
       check a change inside the capture window and WAKE high through a VDDL ramp. The
       whole-circuit bench changes range and trim half a microsecond into each wake, before the
       sequencer's own capture, and again while awake, and reads each wake's applied range and
       code from the legs (project row ``wake_capture``).
     - ``logic`` and ``reset``; the fault capture_latches_open (the latches' gates tied to
       VDDL), caught by the logic bench; ``top`` at every corner, with 0 capture errors and the
       code read within 2.4 codes of the captured one (CI run of de529ea). A copy with that
       patch applied, run by hand in ``signoff sim signoff/oribrix.toml top --corner tt``, gave
       3 capture errors in 3 wakes, with the code read 47 codes off.
   * - R32
     - The highest leg voltage of the operating range was never simulated: an 11.5 kOhm gauge
       at full strain, 125 C and the high range puts the legs at about 1.52 V, and 1.65 V at the
       wake's overshoot, above the 1.4 V that the compliance bench reached.
     - serious
     - Compliance is swept to 1.7 V and gives a second figure with a project row
       (``compliance_peak``, 0.2%), the specification's 0 to 1.4 V figure unchanged. The wake
       bench runs code 57 on an 11.5 kOhm gauge at full strain and code 32 on 8.5 kOhm at full
       strain, and the whole-circuit bench runs on 11.5 kOhm at full strain.
     - ``compliance`` at every corner: 0.027% at worst from 0 to 1.7 V, 0.023% from 0 to 1.4 V
       (``signoff sim signoff/oribrix.toml compliance --corner tt,ss_cold,ff_hot``); ``wake``
       and ``top`` at every corner.
   * - R33
     - signoff/trim_dac.toml judged its DNL row with the whole-core bench, whose other leaves are
       schematics, so the row could not be met on the array, and it ran at tt alone.
     - serious
     - bench/dac_array.sp holds the drawn array alone: I_DREF and the fast-start sink come from
       sources with the summing mirror's output resistance and capacitance, measured on the
       schematic at tt (bench/dref_port.sp), the switch gates from sources at the level
       shifters' levels with 5 ns edges, and the output from leg B's current into 10 kOhm and
       10 pF. The configuration lists only the array, and its rows run at every corner in both
       ranges with monotonicity.
     - ``signoff run signoff/trim_dac.toml``: SIGNOFF PASS, DNL 0.183 LSB at worst (ss_cold,
       low range, sample 8) and smallest step 0.831 LSB. I_DREF is fed at its tt value at every
       corner; the whole-core DNL rows of signoff/oribrix.toml cover the corner currents.
   * - R34
     - A whole CI run took 185 CPU minutes, more than 90 of the 120 minutes that a two-core
       machine may take.
     - serious
     - Cheaper decks for the same figures, every row, corner, range, sample and fault kept:
       bit weights from a staircase that switches each bit once, one temperature sweep a case
       started from a known solution, larger largest steps where the deck allows them, a
       shorter whole-circuit run and sleep wake. The design notes give the attempts.
     - the user and system time of a clean-clone .ci/run, in the README.
   * - R35
     - The model's agreement mostly retested its fit: most check temperatures were fit
       temperatures, leg A at the check codes was the circuit state of code 0, one gauge and one
       wake were used, and the wake was fitted and compared on the same waveform.
     - moderate
     - Every transistor sweep runs one grid of 23 temperatures, the fit uses every other point
       from 27 C and the checks the points between them; the checks are code 9 on 8.5 kOhm and
       code 57 on 11.5 kOhm at full strain, in both ranges; the wake is fitted at code 57 in
       each range and checked on a high-range wake at code 9 on 11.5 kOhm at full strain, with a
       project row on the settling difference (``model_settling``, 0.5 us).
     - ``model`` at every corner: leg error 0.017% at worst, settling difference 0.046 us at
       worst (ff_hot) (``signoff sim signoff/oribrix.toml model --corner tt,ss_cold,ff_hot``).
       Each corner is checked at its own supply only.
   * - R36
     - The DNL is built from six bit weights, and their additivity was printed but bounded by no
       row.
     - moderate
     - A project row of 0.1 LSB on ``dnl.additivity_lsb`` at every corner, range and sample.
       The staircase now reads codes 31 and 15 against the weights taken with the upper bits
       on, and holds each code for 4 us, because 1.4 us left 0.09 LSB of settling in the
       figure (design notes).
     - ``dnl``: 0.0027 LSB at worst at tt over two samples and both ranges (``signoff sim
       signoff/oribrix.toml dnl --corner tt --samples 2``).
   * - R49
     - At ss, 3.0 V and 125 C the legs settled 5.27 us after enable and READY rose 0.60 us early.
     - serious
     - NMOS pair at W/L 8, 2/8 um mirror units, PC pulled with PG at start-up.
     - ``settling_slow_hot`` and ``function_slow_hot``.

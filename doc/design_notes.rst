Design notes
============

Each note records a failure met while the first circuit was brought up, its cause and
the fix now in the design. Figures are from the schematic at tt unless a note says otherwise.

PTAT start-up held the core at four times its current
------------------------------------------------------

The first start-up pulled its sensing node down with an NMOS of 0.5/20 um whose gate was
at VDD. It sank about 19 uA, the core copy never won, and the start-up device kept
injecting, so the core ran at 7.7 uA instead of 2 uA. The start-up now senses the NMOS
gate line with a strong NMOS against a 0.5/100 um pull-up, and its pull-down on the PMOS
gate line is a weak 0.5/4 um device, so it releases as soon as the core conducts.

Cascode bias that needed itself
-------------------------------

The PMOS cascode bias of the PTAT core was fed by a copy that was itself cascoded by the
same line. Out of sleep the line sat at VDD, the copy carried nothing and the core stayed
off with its start-up fully on. The copy that feeds the bias leg is now uncascoded.

Span error under mismatch
-------------------------

With one npn13G2 unit for Q1 and eight for Q2, ten mismatch samples gave a span error of up
to 2.8%. The delta-VBE varied from 52.7 to 61.5 mV between samples, which moves the PTAT
share of the sum and with it the linear TC. The kit's mismatch model does not scale with
Nx (Nx = 4 gave the same spread). Eight units for Q1 and sixty-four for Q2 brought the worst
of forty samples down to 1.16%, but with 76 npn13G2 in the core every transient with logic
edges (the whole circuit, the DAC staircase, the start-up sequences) stopped with a time step
too small in those devices. Two and sixteen units failed in the same way, while one and eight
ran the benches. The core is back at one and eight units. After the PTAT share and the I_HOT
copy were fitted again for it, the worst of forty samples at tt was 1.51%, inside the 2.5%
row, although the delta-VBE spread of a single unit still dominates the mismatch. On the drawn schematics, whose
netlists draw the samples on other devices, the same forty-sample run gives up to 2.19%.

Span error spread under mismatch
--------------------------------

Ten samples on seed 101 gave a span error mean plus three sigma of 2.94% at ss_cold and
3.00% at ff_hot, against the 2.5% row. The hot end spread about twice as far as the cold
end, and I_HOT at 125 C ranged from 276 to 517 nA at tt. The kit draws the emitter area of
every npn13G2 instance with a spread of 10%, whatever its Nx, which is 2.6 mV of VBE at 27 C.
With Q1 a single unit the delta-VBE had a sigma of 2.7 mV at -40 C against 42 mV, and the
PTAT current a sigma of about 6%. I_HOT is the difference of a PTAT copy and a CTAT copy,
so at 125 C the same spread gave I_HOT a sigma of about 20%.

The devices were grouped and the span deck was run with the kit's mismatch switched off
(mm_ok = 0) on every device outside one group, at tt, in the low range with 8.5 kOhm, on
the seeds 1 to 10. The sigma of the span error at 125 C was 1.26% with every device drawn,
0.90% with Q1 and Q2 alone, 0.03% with MN1 and MN2 alone, 0.09% with the I_HOT copies and
rectifier (MO5, MC2, MH1, MH2, MHP, MHO) alone, 0.12% with the CTAT generator alone and
0.19% with all other devices. Q1 and Q2 alone spread I_HOT by 58 nA of sigma, the I_HOT
copies and rectifier by 13 nA. The delta-VBE pair was therefore enlarged, and the I_HOT path
was left as it was.

Eight units for Q1 and sixty-four for Q2 (first attempt) gave a mean plus three sigma of
1.37% at tt in the same grouped deck with every device drawn (ten runs, worst 1.01%). Its
transients ran to their end, but the wake overshoot rose from 7.1% to 9.5% at tt, from
8.3% to 9.8% at ss_cold and from 7.2% to 9.9% at ff_hot (the run at 50 C), all in the
high range, which leaves no margin to the 10% row. The charge of the larger emitter nodes
holds the core above its current for longer after the start-up lets go, and the CTAT
current and I_HOT overshoot with it. This was run with
``signoff sim signoff/oribrix.toml wake --corner tt,ss_cold,ff_hot``.

Four units for Q1 and thirty-two for Q2 (second attempt) are in the design. The ratio
stays at eight, so R_P and the fitted shares are unchanged, and the delta-VBE spread is
halved. The table gives the span error under mismatch before and after, from
``signoff sim signoff/oribrix.toml span --corner ss_cold,ff_hot --samples 10 --seed 101``
and, at tt on CI's seeds, ``signoff sim signoff/oribrix.toml span --corner tt``. Each corner
has 40 runs (ten samples, both ranges, 8.5 and 11.5 kOhm), and sigma is the sample standard
deviation of the 40 figures. The figures before the change are from da99a60, run with the
same commands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, mean and sigma
     - Before, mean plus three sigma and worst
     - After, mean and sigma
     - After, mean plus three sigma and worst
   * - tt, CI's seeds
     - 1.08% and 0.59%
     - 2.87% and 2.20%
     - 0.62% and 0.18%
     - 1.15% and 0.89%
   * - ss_cold, seed 101
     - 0.99% and 0.65%
     - 2.94% and 2.39%
     - 0.69% and 0.29%
     - 1.55% and 1.36%
   * - ff_hot, seed 101
     - 0.92% and 0.69%
     - 3.00% and 2.45%
     - 0.66% and 0.26%
     - 1.45% and 1.34%

Without mismatch the span error is 0.59% at tt, 0.67% at ss_cold and 0.50% at ff_hot. I_HOT
at 125 C now ranges from 361 to 435 nA at tt. What is left of the spread comes from the
delta-VBE pair, from the offset of the CTAT OTA and from the I_HOT sinks MH1 and MH2, in
that order. The wake bench gives an overshoot of 8.2% at tt, 9.0% at ss_cold and 8.5% at
ff_hot, and a settling of 4.21 us at ss_cold. All figures are from the schematic leaves
with the DAC extracted, before trim.

DAC current late at wake
------------------------

With a cascode on every DAC unit, the DAC current came on 2.3 to 2.6 us after the legs and
then overshot to 1.65 times its final value at ss_cold, so leg B settled in 5.21 us and READY
rose 0.22 us too early (signoff run of 54e6123). Each unit's cascode source node sits at 0 V
after a long sleep and is charged at wake by its own unit current of 25 nA. The simulator
setting puts 30 fF on every node, so each of the 95 nodes needed about 3 us, and the gate
line's fast start pulled DG up to 0.2 V past its level while the nodes were still charging.
With cshunt at 5 fF the same circuit settled in 3.35 us (bench run, wake at ss_cold, low
range), which confirmed the cause, but that setting stopped the start-up bench at ff_hot.

The unit cascodes are removed. The steering switches were PMOS at first, which ran
saturated and held each group node 1.3 V above its output. On the drawn array the LSB
group's node carries about 80 fF (the simulator's 30 fF and 49 fF of extracted wiring), and
its one unit took 4 us to charge it, so leg B settled in 6.94 us at ss_cold in the low range
(bench run, wake, extracted array). The switches are now NMOS with their gates at VDD when
on, so each group node sits within millivolts of LEG_B or DUMP and needs no charge at wake.
The DAC fast-start
threshold is now three of the diode's length in series (45 nA at ss_cold), half the
low-range replica current. DG now dips 13 mV below its level at ss_cold in the low range,
against 62 mV with the old threshold (bench runs of the wake deck, schematic). Settling is 4.20 us at ss_cold, 3.58 us at tt and 3.53 us at ff_hot, and the
overshoot is 8.3% at worst (bench runs, wake, extracted array, before trim). The DNL, LSB and reach
were run again at ss_cold and ff_hot without the cascodes, and compliance at ss_cold.

NaN from HBT self-heating in sleep
----------------------------------

At zero current the npn13G2's self-heating network returned NaN while the sleep operating
point was solved, and the operating point failed. The sleep state also leaves gate lines and
cascode nodes with no DC path. Every run now adds 1 TOhm from each node to ground
(``rshunt``), at most 3.6 pA a node, and the sleep operating point then converges with
self-heating on. Turning self-heating off (selft = 0) was tried first. It made the transients
stop with a time step too small in the npn13G2 at every logic edge, so it was dropped.

Once 30 fF was placed on every node (see the simulator settings below), the start-up bench at
ff_hot still stopped at 143 us, after the temperature limiting function received NaN in a
bipolar of the PTAT core. Q1, Q2 and Q3 now have self-heating off (selft = 0), and with the
node capacitance every bench runs to its end. Each of them dissipates about 1.4 uW, a rise of
about 0.02 K.

Overshoot at wake
-----------------

The first wake drove the legs to twice their final current. The start-up pulled the PMOS
gate line far below its level, the summing current overshot, and the fast start of the leg
line overshot in turn. Leg A settled in 5.5 us in the low range. The start-up and the three
fast-start devices were made weaker, the Miller capacitor went from 1 pF to 0.6 pF with the
nulling resistor raised to about 156 kOhm (the loop kept 74 degrees at tt), and the leg
devices were shortened to 1 um, which cut the leg gate line's capacitance by four.

Once the mirrors were made of whole units, the high range overshot again by 28% at tt (wake
bench, code 57). Two events added up. The leg cascode line PCL came down from VDD on its
2.5 uA bias while I_REF already pulled the leg gate line LG, so with the reference's cascodes
still off LG fell to 1.3 V against 1.9 V final. Then the PTAT core ran 16% above its current,
because the start-up's sense node X swung to 2.1 V and its pull-down took PG 0.1 to 0.3 V past
its level before X fell. A diode on X (MSK) now makes the pull-down MSU a 32 to 1 mirror of the
current that X still carries, so the pull fades as the core current rises, and a 10 uA kick
(MKP, MK) pulls PCL down while PCL sits more than a threshold above NC. The kick carries no
current at the working point. Doubling the cascode bias instead cost 2.5 uA of supply and left
13%. At ss_cold what is left comes from the CTAT loop (its gate line PGC dips about 30 mV) and
from the DAC gate line DG, which the DAC's fast start pulls below its level while the units'
drains are still charging. Both are open (see signoff/pending).

Fast starts that never released
-------------------------------

The CTAT fast start compared a quarter-size replica with a threshold equal to its final
current, and the DAC fast start compared a four-unit replica with 0.8 uA, eight times its
final current. Both boost devices stayed on and fought the loop. The thresholds are now about
half of the replica's final current in the low range.

DAC linearity from bit weights
------------------------------

The DAC bench stepped all 64 codes in a 13.8 us staircase, and 20 of the 60 staircases of one
run stopped at a code edge. It now holds the codes 0, 1, 2, 4, 8, 16 and 32, then 31 and 63,
for 0.2 us each in a 2.8 us transient and reads leg B 0.15 us into each. The six bit weights
build the 64 codes, from which DNL, the smallest step, LSB and reach are taken, and codes 31
and 63 show how far the weights fail to add up (``dnl.additivity_lsb``, at most 0.06 LSB at
tt). A run takes about 17 s against 97 s. The trim bench takes its code search from the same
weights.

With NMOS steering switches each group node follows its output, so a code change while
awake swings the group nodes and kicks the gate line through their coupling to it, and the
DAC needs about 1 us to settle. At 0.2 us a step the weights missed by up to 1.8 LSB of
additivity (bench run, dnl at ss_cold, extracted array), against 0.002 LSB with 2 us steps.
A code change while awake is not an operating mode, because the sequencer applies the code
only at a wake, so the bench now holds each code for 1.5 us in a 14.5 us transient and reads
leg B 1.4 us into each.

DAC linearity on the drawn array alone
--------------------------------------

The DAC's own configuration, signoff/trim_dac.toml, judges its DNL and monotonicity rows on
bench/dac_array.sp, which holds the extracted array and nothing else. I_DREF on the gate line
DG and the fast-start sink on IFS_D come from current sources with the output resistance and
capacitance of the summing mirror's ports. The staircase reads the bit weights while DG
settles after each code change, so DG must see the load that it sees in the core. The port
adds only 4 to 5 fF and a few GOhm to the diode, and DG settles as in the core (see the
comparison below). The switch gates are driven at 0 and VDD
in both phases with 5 ns edges, in the staircase of bench/code_weights.spice. Leg B carries
the legs' share of its current (24.2 or 96.8 uA) into 10 kOhm, the gauge's 10 pF and the
lead's 0.2 pF, so LEG_B sits near 0.24 or 0.97 V. DUMP is grounded as in the core. The bench
has no leg A, so the measure gives the LSB in nA and no reach, and the rows on LSB and reach
stay with the whole core.

The ports were measured on the schematic leaves at tt by bench/dref_port.sp, in
``signoff sim bench/dref_port.toml dref_port --corner tt --at range=0,1 -j 2``. That deck
holds the core without the DAC, with each port at the voltage that the DAC gives it in the
core. The resistance is read from the port's admittance at 1 Hz and the capacitance at 1 MHz.
The 30 fF and 1 TOhm that cshunt and rshunt add to every node are subtracted, because the
array bench adds them to its own nodes again.

=====================  =====  =========  =================  ==================
Port                   Range  Current    Output resistance  Output capacitance
=====================  =====  =========  =================  ==================
I_DREF (DG)            low    825 nA     4.78 GOhm          3.9 fF
I_DREF (DG)            high   3300 nA    1.95 GOhm          5.1 fF
fast-start sink        low    52.3 nA    2.62 GOhm          0.40 fF
fast-start sink        high   52.3 nA    2.36 GOhm          0.40 fF
=====================  =====  =========  =================  ==================

``signoff run signoff/trim_dac.toml -j 2`` ended SIGNOFF PASS, and LVS still caught
trim_dac_msb_unit_in_bit4. The whole run took 159 s of CPU (user and system) and 83 s of wall
time, of which its 60 simulations of the extracted array (three corners, two ranges, ten
samples) took 80 s on two jobs. The LSB was 25.7 to 25.9 nA in the low range and 102.9 to
103.4 nA in the high range.

========  =====  ====================  ====================
Corner    Range  Largest DNL           Smallest step
========  =====  ====================  ====================
tt        low    0.204 LSB, sample 1   0.796 LSB, sample 1
tt        high   0.101 LSB, sample 8   0.920 LSB, sample 1
ss_cold   low    0.219 LSB, sample 1   0.781 LSB, sample 1
ss_cold   high   0.111 LSB, sample 8   0.912 LSB, sample 1
ff_hot    low    0.188 LSB, sample 1   0.812 LSB, sample 1
ff_hot    high   0.084 LSB, sample 8   0.925 LSB, sample 1
========  =====  ====================  ====================

Without mismatch the array bench and the whole-core bench agree at tt. The core
(``signoff sim signoff/oribrix.toml dnl --corner tt --samples 0 --at range=0,1 -j 2``, its
raw read again with ``--no-leg-a``) gave a DNL of 0.062 and 0.013 LSB, an LSB of 25.81 and
103.19 nA and an additivity of 0.080 and 0.019 LSB in the low and high range. The array
alone gave 0.062 and 0.013 LSB, 25.81 and 103.2 nA, and 0.080 and 0.019 LSB. Under mismatch a
sample of a given number is a different array in the two decks. At tt in the low range the
core gave 0.201 and 0.095 LSB in samples 1 and 2, the array alone 0.204 and 0.054 LSB. The
CI run of 86391eb gave 0.30 LSB at worst for the whole core over the same 60 cases.

The sources keep their tt values at every corner. The port deck gives I_DREF as 725 nA at
ss_cold and 981 nA at ff_hot in the low range. With the corner's own port figures in the
array bench (bench runs, samples 1 and 2), the worst low-range DNL went from 0.219 to
0.242 LSB at ss_cold and from 0.188 to 0.162 LSB at ff_hot.

Both benches hold each code for 1.5 us, and DG settles with a time constant of about 0.6 us
at tt in the low range (read at 0.5, 1.0 and 1.4 us into code 32), so that reading is still
short of its final value. Operating points of the same array and sources, one a code (a
copy of the deck, bench runs), gave a DNL of 0.0003 LSB without
mismatch at tt in the low range, against 0.062 LSB from the staircase. The staircase read the
most significant weight 0.05 to 0.08 LSB low in the low range and 0.007 to 0.024 LSB low in
the high range, at all three corners (bench runs, samples 1 and 2). This moves a sample's
DNL either way, from 0.169 to 0.219 LSB at ss_cold in the low range (sample 1) and from 0.058
to 0.047 LSB at tt in the high range (sample 2). The whole-core figures carry the same
error, since their additivity is the same.

DAC LSB below 0.1%
------------------

The first DAC reference gave an LSB of 0.090% of the leg, so code 0 to 63 spanned 5.7%
instead of 6.4%. I_DREF was raised by 11%.

Mirror ratios that hid a width error
------------------------------------

The copies of the PTAT core were drawn at L = 4 um against the core's 8 um, and several
mirrors set their ratio by one wide device against one narrow one (the 8 um summing diode
against its 4.54 um I_REF copies, a 15 um leg device against its 1.5 um reference). Every copy
now has its reference's length and is a count of the reference's unit, or of its finger where
the ratio is whole. The narrow-width shift of the threshold had been fitted into the sizes.
With it gone, the legs came out 8.7% high (1.7% of it from the leg fingers, 7.1% from the
summing diode's 2 um units), and the span error at tt rose from 0.62% to 1.71% because that
shift has its own temperature coefficient. Each I_REF section is now two units scaled to
2.18 um, so that its width stays within 10% of the diode's unit, the leg cascode bias two
units of 2.12 um, I_DREF 1.475 um for an LSB near 0.10%, and the I_HOT copy was fitted again
(1.6 um to 2.0 um).

Wake knee run at the corner's temperature
-----------------------------------------

The wake bench's third run, meant 8 C above the I_HOT knee at 50 C, ran at the corner's
temperature, because ``reset`` reloads the deck's ``.temp`` after ``option temp`` was set.
The option now follows the reset.

Simulator settings
------------------

A DC sweep of the trim code flips the level shifters' latches at every step, and each point
needed gmin stepping, about 10 s a point. The DAC and trim benches hold static codes in a
transient instead. Gear integration stopped with a time step too small at the logic edges
(the sequencer's clock, the trim bits) in the whole-circuit, DAC and trim runs, with the
trouble reported in the npn13G2 of the PTAT core, and tighter abstol, vntol or chgtol only
moved the failure. The plain trapezoidal method ran through the edges but rang at every time
step in the wake bench. Every run uses the trapezoidal method with xmu = 0.4, which damps
that ringing: the wake bench at ff_hot gave 3.35 us with it, as with Gear, and no ringing.

Transients still stopped at logic edges and supply ramps until a small capacitance was
placed from every node to ground with ``cshunt``. With 10 fF the whole-circuit bench ran to
its end at tt, ss_cold and ff_hot, but the start-up bench stopped during the VDDL ramp at tt
(10.6 us, reported at a trim input's buffer) and at ff_hot (10.5 us, inside a kit buffer).
Gear with 10 fF stopped at tt in the core's Q1 at the same ramp, and Gear with 1 fF stopped at
ff_hot at 142 us in Q1. With 30 fF and the trapezoidal method the start-up bench ran at both
corners, and a whole signoff run then finished every simulation at every corner and in every
mismatch sample. Every run now uses ``reltol=1e-4 rshunt=1e12 xmu=0.4 cshunt=30f``, with
self-heating off in the core's three bipolars.

The extra capacitance loads every gate line as a wire would. At ff_hot the wake bench gave
3.76 us in the low range and the whole circuit a ready margin of 1.35 us with 10 fF (bench
runs), against 4.10 us and 0.79 us with 30 fF (signoff run). Figures are quoted with this
setting.

Trim bench read on past failed simulations
------------------------------------------

The trim bench took its code search from a 13.8 us staircase and its drift from dc
temperature sweeps, and judged whatever ngspice left behind. In one run the staircase stopped
at 7.2 us with a time step too small in an input buffer (ff_hot, low range, sample 4), and the
control script went on with vectors that ended near code 29, so the search returned code 31
for both gauge mismatches and left 2.56%. In the run of the drawn schematics the first point
of a sweep at -40 C found no operating point (gmin and source stepping failed, ss_cold, low
range, sample 9), and ngspice went on from a state with the level shifters' latches wrong,
which read as 6.09% of drift at that one temperature. Both were found by reading the runs'
logs. The bench now fails a run whose simulation stopped or found no operating point, takes
its code search from the DAC's bit weights in a 2.8 us run of static codes, and starts each
temperature sweep at 27 C, stepping outward.

Sequencer leakage at ff_hot
---------------------------

The sleep bench at ff_hot (125 C, VDDL at 1.32 V) drew 1.92 uA, against the 1 uA row. Of
this, 1.89 uA came from VDDL into the 45 cells of the sequencer and the level shifters'
input inverters. The analog side drew 24 nA from VDD. The plan's budget of 0.2 uA for the
sequencer does not hold for sg13g2_stdcell at this corner.

The sequencer keeps no state that a wake needs, so its supply is switched off in sleep. The
seq_power cell feeds it from a switched rail, VDDL_SEQ, through an lv PMOS header of 20/0.5 um
with about 4 pF of MOS decoupling, and an NMOS clamp holds the rail at 0 V in sleep. The level
shifters stay on the always-on VDDL. A few kit cells on VDDL surround the sequencer: seven
latches capture range and trim as WAKE rises, two flip-flops on the falling clock edge pass
WAKE to the sequencer two edges later, once its rail is up, and two AND gates hold EN and READY
low until then. The sequencer's own latches lose their contents with the rail, and its
outputs float in sleep, which is why these cells are needed. The details are in
doc/wake_seq.rst.

================  ============  ============  ============
Sleep current     tt            ss_cold       ff_hot
================  ============  ============  ============
Before            0.36 uA       0.06 uA       1.91 uA
Switched supply   0.132 uA      0.029 uA      0.646 uA
================  ============  ============  ============

The figures are from the sleep bench with both supplies counted, on the schematic, in
``signoff sim signoff/oribrix.toml sleep --corner tt,ss_cold,ff_hot``, and the CI run of
86391eb gave the same. At ff_hot 0.623 uA of the 0.646 uA comes from VDDL, most of it the
always-on latches and flip-flops. The top bench ran to its end at every corner with the
switched rail and gave ready margins of 1.41 us (tt), 0.80 us (ss_cold) and 1.11 us (ff_hot)
in ``signoff sim signoff/oribrix.toml top --corner tt,ss_cold,ff_hot``, before the larger
delta-VBE pair (1.38, 0.78 and 1.23 us in the CI run of 86391eb). READY stayed below 0.05 V
while asleep, through both power-up steps and the VDDL cycle, and in the first 0.4 us of
each wake. In its first wake the
trim code changes at 9 us, between WAKE and EN, and leg B stayed at code 57 (1.027 of leg A)
at all three corners, read from the bench's waveforms. A clock edge dips the switched rail by
92 mV at ss_cold, 117 mV at tt and 142 mV at ff_hot. Part of that dip is charge on the 30 fF
that cshunt adds to every inner node of the cells.

Three attempts led to this circuit.

1. The first switched the level shifters with the sequencer and delayed WAKE by a slow
   ramp on a capacitor, squared by two inverters on the switched rail. The sleep bench at
   ff_hot drew 0.066 uA, but the sleep and top benches at tt and ss_cold stopped with a time
   step too small 0.2 to 0.4 us after the switched domain woke.
2. The same circuit on gear integration ran the sleep bench at tt to its end and drew
   264 uA in sleep. The level shifters' VDDL-absent detector, fed by the switched rail, had
   reached only 0.26 V 13 us after the rail fell, so the EN latch stayed high. With the
   level shifters back on VDDL, READY pulsed for 25 ns at each wake, as the ready flip-flop
   came up with its supply, and an AND gate with the delayed wake removed the pulse. The top
   bench at ss_cold still stopped 0.22 us after a wake on both integration methods, each
   time as the slow ramp crossed the first inverter's threshold. A Schmitt trigger in place
   of that inverter moved the stop to the first wake but did not remove it.
3. The delay now comes from two always-on flip-flops, whose edges are clock edges, and the
   capture of range and trim moved to always-on latches. The sleep bench runs to its end at
   every corner on the trapezoidal method. The top bench stopped at tt (27.5 us) and ss_cold
   (5.0 us) on the trapezoidal method, at clock edges, and runs to its end at every corner
   on gear integration, so the top deck sets method=gear as the start-up deck does.

Clear of the wake flip-flops
----------------------------

The two wake flip-flops were reset by WAKE alone. With WAKE high through a VDDL ramp and the
clock started only after reset, the gate netlist then left reset with an unknown delayed wake,
and the reset test found en, trim_out[3], trim_out[2] and ready unknown. They are now cleared
by WAKE and RST_N together. The first version used an sg13g2_and2_1 on WAKE and RST_N, and
the whole-circuit bench at tt stopped at 13.5 us, 1.7 ns into a clock edge, with a time step
too small in the bench's clock driver (xdclk.xbuf.net1). The clear now comes from CAPTURE, the
NAND of WAKE and RST_N that opens the range and trim latches, through an sg13g2_inv_1, and the
bench ran to its end.

=========================  ==============  ==============  ==============
tt, schematic              Before          AND gate        Inverter
=========================  ==============  ==============  ==============
Leg error at ready         0.378%          stopped         0.378%
Ready margin               1.381 us        stopped         1.381 us
Highest npn13G2 VCE        0.712 V         stopped         0.712 V
READY asleep               0.0465 V        stopped         0.0465 V
Sleep current at 125 C     0.1319 uA       0.1356 uA       0.1346 uA
=========================  ==============  ==============  ==============

The figures are from ``signoff sim signoff/oribrix.toml top --corner tt`` and ``signoff sim
signoff/oribrix.toml sleep --corner tt``, before the change on revision ac49505 and after
it. ss_cold and ff_hot were not run with the new clear.

Start-up bench on gear integration
----------------------------------

With the drawn DAC array in the core, the start-up bench at ff_hot stopped at 143 us, during
the VDDL cycle, with a time step too small in Q1 (CI run of 4ae1df3). The same deck ran to its
end on gear integration with a current ratio of 1.00, and so did tt and ss_cold (bench runs).
The start-up deck therefore sets method=gear, and so does the top deck since the sequencer's
supply is switched (see above). Every other bench keeps the trapezoidal method with the
options of signoff/oribrix.toml.


DAC staircase read before it settled
------------------------------------

The bit weights were read 1.4 us into each 1.5 us code of the staircase. The DAC's gate line
settles after a code change with a time constant of about 0.6 us in the low range, so the
larger groups were still short of their level and the figures read high. The weights deck of
the trim bench (tt, low range, sample 1) was run again with longer holds and read at several
points of each code:

=================  ================  ==============
Read after         DNL               additivity
=================  ================  ==============
1.4 us             0.207 LSB         0.092 LSB
2.4 us             0.153 LSB         0.021 LSB
3.0 us             0.143 LSB         0.009 LSB
3.9 us             0.139 LSB         0.003 LSB
=================  ================  ==============

Each code is now held for 4 us and read at 3.9 us. The staircase also turns the bits on one
at a time from the top (codes 0, 32, 48, 56, 60, 62 and 63), so that each bit switches once,
and codes 31 and 15 check that the weights add up with the upper bits off. With 8 code
changes in place of 18 and a largest step of 250 ns, the deck takes about 13 CPU seconds
against 23. On the whole core at tt (two samples, both ranges) the worst DNL went from
0.205 to 0.155 LSB and the additivity from 0.088 to 0.0027 LSB
(``signoff sim signoff/oribrix.toml dnl --corner tt --samples 2``, before and after). The
earlier figures were pessimistic by the settling error, and the change is in the bench only.

Span error between grid points
------------------------------

The span bench swept temperature in 15 C steps from -40 C. The span error has a sharp corner
where I_HOT sets in, and at 60 C it reaches -0.651% (tt, low range, 8.5 kOhm) while the grid
read -0.405% at 50 C and -0.584% at 65 C. The grid is now 5 C, which puts the worst figure
at tt from 0.58% to 0.65%, and a 2.5 C grid gives 0.652%. The sweep also runs from 125 C
down: every dc analysis starts with gmin stepping, and sweeping up from -40 C needed it again
at several points above the knee, while from the hot end down each point converges from the
last. The deck of one run took 10.1 CPU seconds against 16.3 (tt, low range, 8.5 kOhm, run
by hand on its signoff deck).

Sleep bench stopped with a larger time step
-------------------------------------------

With a largest time step of 100 ns the sleep bench at ff_hot stopped 5.5 us into its run with
a time step too small in Q1 of the PTAT core, at a clock edge, while tt and ss_cold ran to
their end. The deck is back at the 20 ns step that its print step sets. Its wake is 3 us
shorter, which cuts its clock edges from 32 to 26, and the sleep current is read over the
same 8 us after the same 6 us of sleep (0.646 uA at ff_hot, 0.132 uA at tt and 0.029 uA at
ss_cold, as before, ``signoff sim signoff/oribrix.toml sleep --corner tt,ss_cold,ff_hot``).
The start-up deck keeps a largest step of 200 ns, with which it ran to its end at every
corner and gave a current ratio of 1.00 in each.

CI cost
-------

A whole CI run of 8569211 took 185 CPU minutes (user and system) on 8 cores, against 100
CPU minutes, because a CI machine may have two cores. Most of the time went into ngspice's
operating points and into the edges of logic signals: every dc analysis and every transient
starts with gmin stepping (about 600 to 1,100 Newton iterations, 2 to 4 s), and every clock or
code edge costs about 80 time points in the core and about 100 in the whole circuit. The
figures of each bench were kept, and every row, corner, range, sample and fault stays. Three
attempts were made.

1. Larger largest time steps. The start-up deck took 3,900 time points instead of 15,800
   with a 200 ns step and gave a current ratio of 1.00 at every corner. The wake deck with a
   50 ns step moved the high-range overshoot at tt from 8.19% to 7.93%, a figure that must not
   read low, so it keeps 10 ns. The sleep deck with 100 ns stopped at ff_hot (see above). The
   whole-circuit deck with 100 ns and 250 ns was slower than with 20 ns: after 9 minutes it had
   reached 18 us of 50 us, against the whole 50 us in 10.6 minutes.
2. Cheaper decks for the same figures. The bit weights come from a staircase that switches
   each bit once (8 code changes in place of 18, 13 s a run against 23 s), the trim search's
   staircase stops at code 63, and its two temperature sweeps a case start at 27 C from the
   staircase's last solution as nodesets, with no gmin stepping (10 s against 29 s). The span
   deck sweeps from 125 C down in 5 C steps, where each point converges from the last (10 s
   against 16 s). The model bench fits and checks on one grid of temperatures (2.2 CPU
   minutes a corner against 3.0). The sleep deck's wake is 3 us shorter with the clock
   started 0.5 us before it. The whole-circuit deck, shortened to 44.5 us, ran at every
   corner, but once the wake flip-flops were cleared by RST_N as well it stopped at ss_cold
   40.5 us into the run with a time step too small in Q1, and so did the same deck with
   maxord=3 (at 40.5 us) and with a 10 ns step (at 4.5 us). The 50 us deck runs to its end at
   every corner with the new clear, so it is kept.
3. A looser tolerance for the whole-circuit deck, whose gear integration makes it the
   largest item (about 10 CPU minutes a corner). With reltol=1e-3 on that deck alone it
   stopped with a time step too small at the first wake, 4.0 us into the run, so the
   options stay as they are.

The CI run of de529ea (``.ci/run`` on a clean clone, HOME unset) took 142.9 CPU minutes
(141.4 user and 1.5 system) and 22.8 minutes of wall time on 8 cores, and every
configuration ended SIGNOFF PASS. The CPU time of each bench below is the sum of its runs'
durations, from the first to the last file of each run folder, which agrees with the total
to within a minute because every run is one ngspice thread.

=====================================  ======  ===========
Bench                                  Runs    CPU minutes
=====================================  ======  ===========
top (gear integration)                 3       36.6
trim                                   60      27.9
dnl                                    60      20.1
span                                   52      14.5
sleep                                  3       8.5
wake                                   6       8.0
model                                  3       7.3
model, fault hot_copy_full_width       3       6.9
trim_dac.toml, dnl on the array        60      3.7
startup                                3       3.5
startup, fault ptat_startup_gate...    3       2.4
flow                                   1       1.2
supply, compliance, loop               8       1.2
logic, reset and their faults          4       0.1
=====================================  ======  ===========

The runs are slower with eight in parallel than alone: the trim and dnl decks took 23 and
13.5 CPU seconds a run alone at tt, and 28 and 20 in the CI run, and the whole-circuit deck
10.6 CPU minutes alone at tt against 12.2 a corner in the CI run. The 100 CPU minutes are
not met. The whole-circuit bench, the trim search and the DNL staircase hold two thirds of
the time, each in logic edges and operating points that the figures need, so the row stays
listed in signoff/pending with its figure.

The figures were compared point by point with a run of the revision before these changes,
``signoff run signoff/oribrix.toml`` on 8569211 outside CI (its rows only; the faults were not
run), against the CI run of de529ea. The table gives the largest change of each row over the
points that both runs hold, and the reason where it is more than the figure's last digits.

=======================  ==================  =============================================
Row                      Largest change      Where, and why
=======================  ==================  =============================================
dac_dnl, dac_monotonic   0.072 LSB lower     ff_hot, low range, sample 1: the 4 us hold
                                             reads the weights settled (see above)
dac_reach_high           0.007%              the same
dac_lsb, dac_reach_low   0.0001%
span_error               0.076% higher       ff_hot, low range, 11.5 kOhm: the 5 C grid
                                             reaches the corner of the I_HOT knee
span_error_mismatch      0.125% higher       tt, high range, 11.5 kOhm, sample 7: the same
imbalance_drift          0.0009%
trim_residual            0.006% lower        tt, low range, sample 8: codes from the
                                             settled weights
settling                 0.004 us            11.5 and 8.5 kOhm at full strain
wake_overshoot           0.021%              the same
function_corners         0.0015 us
function_typical         0.0006%             11.5 kOhm at full strain
vce_limit, ready_asleep  under 0.0001
powerdown_current        0.016 uA higher     ff_hot: the wake flip-flops' clear inverter
model_agreement          0.007%              checked at other points (R35)
model_span               0.013%              refitted on the new grid
compliance, loop,        none
overhead, start-up,
logic, reset, flow
=======================  ==================  =============================================

The rows wake_capture, compliance_peak, dac_additivity and model_settling are new.

Drawing the matched core
------------------------

The PTAT core, the output legs and the summing mirror are drawn by layout/ptat_core.tcl,
layout/output_legs.tcl and layout/sum_mirror.tcl. The failures below were met on the way to
zero DRC errors and an LVS match in signoff/oribrix_core.toml.

* The kit's npn13G2 cell draws its pSD 6.70 by 7.11 um, so a 7.0 by 7.4 um pitch of the
  npn array left 0.29 to 0.30 um between units against 0.31 um (pSD.b, 120 errors). The pitch
  is 7.05 by 7.46 um. The substrate ring was placed from its top edge instead of its bottom
  edge and came within 0.21 um of the units, so it was moved up by its own width.
* EXTBlock drawn 0.8 um past the ends of R_P came 0.21 um from the pSD of the ptap rails
  (EXTB.c). It now covers exactly the generator's pSD and salicide block, as the kit's own
  rppd cell does.
* Each npn's stacked via1 and via2 on the collector and base strap had a 0.3 by 0.3 um pad of
  Metal2, under the 0.144 um2 minimum area (M2.d, 36 errors). A 0.3 by 0.5 um pad was added.
* The resistor chains of the legs put one via on each end contact beside the new row of four
  (V1.b, 50 errors). The contact rows alone now carry the vias.
* Every extra resistor segment adds two end resistances (35e-6/w ohm each in the kit model).
  Four 26 um segments would have made R_P 0.78% high, so they are 25.8 um long, which
  simulates at 26,952 Ohm against 26,949 Ohm. In the legs, segments of one length would have
  moved the ratio of leg A to the reference by 0.12%, because the reference has 19 extra
  pairs of ends and leg A has 3. The reference's segments are 45.95 um and leg B's 47.54 um
  against leg A's 46 um, which keeps every total about 0.45% high and the ratios within 0.01%.
* Widths are drawn on a 10 nm grid. Leg B's fingers are 1.45 um for the schematic's 1.452 um
  (0.14% narrow, within the trim's reach). The summing mirror's 2.183 and 1.475 um units are
  drawn as 2.18 um (one unit of MR1 and one of MR at 2.19 um) and as alternating 1.48 and
  1.47 um, which keeps each summed copy within 0.03%.
* In the first placement of the summing mirror the three units of MD did not share the
  centroid of MD1, about 6.5 um apart. MD1 now sits at the centre of the lower row and MD's
  units are placed to the same centroid.
* At wake the enable line ran 0.6 um from the LEG_B bus and PCH ran beside LEG_A along the
  whole row (8.6 and 35 fF). Leg B took a 7.6 uA spike for 8 ns as EN rose, which put
  dac_delay_us at -1.04 us. The leg buses now stop at the end of the section row, with VDD on
  Metal3 on either side of each, which cuts each coupling below 5 fF and gave 1.06 us.

Three benches probed devices by name (@n.xdut.xsum.xmhp... and the fast-start devices of the
wake bench). The extraction renumbers devices, so every span and wake run ended in an ngspice
error with the summing mirror drawn. The wake bench now judges each fast start released from
the voltages of its boost gate and the line that the boost pulls, which the extraction keeps.
The model bench finds each device that it reads by its model and its drain and gate nets in
the netlist that it simulates, and sums the pieces of a device that the extraction splits.
The current of I_HOT at 125 C is printed by the model bench (ihot_hot_na) in place of the span
bench. The wake bench no longer prints the fast-start thresholds, which were device currents.

The drawn leaves made the whole circuit slow to simulate. The ring of 28 dummy npn units
around Q1 and Q2 carries no current, yet with it a temperature sweep of the model bench took
110 s against 8 s without it, and three operating points 49 s against 8 s (tt, run by hand on
the bench's own deck). With selft = 0 on every unit the sweep still took 105 s. The legs'
sections are drawn as ten fingers each, their cascodes too, and Magic extracts 216 fingers
where the schematic has 34 devices. A wake of the model bench took 18.0 s with them, 13.5 s
with the fingers of each device merged and 12.2 s with the legs as schematics (tt, by hand,
three runs at once). The whole-circuit configuration therefore simulates the netlists that
layout/simulated.py writes into build/simulated/ from the ones that signoff extracts for
signoff/oribrix_core.toml: fingers that share all four nets, model and length become one
device with their widths and junctions summed, as LVS merges them, and npn units lose their
dummies and take the schematic's selft = 0, which a layout cannot carry (see NaN from HBT
self-heating in sleep above). This is done for the PTAT core and the legs. The core's own
configuration simulates the extracted netlists as they are.

The first merge summed the widths into one finger. PSP then modelled each leg section as one
15 um wide device instead of ten fingers of 1.5 um, and lost the narrow-width shift that the
sizes were fitted with: the CI run of 02879b2 gave a leg error at ready of 1.50% at tt, a
ready margin of 0.24 us at ss_cold and a wake overshoot of 9.76% at ss_cold. The merged device
now keeps the count of its fingers (ng), as the schematic's leg devices do, and the
whole-circuit bench at tt gave 0.46% and 1.01 us again (against 0.47% and 1.01 us with every
finger simulated, bench runs at tt).

In the same CI run the planted fault hot_copy_full_width was not counted as caught. The model
bench of the faulted copy stopped at ss_cold, because one of the nine starts of a wake fit did
not converge in 3,000 iterations, while the other eight did. The settling term of the fit's
cost is a step function of the poles, on which a start can circle. A start that does not
converge is now dropped, and the fit fails only when none converges. Every start converged in
the runs of the design itself, so their fits are unchanged.

The next CI run, of ec59ce1, stopped the start-up bench at ff_hot 142.9 us into its run, as VDDL
fell for its VDDL cycle, with a time step too small in a unit of Q2 of the extracted PTAT core,
on gear integration with a 200 ns largest step and selft = 0. The deck of that run, run by
hand with a 100 ns largest step, ran to its end and gave a current ratio of 1.00 at ff_hot,
tt and ss_cold (81, 66 and 72 s), and the bench now takes 100 ns. Gear of second order
(maxord=2) on 200 ns gave a current ratio of 0 at ff_hot and was not kept.

The start-up and hot-end faults patched the schematic only, which no longer reaches the
simulation once the leaf is drawn. Each now patches the schematic and the layout alike, so
that the layout still matches the schematic and the fault is simulated from the extraction.

Figures with the matched core drawn
-----------------------------------

The CI run of a5d5e40 simulates the trim DAC, the PTAT core, the summing mirror and the output
legs from their extraction, and every row of signoff/oribrix.toml was met. Against the CI run
of de529ea, where only the trim DAC was extracted, the rows that moved most were these.

========================  =========  =========  ==============================================
Row                       de529ea    a5d5e40    Where
========================  =========  =========  ==============================================
function_typical          0.38%      0.46%      tt
function_corners          0.78 us    0.28 us    ss_cold, the READY margin
span_error_mismatch       0.90%      1.19%      tt, high range, 11.5 kOhm, sample 4
settling                  4.22 us    4.41 us    ss_cold, low range
wake_overshoot            9.0%       9.6%       ss_cold, high range
compliance_peak           0.027%     0.030%     ss_cold
dac_dnl                   0.25 LSB   0.28 LSB   ss_cold, low range, sample 6
imbalance_drift           0.059%     0.052%     ss_cold, low range, sample 6
========================  =========  =========  ==============================================

The estimated 0.3 pF on the leg gate line LG was dropped for the legs' own 117 fF, so LG moves
faster at wake. At tt the low range's overshoot rose from 1.9% to 4.2% and its settling from
3.62 to 3.85 us (wake bench runs at tt, before and after). The extracted netlists also number
their devices apart from the schematic's, so each mismatch sample draws on other devices, and
the spread of ten samples is not comparable one for one. The span bench at tt with only the
PTAT core extracted gave 1.47% under mismatch and with only the summing mirror 1.11%, against
0.90% with both as schematics (bench runs at tt). Which devices widen the spread was not traced.

The run took 169.4 CPU minutes (167.9 user and 1.5 system) in 32.2 minutes of wall time, against
142.9 for de529ea. Other simulations shared the machine during it, so the durations of its run
folders, which add up to 199 minutes, overstate each bench: the whole-circuit bench 48.1, trim
40.6, dnl 33.1, span 24.9, wake 13.1, the model 9.3 and its fault 8.9, sleep 7.5, start-up 3.7
and its fault 3.0. Merging the legs' fingers took back most of the legs' share (see above).

Drawing the rest of the core
----------------------------

ctat_core, ctat_ota, level_shifter and seq_power are drawn by layout/ctat_core.tcl,
layout/ctat_ota.tcl, layout/level_shifter.tcl and layout/seq_power.tcl, and pass DRC and LVS in
signoff/oribrix_core.toml. Two DRC failures were met.

* The thin-oxide NMOS of the wake inverter is 0.15 um wide. The generator leads its source and
  drain contacts out at the diffusion's ends, 0.08 um across from the ends of a full-length gate
  contact strip (M1.b, 4 errors). The gate contact now covers half the gate (polycov 50).
* The thick-oxide well ties of the OTA sat 0.6 um inside their wells against the 0.62 um that a
  tie inside ThickGateOx needs (NW.e1, 3 errors). The wells are 0.2 um larger.

With every leaf extracted, signoff/oribrix_core.toml met its rows: 0.025% from 0 to 1.4 V at
ff_hot and a CTAT loop phase margin of 62.9 degrees at ff_hot (70.3 at ss_cold), against 67.6
degrees with ctat_core and ctat_ota as schematics (``signoff run signoff/oribrix_core.toml``
on the working tree of b4d03b7 with the four layouts added). In the whole circuit the same
leaves moved the wake: at tt the wake bench gave 12.5% overshoot in the high range, past the
10% project row, and the whole-circuit bench a READY margin of -1.50 us. With level_shifter and
seq_power extracted and the CTAT generator as schematics the wake gave 8.5%, and with the CTAT
generator extracted and the others as schematics 12.5% (wake bench runs at tt). The cause lies
in the extracted CTAT generator and was not traced further, so signoff/oribrix.toml still
simulates those four leaves as schematics, and the miss is listed in signoff/pending.

Wake settling at ss, 3.0 V and 125 C
------------------------------------

No bench ran slow transistors at the low supply and 125 C until the rows settling_slow_hot,
overshoot_slow_hot and function_slow_hot ran the ss_cold corner at 125 C. There the legs
settled 5.27 us after enable in the low range and 5.19 us in the high range, and READY rose
0.60 us before them (bench runs, wake and top, 6a95674, extracted PTAT core). Both legs lagged
together. The start-up held PG at VDD for 0.75 us after enable, and the cascode bias PC came
down only when the core's own copy through MPB1 and MNB2 pulled it, so no output current
flowed for 1.25 us. The start-up then released at about 40% of the working current, and the
core climbed the rest of the way on its own loop with a time constant of about 0.6 us. That
time constant is the sum of the PG and N1 poles divided by one less the core's loop gain. PG
carried sixteen 4/8 um PMOS gates against 2 uA of diode, and the NMOS pair at W/L 2 sat in
moderate inversion, where its 1/gm, and with it the loop gain, is largest at ss and 125 C.

The NMOS pair is now two 16/4 um fingers a side in ABBA, the same 128 um2 at W/L 8, which
brings it near weak inversion and lowers the loop gain. The PMOS unit of the core mirror and
its copies is 2/8 um, half the gate area on PG at 1.4 times the overdrive, so each copy's
current spread is unchanged to first order. MPB is 1/18 um, so that PC keeps about two of the mirror's
new overdrives below VDD. MSU2, an 8 to 1 copy of the start-up's pull on X, pulls PC down with
PG so that the cascodes conduct as soon as the core does, and MSU is 2/2 um, which takes about
50 fF off X. With these changes the legs settle in 4.30 us at worst at ss, 3.0 V, 125 C, READY
rises 0.43 us after them there, and the overshoot at wake is 7.96% at worst against 9.6%
(bench runs of 20f0fdf, wake and top at every corner, before trim). The CI run of 68db67f,
with the legs' section 1 redrawn as below, gives 4.26 us, 0.49 us and 7.7%. The PTAT current
is 0.2 to 0.5% higher than before, from the pair's drain voltages, which differ by 0.7 V
and matter more at L = 4 um.

Three other changes were tried on the extracted netlist first. A 3/6 um PMOS unit gave
4.40 us, but widened the spread of the mirror's copies by a third, and the span error under
mismatch reached 2.34% in 30 samples at tt. The NMOS pair at 64/2 um gave 3.70 us but moved the
PTAT current by 0.6% at -40 C and 2.2% at ff_hot, because the drain voltages differ. Moving X's
tracks away from EN_B in the layout gave 4.0 us but coupled X to NB and SD, which rise as the
core starts, so the start-up released late and the high range overshot 11.1% at tt and 14.0%
at ff_hot. The tracks keep their order.

The drawn core changes the mismatch draws, because the extraction numbers the devices anew.
On the same draws (30 samples at tt, span bench) the old device sizes gave a span error
spread of 0.44% sigma and 2.22% at worst, and the new sizes 0.42% and 2.14%. The old layout's
own draws gave 0.30% and 1.33%, so the wider spread is the draw, not the sizes.

Low range leg matching
----------------------

The kit draws mismatch in the order of the netlist, so the redrawn PTAT core gave every
later device a new draw. On the new draws leg B at code 63 reached only 2.21% above leg A in
the low range at ss_cold (sample 7), against 2.4%, and the code search left 0.178% of
imbalance against 0.1% (CI run of 20f0fdf). The low range runs section 1 of each leg alone,
so its leg ratio rests on one 15 um2 PMOS a leg. The kit's VT spread of 1.2 mV on that area,
over about 0.45 V of half-overdrive and degeneration, moves a leg by about 0.26%, and the
DAC's 6.3% span covers the gauge's 2.4% mismatch only while the legs match within about
0.8%. Section 1 of each leg and of the reference now has fingers of twice the width and
length (3/2 um, the same W/L), which halves that spread. On 30 samples at ss_cold in the
low range leg B at code 0 is -3.17% of leg A with a sigma of 0.20%, and at code 63 +3.32% with
a sigma of 0.26%, so the mean less three sigma clears 2.4% at both ends (dnl bench, 30
samples). The leg gate line carries 95 um2 more gate, and the wake moved by under 0.01 us
(wake bench at every corner).

Whole-circuit bench stopped at ss_cold
--------------------------------------

With the legs' section 1 redrawn, the whole-circuit bench at ss_cold stopped with a time step
too small in a Q2 unit of the sleeping PTAT core, 2 ns into the clock edge that raises EN
(CI run of e738b38). The node sat at 10 mV with no current. The deck ran past that edge with
trtol of 1 to 5 in place of gear's default of 7, and with chgtol, abstol or vntol tightened,
so the stop is a numerical one. With trtol = 1 the deck ran to its end in 17 CPU minutes
against about 12.5. The deck now sets trtol = 5, and its four runs ran to their end in 50.7
CPU minutes, as before (bench run, top at every corner).

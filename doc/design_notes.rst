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
Nx (Nx = 4 gave the same spread), so Q1 is now eight units and Q2 sixty-four, each its own
instance. The worst of forty samples then fell to 1.16%.

NaN from HBT self-heating in sleep
----------------------------------

At zero current the HBT's self-heating network returned NaN and the sleep operating point
failed. The HBTs are simulated with self-heating off (selft = 0, through the project symbol
``npn13G2_cool.sym``), because they dissipate under 1 uW. The sleep state also left gate
lines and cascode nodes with no DC path, so every run adds 1 TOhm from each node to ground
(``rshunt``), at most 3.6 pA a node.

Overshoot at wake
-----------------

The first wake drove the legs to twice their final current. The start-up pulled the PMOS
gate line far below its level, the summing current overshot, and the fast start of the leg
line overshot in turn. Leg A settled in 5.5 us in the low range. The start-up and the three
fast-start devices were made weaker, the Miller capacitor went from 1 pF to 0.6 pF with the
nulling resistor raised to about 156 kOhm (the loop kept 74 degrees at tt), and the leg
devices were shortened to 1 um, which cut the leg gate line's capacitance by four.

Fast starts that never released
-------------------------------

The CTAT fast start compared a quarter-size replica with a threshold equal to its final
current, and the DAC fast start compared a four-unit replica with 0.8 uA, eight times its
final current. Both boost devices stayed on and fought the loop. The thresholds are now about
half of the replica's final current in the low range.

DAC LSB below 0.1%
------------------

The first DAC reference gave an LSB of 0.090% of the leg, so code 0 to 63 spanned 5.7%
instead of 6.4%. I_DREF was raised by 11%.

Simulator settings
------------------

A DC sweep of the trim code flips the level shifters' latches at every step, and each point
needed gmin stepping, about 10 s a point. The DAC and trim benches step the code in a
transient instead. The trapezoidal method rang at every time step in the wake bench, while
Gear stopped with a time step too small at the sequencer's clock edges in the whole-circuit
run. Gear with abstol = 1e-10, vntol = 1e-5 and chgtol = 1e-15 runs both.

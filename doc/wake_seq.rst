Wake sequencer
==============

wake_seq switches the current source on for a measurement and tells the
reader when the leg currents can be sampled. It runs in the 1.2 V logic
domain from a 1 MHz clock and is built from sg13g2_stdcell cells. When wake
rises it enables the bias, applies the range and trim code that were present
at the rising edge of wake, waits a fixed number of clock cycles for the legs
to settle and asserts ready. When wake falls it switches the bias off at once,
with or without a clock.

Ports
-----

========================  =========  ===================================================
Port                      Direction  Description
========================  =========  ===================================================
clk                       input      sequencer clock, 1 MHz
rst_n                     input      asynchronous reset, active low
wake                      input      measurement request, held high for a measurement
range_in                  input      leg range, 0 for 25 uA and 1 for 100 uA
trim_in[5:0]              input      trim code, 32 is zero trim
en                        output     enables the analog bias
range_out                 output     range applied to the analog blocks
trim_out[5:0]             output     trim code applied to the trim DAC
ready                     output     high once the legs have settled
========================  =========  ===================================================

The parameter SETTLE_CYCLES (default 5, at least 1) sets the settle count.

Sequence
--------

wake is synchronised by two flip-flops. At the clock edge after the second
flip-flop goes high, en rises and range_out and trim_out are loaded from the
input latches. With wake rising between two edges, en therefore rises at the
third rising clock edge after wake, 2 to 3 us later at 1 MHz. ready rises
exactly SETTLE_CYCLES clock edges after en, 5 us at the default setting.

When wake falls, en and ready fall together within gate delays and stay low
until the next wake. range_out and trim_out keep the last applied values
while asleep, unless the supply is switched off (see below). Only en
switches the bias, so these values have no effect until
the next wake loads new ones.

After rst_n every output is 0. If wake is already high when rst_n rises, the
sequencer starts a wake from that moment with the inputs present at the end
of reset.

========================  ================  ============================================
Register                  Cleared by        Contents
========================  ================  ============================================
wake_sync[1:0]            rst_n, wake low   wake synchroniser
en                        rst_n, wake low   bias enable
count                     rst_n, wake low   settle count, 0 to SETTLE_CYCLES - 1
ready                     rst_n, wake low   settled flag
range_out, trim_out[5:0]  rst_n             applied range and trim code
range_held, trim_held     (latches)         range and trim code held while awake
========================  ================  ============================================

Asynchronous clear on wake
--------------------------

The synchroniser, en, count and ready are cleared asynchronously while wake
is low, together with rst_n. The bias must go off as soon as wake falls, and
the host may stop the clock in the same moment, in which case a synchronous
clear would leave en and ready high with the source drawing up to 100 uA a
leg. The same clear empties the synchroniser and the count, so wake returning
after a single clock period starts the whole sequence again and never finds a
ready left over from the previous wake.

The clear is released asynchronously when wake rises. Only the first
synchroniser flip-flop has a 1 at its input at that moment, so only it can
see a recovery violation, and the second flip-flop absorbs it as in any
synchroniser. Every other cleared register holds 0 at release. Because any
low pulse on wake ends the measurement, wake must be free of glitches.

Input latches
-------------

range_in and trim_in pass through transparent latches that are open while
wake is low (or rst_n is low) and close on the rising edge of wake. The
sequencer loads range_out and trim_out from the latch outputs, never from the
pins. The load happens two to three clock edges after wake rises, so sampling
the pins at that time would pick up a change made after the request, for
example a new range set 1.5 us after wake and before en. The latch keeps the
values present at the request instead. A change made while awake also waits
in front of the closed latch and takes effect at the next wake.

range_in and trim_in must be steady across the rising edge of wake, within
the setup and hold times of the kit's sg13g2_dlhq_1 latch. A change inside
that window is held as either the old or the new value, and it has settled
long before the synchroniser loads it.

Switched supply
---------------

In the whole circuit (spice/oribrix.spice) the sequencer runs from VDDL_SEQ, a rail that the
seq_power cell switches off while wake is low. Its cells leak 1.89 uA at ff_hot, and none of
its state is needed in sleep. A few kit cells stay on the always-on VDDL around it.

=====================================  ==========================================================
Cells on VDDL                          Function
=====================================  ==========================================================
sg13g2_nand2_1, 7 x sg13g2_dlhq_1      range and trim captured as wake rises, as the input
                                       latches above do, because those lose their contents with
                                       the rail
2 x sg13g2_inv_1, 2 x sg13g2_dfrbpq_1  wake passed on at the second falling clock edge after it
                                       rises, and cleared at once when it falls or rst_n is low
2 x sg13g2_and2_1                      en and ready gated by that delayed wake
=====================================  ==========================================================

The sequencer sees only the delayed wake, so it stays cleared until its rail is up. The rail
is up about 0.1 us after wake, and the delayed wake follows 1 to 2 us after it. en therefore
rises 3.5 to 4.5 us after wake and ready 8.5 to 9.5 us after it, at 1 MHz with the default
settle count. While the rail is off the sequencer's outputs float, and its ready flip-flop can
pulse as the rail comes up, so en and ready are gated. range_out and trim_out are lost in
sleep, which does no harm because the bias is off and the next wake loads them again.

Always-on capture
-----------------

The always-on latches are open while wake or rst_n is low and close as wake rises. The
sequencer's own latches take their inputs from them and close only when the delayed wake
rises, 1 to 2 us later. A change of range_in or trim_in in that capture window, or at any
later time while awake, therefore waits for the next wake. If the always-on latches did not
close, a change in the window would pass into the sequencer's latches and be applied to the
present wake, while every change made after the delayed wake would still be held.

The wake flip-flops are cleared by wake and rst_n together. Their reset is the inverse of
the latches' open signal, the NAND of wake and rst_n, taken through an sg13g2_inv_1. With
wake alone on their reset, wake held high while VDDL ramps up leaves them unknown until the
clock has run for two falling edges. If the clock starts only after reset, the sequencer
then leaves reset with an unknown wake. In the reset test this left four outputs of the gate
netlist unknown (en, trim_out[3], trim_out[2] and ready, ready still at the last sample
24.5 us after reset), and none with the combined clear.

The logic benches simulate these cells around the sequencer with the kit's Verilog models.
The build reads the kit-cell instances and the sequencer of the subcircuit oribrix in
spice/oribrix.spice and writes them to build/logic/oribrix_logic.v (``make logic_wrapper``,
tests/logic/logic_wrapper.py), taking each cell's pin order from the kit's
sg13g2_stdcell.spice and the sequencer's from build/synth/wake_seq.spice. The file holds the
module oribrix_logic, around the RTL, and oribrix_logic_gates, around the gate netlist. Its
ports are the logic pins of oribrix together with en, range and the trim bits that go to the
core. seq_power and oribrix_core are analog and are left out, so the wrapper's sequencer is
never switched off and keeps its state in sleep. VDDL and VSS on a logic pin become the
constants 1 and 0. The kit's Verilog models run without delays here, so the benches check
function and not the setup and hold times of the latches. The benches stop with an error
when the wrapper is older than spice/oribrix.spice.

tests/logic/tb_oribrix_logic.sv drives both modules with the same stimulus and checks:

- reset, with every output 0;
- en at the fourth rising clock edge after wake and ready exactly SETTLE_CYCLES edges later;
- a range and trim change while awake, held until the next wake;
- a change 0.55 us after wake, inside the capture window, held until the next wake;
- a change 2.3 us after wake, after the delayed wake and before en, held until the next wake;
- wake falling as the clock stops, with en and ready low 1 ns later and 3 us later;
- at every falling clock edge, no unknown output, ready only with en, range and trim steady
  while en is high, and the gate netlist's outputs equal to the RTL's.

reset_test.sv holds six copies of the product's logic, RTL and gate netlist each with wake
low, with wake high from the start and the clock running through reset, and with wake high
from the start and the clock held low until two periods after rst_n rises. Every register
starts unknown, as after a VDDL ramp. The test fails on any unknown output bit in reset or
after it.

The deliberate bug tests/faults/capture_latches_open.patch ties the gates of the seven
always-on latches to VDDL. The capture-window check then fails on both modules, and every
other check passes.

Netlists
--------

Yosys maps the RTL onto sg13g2_stdcell with the typical 1.2 V, 25 C Liberty
file. Flip-flops become sg13g2_dfrbpq_1, the latches sg13g2_dlhq_1, and the
constant 1 at the synchroniser input comes from an sg13g2_tiehi cell. The
build writes three files to build/synth/:

=====================  ================================================
File                   Contents
=====================  ================================================
wake_seq.v             gate netlist, module wake_seq with bus ports
wake_seq.spice         SPICE subcircuit wake_seq of kit cells
yosys.log              synthesis log with cell counts and area
=====================  ================================================

The SPICE instance lines follow the pin order of each cell's own .subckt line
in the kit's sg13g2_stdcell.spice, which differs from the order that Yosys
would write. Bus bits are named with an underscore (trim_in_5). The subcircuit
ports are, in order::

   .subckt wake_seq VDD VSS clk rst_n wake range_in
   + trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0
   + en range_out trim_out_5 trim_out_4 trim_out_3 trim_out_2 trim_out_1 trim_out_0
   + ready

Unused cell outputs get their own nets named nc_<instance>_<pin>.

The flip-flops of this netlist launch a new input within about 1 ns of
capturing the old one when the clock has 5 ns edges. ngspice resolves this
race only with a fine time step. In a run with a 1 ns step, the range_out and
count flip-flops missed their captures, and with a 0.2 ns step the run was
correct. Note also that the Liberty tables end at 2.5 ns of input transition,
so a 5 ns clock edge lies outside the characterised range.

Building
--------

From the repository root::

   make -f synth/synth.mk          # or: bash synth/run.sh

The script needs PDK_ROOT, Yosys with read_slang and Python 3. It sets
TERM=xterm and TMPDIR=/tmp because abc hangs under a dumb terminal or a long
TMPDIR. The Yosys script is synth/wake_seq.tcl and the SPICE writer is
synth/spice_netlist.py.

Testing
-------

Both benches run in Icarus Verilog and need the gate netlist and the wrapper of the
always-on cells built first (``make wake_seq_synth logic_wrapper``)::

   bash tests/logic/run.sh bench   # prints failures = N
   bash tests/logic/run.sh reset   # prints unknown_outputs = N

The runner compiles in $SIGNOFF_DIR when it is set and in a temporary folder
otherwise. It exits non-zero, without a figure, when iverilog or vvp is
missing, when the netlist or the wrapper has not been built, when the wrapper
is older than spice/oribrix.spice or when a compile or simulation fails. Icarus 13 or later is required, because Icarus 12 leaves the delayed
nets of the kit's timing checks undriven and every netlist flip-flop then
reads z.

tests/logic/tb_wake_seq.sv drives the RTL and the gate netlist side by side
with the same stimulus. A behavioural model of the analog blocks reports the
legs settled 3 us after en rises and again 3 us after any range or trim
change while enabled. The bench checks:

- reset, with every output 0;
- a low-range wake at code 57, with en at the third clock edge;
- ready exactly SETTLE_CYCLES clock edges after en, and only with the legs
  settled;
- a range and trim change while awake, held until the next wake;
- a range and trim change 1.5 us after wake rises and before en, which must
  not reach this wake and must apply at the next one;
- wake falling while the clock stops, low and high, with en and ready low
  1 ns later and still low 3 us later;
- wake returning after one clock period, and after a shorter gap during the
  settle count, with the full sequence run again;
- at every falling clock edge, no unknown output, ready only with en, range
  and trim steady while en is high, and the netlist equal to the RTL.

failures counts the failed checks over both designs. Each failure is printed
on a line starting with FAIL.

The bench also runs tests/logic/tb_oribrix_logic.sv on the always-on cells
around the sequencer (see Always-on capture), and its failures add up with
those above.

tests/logic/reset_test.sv starts four designs of the sequencer alone (RTL and
netlist, with wake low and with wake high through reset) and the six copies of
the product's logic from an unknown register state, and drives rst_n and wake
from unknown to their reset values at 10 ns. Outputs are sampled before the
first clock edge, during reset, just after release, two periods later as the
late clock starts, and then three, thirteen and twenty-three clock edges after
that. unknown_outputs counts the output bits that were x or z in any sample.

Results
-------

=============================================  ==============================================
Run                                            Result
=============================================  ==============================================
tests/logic/run.sh bench, Icarus 13.0          failures = 0 over 137 checks of the sequencer
                                               alone and 119 of the product's logic
tests/logic/run.sh reset, Icarus 13.0          unknown_outputs = 0 over ten designs
ngspice 45, wake_seq.spice, tt, 1.2 V, 27 C    see below
=============================================  ==============================================

The ngspice run was a single hand-made transient with the kit's cell
subcircuits (tran 0.2n 14u, default options), and it is not one of the
project's benches. The clock had 5 ns edges with rising edges on whole
microseconds, reset ended at 1.7 us and wake rose at 2.1 us with range_in at
1 and trim_in at 57. Both inputs changed (to 0 and 9) at 3.5 us. en rose at
5.003 us and ready at 10.003 us, and range_out and trim_out held 1 and 57.
At 12.7 us the clock stopped low and wake fell in the same instant. en and
ready crossed half supply about 1.2 ns after wake and stayed low.

The sequencer has not been simulated at the slow and fast corners, and no
timing analysis or layout of it is covered here.

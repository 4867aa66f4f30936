Level shifter
=============

The ``level_shifter`` cell passes one logic bit from the 1.2 V logic supply
(VDDL) to the 3.0 to 3.6 V analog supply (VDD). Eight instances in
``oribrix_core`` carry EN, RANGE and TRIM[5:0]. An lv input inverter drives
the hv NMOS pull-downs of a cross-coupled hv PMOS latch, and two gated output
stages give both phases at full VDD swing. A detector in the VDD domain holds
OUT low and OUT_B high while VDDL is absent at power-up. In every settled state the only
current is device leakage and a detector pull-up chain of about 0.1 nA at
ff_hot. The schematic is ``xschem/level_shifter.sch``.

Ports
-----

======  =========  ======  ==============================================================================================
Port    Direction  Domain  Description
======  =========  ======  ==============================================================================================
VDD     supply             3.0 to 3.6 V
VDDL    supply             1.08 to 1.32 V, may be absent while VDD is up
VSS     supply             ground
IN      input      VDDL    logic input
OUT     output     VDD     follows IN, low while VDDL is absent at power-up; after a loss of VDDL it can stay high
OUT_B   output     VDD     complement of OUT, high while VDDL is absent at power-up; after a loss of VDDL it can stay low
======  =========  ======  ==============================================================================================

Circuit
-------

Normal operation
~~~~~~~~~~~~~~~~

The input inverter (XM1 to XM3) runs from VDDL and produces ``in_b``. IN
drives the pull-down XM4 on ``latch_b`` and ``in_b`` drives XM6 on ``latch``.
The load is the cross-coupled pair XM7 and XM8. When IN rises, XM4 pulls
``latch_b`` low, XM8 raises ``latch`` and XM7 turns off, so no current flows
once the latch has switched. The pull-downs see only 1.08 V on their gates at
ss_cold while the loads see the full VDD, which is why the loads are long
(2 um) and the pull-downs are 1 um wide at minimum length.

OUT is the NOR of ``latch_b`` and ``vddl_off`` (XM10 to XM13), and OUT_B is
the NAND of ``latch`` and ``vddl_ok`` (XM14 to XM17). With VDDL present,
``vddl_off`` is low and ``vddl_ok`` is high, so both stages are plain
inverters that isolate the latch from the output load.

VDDL detector
~~~~~~~~~~~~~

The detector is a second latch in the VDD domain. XM18 has its gate on VDDL
and pulls ``vddl_off`` low. XM20 and XM21 invert ``vddl_off`` into
``vddl_ok``, which drives the long keeper XM19 that pulls ``vddl_off`` up.
With VDDL present the keeper is off, and with VDDL absent it holds
``vddl_off`` at VDD, so neither state draws current. XM18 overpowers the
keeper once VDDL passes about 0.6 V at ff_hot and 0.8 V at ss_cold, well
below the 1.08 V minimum of VDDL.

While ``vddl_off`` is high, XM13 pulls OUT low and XM10 opens its pull-up,
XM15 pulls OUT_B high, and XM9 forces the latch into the IN-low state. XM5 is
in series with XM4 and is gated by ``vddl_ok``, so a high IN cannot set the
latch while VDDL is still ramping. The latch is therefore in the IN-low state
when the detector releases, and OUT rises only afterwards and only if IN is
high.

Power sequencing
~~~~~~~~~~~~~~~~

With VDDL at 0 V, XM18 is off and nothing pulls ``vddl_off`` down. As VDD
ramps, ``vddl_off`` follows it through the keeper, whose gate starts at 0 V,
and through the pull-up chain, while XM21 holds ``vddl_ok`` low. This is the
only settled state with VDDL at 0 V, so it does not depend on the ramp rate
or on the state in which the main latch comes up. When VDDL ramps first,
XM18 is already on as VDD rises and the detector starts in the VDDL-present
state.

If VDDL is lost while VDD stays up, XM18 turns off but the keeper is off as
well. The chain XM22 to XM25 then raises ``vddl_off`` until XM21 flips
``vddl_ok`` and the keeper takes over. XM25 has its gate on VDDL. With VDDL
present it holds ``chain3`` about 0.9 V above VDDL, which leaves the three
diodes only 1.4 V and limits the chain to about 0.1 nA at ff_hot. Once VDDL
falls, ``chain3`` can drop towards ``vddl_off`` and the diodes see most of
VDD. A shorter chain is faster but carries several nA at ff_hot with VDDL
present. On the drawn cell, and on the schematic from a settled state at
ss_cold, the chain fails to flip the detector, so OUT stays high after VDDL is
lost. EN must therefore be brought low before VDDL is removed.

Device sizes
------------

Every device has ng=1 and m=1, and junction areas are left to the kit
wrapper. The leakage figures for XM1 to XM3 are for the devices alone at 1.32 V
and ff_hot.

================  ============  ==========  ==================================================
Device            Type          W / L (um)  Reason
================  ============  ==========  ==================================================
XM1               sg13_lv_pmos  0.3 / 1     leaks 0.38 nA, against 5.4 nA at 0.13 um
XM2, XM3          sg13_lv_nmos  0.3 / 0.13  stacked, the pair leaks 0.54 nA against 2.1 nA
                                            for one device (longer lv NMOS leak more in
                                            this PDK)
XM4, XM6          sg13_hv_nmos  1 / 0.45    overpower the loads with 1.08 V on the gate at
                                            ss_cold
XM5               sg13_hv_nmos  1 / 0.45    enable in series with XM4, as wide as XM4
XM7, XM8          sg13_hv_pmos  0.3 / 2     weak loads that still charge the latch nodes in
                                            under 2 ns
XM9               sg13_hv_nmos  0.3 / 0.45  forces the latch with full VDD on its gate
XM10, XM11, XM14  sg13_hv_pmos  0.6 / 0.4   output pull-ups, about 1 ns into 20 fF
XM12, XM16, XM17  sg13_hv_nmos  0.3 / 0.45  output pull-downs, about 1 ns into 20 fF
XM13              sg13_hv_nmos  0.3 / 0.45  holds OUT low while VDDL is absent
XM15              sg13_hv_pmos  0.3 / 0.4   holds OUT_B high while VDDL is absent
XM18              sg13_hv_nmos  1 / 0.45    sets the detector release level with XM19
XM19              sg13_hv_pmos  0.3 / 10    long keeper, lets XM18 win from 0.6 to 0.8 V of
                                            VDDL
XM20              sg13_hv_pmos  0.3 / 2     a longer gate loads vddl_off and slows loss
                                            detection, a shorter one lets vddl_ok rise early
                                            at power-up
XM21              sg13_hv_nmos  0.3 / 0.45  minimum size
XM22 to XM24      sg13_hv_pmos  0.3 / 10    chain diodes, two give 3.2 nA at ff_hot and
                                            three give 0.1 nA
XM25              sg13_hv_pmos  0.3 / 10    chain device with its gate on VDDL
================  ============  ==========  ==================================================

Simulation
----------

Every figure below is from ngspice 45 on the cell netlist with the kit
models, no wire capacitance and no mismatch. IN is driven by an
``sg13g2_buf_1`` whose own supply follows the cell's VDDL, and its input
comes from a pulse source with 5 ns edges. Each output carries 20 fF. Both
supplies start at 0 V with all nodes at 0 V (``uic``), and the gear method is
used with reltol = 1e-4. The decks are scratch decks and are not kept in the
repository.

=======  ==========  ===========  =====  ======
Corner   MOS models  Temperature  VDD    VDDL
=======  ==========  ===========  =====  ======
tt       mos_tt      27 C         3.3 V  1.2 V
ss_cold  mos_ss      -40 C        3.0 V  1.08 V
ff_hot   mos_ff      125 C        3.6 V  1.32 V
=======  ==========  ===========  =====  ======

Levels and delay
~~~~~~~~~~~~~~~~

IN toggles every 2 us. Delay is taken from IN at half of VDDL to the output
at half of VDD. At each corner the run was repeated at the four supply pairs
of VDD 3.0 or 3.6 V and VDDL 1.08 or 1.32 V. In every run the settled outputs
are within 6 uV of their rails, and the longest delay is 2.88 ns (OUT
falling, ss_cold at 3.6 V and 1.08 V).

=======  ========  ========  ==========  ==========
Corner   OUT rise  OUT fall  OUT_B rise  OUT_B fall
=======  ========  ========  ==========  ==========
tt       0.95 ns   2.15 ns   1.12 ns     1.94 ns
ss_cold  1.56 ns   2.68 ns   1.66 ns     2.44 ns
ff_hot   0.80 ns   2.09 ns   0.96 ns     1.96 ns
=======  ========  ========  ==========  ==========

Static current
~~~~~~~~~~~~~~

The static current is the sum of the VDD and VDDL currents of the cell,
averaged over 1 us of a transient once the state has settled. The driving
buffer is not included. VDD ramps first and VDDL stays at 0 V for 30 us
(VDDL absent). VDDL then ramps with IN low, IN rises at 60 us, and VDDL falls
at 90 us with VDD still up (VDDL lost, averaged about 300 us later).

=======  ========  ========  ===========  ==========
Corner   IN low    IN high   VDDL absent  VDDL lost
=======  ========  ========  ===========  ==========
tt       0.043 nA  0.012 nA  0.002 nA     0.001 nA
ss_cold  0.015 nA  0.005 nA  0.002 nA     < 0.001 nA
ff_hot   1.58 nA   1.92 nA   0.39 nA      0.39 nA
=======  ========  ========  ===========  ==========

Over the four supply pairs the highest figure is 2.01 nA (ff_hot, IN high,
VDD 3.6 V, VDDL 1.08 V). At ff_hot the VDDL share is 0.67 nA with IN low and
0.38 nA with IN high.

Power-up and loss of VDDL
~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner was run with VDD first and with VDDL first, with ramps of 1 us
and 100 us and 10 us between the end of the first ramp and the start of the
second. Every run was made with IN low and with IN high. The table gives the
highest OUT over the runs of each corner and the range of the two VDDL
levels over its VDD-first runs.

=======  ===================  ========================  ============================
Corner   Highest OUT, IN low  VDDL at detector release  VDDL at OUT = 0.3 V, IN high
=======  ===================  ========================  ============================
tt       15 mV                0.70 to 0.72 V            0.78 to 0.85 V
ss_cold  21 mV                0.79 to 0.80 V            0.89 to 0.93 V
ff_hot   42 mV                0.58 to 0.60 V            0.61 to 0.72 V
=======  ===================  ========================  ============================

With VDD first and VDDL at 0 V, OUT_B stays at VDD from the end of the VDD
ramp until VDDL ramps. With VDDL first and IN high, OUT rises with VDD, which
is the intended result because VDDL is already up.

When VDDL falls in 1 us with IN high and VDD up, OUT falls past half of VDD
7.0 us (tt), 122 us (ss_cold) and 1.1 us (ff_hot) after VDDL has reached
0 V. Over the four supply pairs the longest is 122 us (ss_cold at 3.0 V and
1.08 V). These loss times are of the schematic, for a loss shortly after VDDL
came up, as in the sequence of the static-current run. The drawn cell fails
to detect the loss, and so does the schematic at ss_cold from a settled state
(see Power sequencing).

Further runs
~~~~~~~~~~~~

The function run at the corner supplies, the static-current run and the
power-up runs with IN low were repeated with mos_sf and mos_fs at -40 C
(3.0 V, 1.08 V) and at 125 C (3.6 V, 1.32 V). The behaviour is the same, with
at most 47 mV on OUT before VDDL is up and at most 0.60 nA of static current
(both mos_sf at 125 C), and loss detection within 48 us on the schematic for a
loss shortly after VDDL came up. A VDD-first start
with 10 ns and 10 us ramps leaves at most 31 mV on OUT at the three main
corners.

Notes
~~~~~

The fast edge of the kit buffer couples through the gate-drain capacitance of
the input inverter and lifts ``in_b`` up to 0.26 V above VDDL for under
0.2 ns. When the detector forces the latch after a loss of VDDL, the
unpowered ``in_b`` is kicked to -0.4 V through XM6 and then settles within
0.06 V of ground. The figures above carry no mismatch and no layout
parasitics.

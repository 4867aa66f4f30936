Crossings
=========

CI holds every row at tt, ss_cold and ff_hot. The specification's ranges also allow corners
in which process, supplies, passives and temperature do not move together, and each block's
shortest bench was run once at those crossings, outside CI. The corners are defined in
crossings/crossings.toml, which includes the locked rows, and every figure below is from the
schematic leaves with the drawn trim DAC extracted, before trim, with the simulator options of
signoff/oribrix.toml.

The run was::

    signoff sim crossings/crossings.toml startup loop span compliance dnl wake supply \
        --corner ff_hot_3v0,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_vdd_high_vddl_low,ff_vdd_low_vddl_high \
        --samples 2 -j 7 --out build/signoff/crossings

on the revision with the extracted DAC array and NMOS steering switches, before the switched
sequencer supply. Two mismatch samples were drawn where a row has samples. The slow and cold
crossing (ss, 3.0 V, -40 C) is the ss_cold corner of CI and is not repeated here.

Corners
-------

======================  =======  =======  ======  ============  =========
Corner                  Process  VDD (V)  T (C)   Passives, HBT  VDDL (V)
======================  =======  =======  ======  ============  =========
ff_hot_3v0              ff       3.0      125     bcs           1.32
ss_bcs_cold             ss       3.3      -40     bcs           1.2
ss_bcs_hot              ss       3.3      125     bcs           1.2
ff_wcs_cold             ff       3.3      -40     wcs           1.2
ff_wcs_hot              ff       3.3      125     wcs           1.2
ss_vdd_high_vddl_low    ss       3.6      -40     wcs           1.08
ff_vdd_low_vddl_high    ff       3.0      125     bcs           1.32
======================  =======  =======  ======  ============  =========

The fast and hot crossing at the low supply and the crossing of VDD 3.0 V with VDDL 1.32 V are
the same corner here, because the fast corner's VDDL is already 1.32 V. The 11.5 kOhm gauge
enters through the span bench, which runs both gauge resistances, and through the compliance
bench, which sweeps the legs to 1.4 V, above the 1.15 V that 100 uA develops across 11.5 kOhm.

Results
-------

================================  ======  ==================  =======================================
Row                               Limit   Worst figure        Where
================================  ======  ==================  =======================================
Span error, nominal               2.5%    0.61%               ss_bcs_cold and ss_bcs_hot
Span error, two samples           2.5%    2.71% (missed)      ss_vdd_high_vddl_low, 11.5 kOhm, high range, sample 1
DAC DNL, two samples              0.75    0.104 LSB           ff_wcs_cold, low range
DAC smallest step, two samples    0       0.963 LSB           ff_wcs_hot, low range
Settling to 0.1%                  5 us    4.36 us             ff_hot_3v0, low range
Leg current, 0 to 1.4 V           0.2%    0.037%              ss_vdd_high_vddl_low
CTAT loop phase margin            60 deg  67.1 deg            ff_hot_3v0
Supply beyond the legs            50 uA   56.6 uA             ss_bcs_hot, high range (a figure, the row is set at tt)
PTAT start-up                     0.98    not measured        ff_wcs_cold
================================  ======  ==================  =======================================

The start-up bench at ff_wcs_cold stopped at 10.6 us with a time step too small in Q1, so
that crossing has no start-up figure. It ran to its end at the other six crossings with a
current ratio of 1.00. The span error under mismatch at ss_vdd_high_vddl_low is the spread of
R28 in the design review: one of two samples passes the limit, with the nominal span error at
0.58%. Both stay listed in signoff/pending. The supply current beyond the legs rises to 56.6 uA
in the high range at 125 C with bcs passives, because the rppd-set currents rise there. The row
holds at the typical corner only, as the specification sets it.

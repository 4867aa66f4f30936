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

on revision 1ae345d, with the four and thirty-two unit delta-VBE pair and the switched
sequencer supply. None of these benches runs the sequencer. Two mismatch samples were drawn
where a row has samples. The slow and cold
crossing (ss, 3.0 V, -40 C) is the ss_cold corner of CI and is not repeated here. The slow
and hot crossing at the low supply (ss, 3.0 V, 125 C, wcs passives, VDDL 1.08 V) is run in CI
as the ss_cold corner at 125 C, for the wake and whole-circuit rows settling_slow_hot,
overshoot_slow_hot and function_slow_hot.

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
Span error, nominal               2.5%    0.60%               ss_bcs_cold, 11.5 kOhm, high range
Span error, two samples           2.5%    1.01%               ss_bcs_cold, 11.5 kOhm, low range, sample 1
DAC DNL, two samples              0.75    0.220 LSB           ff_wcs_cold, low range, sample 1
DAC smallest step, two samples    0       0.780 LSB           ff_wcs_cold, low range, sample 1
Settling to 0.1%                  5 us    4.25 us             ff_hot_3v0, low range
Overshoot at wake (project row)   10%     11.44% (missed)     ss_vdd_high_vddl_low, high range
Leg current, 0 to 1.4 V           0.2%    0.037%              ss_vdd_high_vddl_low
CTAT loop phase margin            60 deg  67.1 deg            ff_hot_3v0
Supply beyond the legs            50 uA   56.6 uA             ss_bcs_hot, high range (a figure, the row is set at tt)
PTAT start-up                     0.98    1.00                every crossing
================================  ======  ==================  =======================================

The start-up bench now runs on gear integration, and it ran to its end at every crossing,
ff_wcs_cold included, where it had stopped on the trapezoidal method. The span error under
mismatch stays near 1% at every crossing with the larger delta-VBE pair. Before that change,
one of two samples at ss_vdd_high_vddl_low reached 2.71%.

The wake overshoot passes the project's 10% row at three crossings, all in the high range:
11.44% at ss_vdd_high_vddl_low, 10.47% at ff_wcs_cold and 10.07% at ff_wcs_hot. The run
before the larger delta-VBE pair gave 10.58%, 9.59% and 8.87% at the same points, and the
table of that run left the row out. The row exists to keep the legs inside their compliance
while they settle, and even on a nominal 100 uA an 11.44% peak puts 1.28 V across an 11.5 kOhm gauge, below
the 1.4 V of the compliance row. The miss is listed in signoff/pending. The supply current
beyond the legs rises to 56.6 uA in the high range at 125 C with bcs passives, because the
rppd-set currents rise there. The row holds at the typical corner only, as the specification
sets it.

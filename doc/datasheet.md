# Oribrix datasheet

Oribrix is a temperature-compensating excitation current source for a two-element piezoresistive MEMS strain gauge in a Wheatstone bridge, built on IHP SG13G2 with sg13_hv devices. Its two matched current legs are the fixed arms of the bridge. Each leg current is a weighted sum of a PTAT current, a CTAT current and a hot-end correction, so that the leg current rises with temperature by as much as the gauge's span falls, and the bridge span holds over -40 to 125 C without trim. A 6-bit trim DAC on leg B cancels the gauge's resistor mismatch in 0.1% steps. The source is duty-cycled by a wake sequencer in the 1.2 V domain, which enables it, waits a fixed settle time and asserts READY.

## Features

- Two current legs of 25 uA or 100 uA, selected by RANGE_IN
- Bridge span error within 0.7% over -40 to 125 C before trim, at every corner
- Trim of leg B from -2.9% to +2.5% of leg A in steps of 0.1%, at worst under mismatch
- Legs within 0.1% of final within 4.26 us of enable, READY five clocks after enable
- Power-down current of 0.66 uA at most at 125 C, both supplies, with the sequencer's supply switched off and the clock stopped
- 3.0 to 3.6 V analog supply, 1.08 to 1.32 V logic supply
- Verilog-A model for OpenVAF, for a user's top level

## Block diagram and pins

The PTAT core (a delta-VBE cell on npn13G2 over rppd) and the CTAT generator (VBE over rppd, closed by a folded-cascode OTA) feed a cascoded NMOS summing diode, which also takes the rectified hot-end current I_HOT. The sum sets the reference of the two cascoded, source-degenerated PMOS legs and the reference of the trim DAC. The DAC's 63 long PMOS units are steered by NMOS switches into leg B or to ground. Eight level shifters bring EN, RANGE and TRIM[5:0] from the 1.2 V logic to the 3.3 V domain. In sleep the sequencer's supply is switched off by an lv PMOS header, and a few cells on the always-on VDDL hold the range and trim captured at WAKE and keep EN and READY low. README.md has the block diagram.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VDDL, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |
| CLK | input | VDDL | sequencer clock, 1 MHz |
| RST_N | input | VDDL | asynchronous reset, active low |
| WAKE | input | VDDL | request, held high for a measurement |
| RANGE_IN | input | VDDL | 0 for 25 uA, 1 for 100 uA a leg |
| TRIM_IN[5:0] | input | VDDL | trim code, 32 is zero trim |
| READY | output | VDDL | high once the legs have settled |
| LEG_A, LEG_B | output | VDD | currents into the gauge, 0 to 1.7 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Leg voltage (LEG_A, LEG_B), with the wake's overshoot | 0 | | 1.7 | V |
| Gauge resistance | 8.5 | 10 | 11.5 | kOhm |
| Gauge mismatch covered by trim | -2.4 | | 2.4 | % |
| CLK frequency | | 1 | | MHz |

The gauge's 11.5 kOhm end at full strain and 125 C puts the legs at about 1.52 V in the high range, and the wake's overshoot at about 1.65 V, both inside the 1.7 V to which the leg current is specified below. The specification's compliance row is held from 0 to 1.4 V, and the project's row from 0 to 1.7 V.

VDDL must stay up while WAKE is high. The level shifters hold EN low while VDDL is absent at power-up, but after a loss of VDDL their detector can fail to flip, and EN then stays high with the core on. WAKE, and with it EN, must therefore be brought low before VDDL is removed.

## Electrical characteristics

Every figure is from the CI run of revision 68db67f (`.ci/run` on a clean clone), before trim unless the row says otherwise. "Transistors" means the trim DAC, the PTAT core, the summing mirror and the output legs extracted from their drawn layouts, and ctat_core, ctat_ota, level_shifter and seq_power as drawn xschem schematics. Minimum and maximum are taken over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives) and ff_hot (3.6 V, 125 C, bcs passives), for the settling, overshoot and READY rows also over ss at 3.0 V and 125 C with wcs passives and VDDL at 1.08 V, and over the mismatch samples where the row has them. The typical column is tt without mismatch.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Leg current, low range | 27 C, code 32, 8.5 kOhm | 22.9 | 25.2 | 28.0 | uA | transistors, span bench |
| Leg current, high range | 27 C, code 32, 8.5 kOhm | 91.3 | 100.5 | 111.9 | uA | transistors, span bench |
| Leg error against nominal at READY | tt, code 32, both ranges, 11.5 kOhm at full strain | | 0.72 | | % | transistors, top bench |
| Bridge span error, -40 to 125 C | before trim, both ranges, 8.5 and 11.5 kOhm | | 0.59 | 0.62 | % | transistors, span bench |
| Bridge span error under mismatch | tt, 40 samples, before trim | 0.41 | | 1.70 | % | transistors, span bench |
| Trim step (LSB) | against leg A, under mismatch | 0.100 | | 0.106 | % | extracted array, dnl bench |
| Trim reach, code 0 | against leg A | -3.80 | | -2.94 | % | extracted array, dnl bench |
| Trim reach, code 63 | against leg A | 2.53 | | 3.69 | % | extracted array, dnl bench |
| DNL | under mismatch, both ranges, in the core | | | 0.20 | LSB | extracted array, dnl bench |
| DNL | under mismatch, both ranges, the array alone | | | 0.18 | LSB | extracted array, trim_dac configuration |
| Smallest code step | under mismatch, in the core | 0.80 | | | LSB | extracted array, dnl bench |
| Additivity of the bit weights | codes 31 and 15, under mismatch | | | 0.005 | LSB | extracted array, dnl bench |
| Imbalance left by the code search | 27 C, gauge mismatch +/-2.4% | | | 0.053 | % | transistors, after trim |
| Imbalance drift, -40 to 125 C | trimmed at 27 C, under mismatch | | | 0.073 | % | transistors, after trim |
| Settling to 0.1% after enable | codes 32 and 57 on 8.5 and 11.5 kOhm at full strain, and 50 C; ctat_core and ctat_ota as schematics (see Open rows) | | 3.75 | 4.26 | us | transistors, wake bench |
| Overshoot at wake | both ranges; ctat_core and ctat_ota as schematics (see Open rows) | | 7.6 | 7.7 | % | transistors, wake bench |
| READY margin after settling | every wake of the top bench | 0.49 | 1.18 | | us | transistors, top bench |
| Leg current change, 0 to 1.4 V | high range | | 0.021 | 0.023 | % | transistors, compliance bench |
| Leg current change, 0 to 1.7 V | high range | | 0.026 | 0.027 | % | transistors, compliance bench |
| Supply current beyond the legs | tt, low range and high range, core and level shifters | | 32.4 / 44.9 | | uA | transistors, supply bench |
| Power-down current, 125 C | both supplies, clock stopped | 0.031 | 0.14 | 0.66 | uA | transistors, sleep bench |
| CTAT loop phase margin | | 67.7 | 71.3 | 79.9 | deg | transistors, loop bench |
| npn13G2 collector-emitter voltage | every state of the top bench | | 0.71 | 0.80 | V | transistors, top bench |

Most of the power-down current at ff_hot (0.64 uA) is the leakage from VDDL of the always-on latches and flip-flops beside the switched sequencer. The sleep bench stops the clock as WAKE falls, so the figure holds for a stopped clock. The supply figure holds the analog core with its level shifters, and leaves out the sequencer and the always-on cells, which draw from VDDL while awake and were not measured. The settling and overshoot rows hold the CTAT generator as schematics. With ctat_core and ctat_ota extracted as drawn, the wake was slower and overshot 12.5% at tt in the high range against the project's 10% row (bench run on 6a95674, before the PTAT core was changed), so those rows do not yet hold for the drawn CTAT generator. The slowest wake is at ss with 3.0 V and 125 C, where the legs settle in 4.26 us and READY rises 0.49 us after them. The stretch targets of 1% span error and 2 us settling are printed in CI. The span error holds the 1% stretch target without mismatch (0.62%), and settling misses the 2 us stretch target at every corner.

![Leg A current against its nominal value over temperature, both ranges, three corners](leg_current.png)

![Span error over temperature, three corners and the mismatch samples at tt](span_error.png)

![DNL against code, ten mismatch samples of the extracted array alone at tt, low range](dnl.png)

![Wake transient at code 57 on an 11.5 kOhm gauge at full strain, tt, both ranges](wake.png)

![Leg current change against leg voltage to 1.7 V, high range, three corners](compliance.png)

![The drawn trim DAC array](trim_dac_layout.png)

![The drawn PTAT core](ptat_core_layout.png)

![The drawn output legs](output_legs_layout.png)

![The drawn summing mirror](sum_mirror_layout.png)

The curves are drawn by `make plots RUN=<signoff run folder>` (doc/plots.py) from the run folders of the CI run named above. The layout pictures are rendered from the drawn GDS by layout/render.py.

## Trim procedure

The trim corrects the gauge's resistor mismatch at 27 C. With the bridge unstrained, the code is searched for the least bridge output, and the code is then held by the user's logic and applied at every wake through TRIM_IN. Code 32 is zero trim. Each step moves leg B by 0.1% of leg A, so codes 8 and 56 cover a mismatch of -2.4% and +2.4%. The trim bench searches the code from the six bit weights measured at 27 C, which leaves at most 0.053% of imbalance, and the trimmed imbalance then drifts by at most 0.073% over -40 to 125 C.

## Wake timing

| Event | Time |
|---|---|
| WAKE rises | 0 |
| Sequencer's supply up | about 0.1 us |
| EN rises, range and trim applied | 3.5 to 4.5 us |
| Legs within 0.1% of final | 4.26 us after EN at worst |
| READY rises | five CLK edges after EN, 8.5 to 9.5 us |
| WAKE falls | EN and READY fall within gate delays, with or without CLK |

The times hold for the 1 MHz clock. The sequencer sees WAKE two falling CLK edges late, so that its supply is up before its clear ends, and EN rises at the third rising edge after that. RANGE_IN and TRIM_IN are captured as WAKE rises, and a change after that, before EN or while awake, takes effect at the next wake. The wake flip-flops and the sequencer are cleared while WAKE or RST_N is low, so WAKE held high through a VDDL ramp leaves no unknown state once RST_N has been low. doc/wake_seq.rst describes the sequencer.

## Model

model/oribrix.va is a Verilog-A view of the whole source for OpenVAF with the ports of oribrix_core (VDD, VDDL, VSS, EN, RANGE, TRIM0 to TRIM5, LEG_A, LEG_B). It is compiled with `openvaf model/oribrix.va -o oribrix.osdi` and loaded in ngspice with `osdi oribrix.osdi`, then instantiated as a device with a `.model NAME oribrix_va` card. Its defaults are the fit at the typical corner, and the model bench writes the fitted card of each corner (oribrix_fit.mod in its run folder). In the CI run it agreed with the transistors within 0.017% over -40 to 125 C at temperatures, codes and gauges that the fit did not use, and its settling to 0.1% on a high-range wake that the fit did not use came within 0.071 us of the transistors'. The model carries no mismatch and no layout effect.

## Open rows

| Row | Figure | Reason |
|---|---|---|
| Wake with the drawn CTAT generator | 12.5% overshoot at tt in the high range, READY margin -1.50 us | with ctat_core and ctat_ota extracted (bench runs on 6a95674, before the PTAT core was changed), so the whole-circuit rows still simulate them as schematics |
| Wake overshoot at the crossings | 11.44% at ss, 3.6 V, VDDL 1.08 V, -40 C, high range | above the project's 10% row at three crossings (doc/crossings.rst, schematic leaves); the CI corners give 7.7% at worst, and the legs hold their current to 1.7 V |
| CI cost | 186.8 CPU minutes | above the 100 CPU minutes of a two-core CI machine (doc/design_notes.rst) |

# bias_ref user guide

bias_ref is the nA current reference and bias tree of xo32k. A weak-inversion PTAT beta multiplier sets the start-up of everything, a second branch turns it into a current that stays flat over the corners, and NMOS and PMOS mirrors hand that flat current to the clamp generators G1 and G2, the common-mode loop, the regulator and the clock buffer. The schematic is `cells/bias_ref.spice`, and `make` draws the layout from `src/dasher_quartz/blocks/bias_ref.py` into `build/gds/bias_ref.gds`.

## Ports

| Port | Kind | Design value | What you connect |
|---|---|---|---|
| vdd | supply | 1.08 V to 1.32 V | the always-on supply |
| vss | supply | 0 V | ground, also the substrate |
| g1a, g1b | sink | 16.7 nA each | the PMOS clamp diodes D_p of the two driver pairs |
| g2a, g2b | source | 16.7 nA each | the NMOS clamp diodes D_n of the two driver pairs |
| cm | sink | 8.3 nA | the common-mode loop |
| reg | sink | 8.3 nA | the amplitude regulator |
| buf | sink | 16.7 nA | the clock buffer |
| ptat | sink | 15 nA at tt | a copy of the PTAT core current, for measurement, left open in use |
| ceiling | node | | the gate line of every output, for the regulator |

A sink pulls its current from your node towards vss, and a source pushes its current from vdd into your node. A dc sweep of the schematic at ss_cold, the worst corner for headroom, gives the range over which each output stays within 5 % of its value at the bench level.

| Output swept | Bench level | Within 5 % for your node |
|---|---|---|
| g1a, a single NMOS unit | vdd minus 0.4 V | above 0.50 V |
| cm, a stack of two units | vdd/2 | above 0.33 V |
| g2a, four PMOS units with a cascode | 0.3 V | below 1.01 V, with vdd at 1.08 V |

g1b, buf and ptat are single units like g1a, reg is a stack like cm, and g2b is drawn like g2a.

The iref bench holds the sinks g1a, g1b and ptat at vdd minus 0.4 V, the sources at 0.3 V and the others at vdd/2, which are the levels of the loads they will feed.

## How it works

### PTAT core

The core is a 1:8 NMOS pair, xmn1 and the eight units of xmn2, with an rppd resistor of about 5.6 MOhm (22,000 squares) in the source of the large side. A cascoded PMOS mirror forces equal currents into both sides. The PMOS side that sets the mirror is a stack of two diodes, xmp2 and xmp2c, so the cascode needs no bias branch of its own. The core runs at about 16 nA a branch at tt and follows absolute temperature and the rppd corner, from 10 nA at ss_cold to 23 nA at ff_hot.

### Flat branch

xmp4 holds its source-gate voltage across an rhigh resistor of 10,400 squares, and xmp5 closes the loop. The current through the resistor flows into the NMOS diode xmnf, whose gate line is the port ceiling. The falling source-gate voltage of xmp4 and the falling resistance of rhigh cancel over temperature, and the corners pair slow devices with high resistance, so this current stays within 9 % of its tt value at the three locked corners. xmp4 itself is biased by a quarter of the PTAT current through a stack of four NMOS units.

### Outputs

Every output is a copy of the ceiling line, so G1, G2, the loop, the regulator and the buffer all carry the flat current. The G1 sinks and the buffer sink are single units of the ceiling diode. The cm and reg sinks are stacks of two units, which halves the current. G2 goes through a quarter copy into the PMOS diode stack xmpc and xmpcc, and each G2 source is four PMOS units with a cascode.

### Start-up

At power-up the node start rises with vdd, because a PMOS capacitor in its own n-well couples it from vdd. start turns on xmsu, which joins the PMOS gate line pcasc to the NMOS gate line nbias and lifts the core out of its zero-current state. Once the core runs, xmst discharges start to vss. xmsu is then off with its gate below its source, and no current flows in the branch. The capacitor is a PMOS in accumulation because a MOS capacitor in inversion leaks tens of nA through the thin gate oxide at ff_hot.

## Regulating the ceiling

A regulator that draws current out of ceiling lowers every output in the same proportion, G1 and G2 together. The iref bench checks this by drawing a quarter of the flat current from ceiling, and the relative change of G2 over that of G1 is its figure ceiling_track, which the project row bias_ref_ceiling holds between 0.9 and 1.1. The cm, reg and buf outputs scale too, so a regulator that you bias from reg sees its own bias fall as it acts.

## Layout

The block is about 374 um by 80 um. From the bottom, a row of NMOS units on the PTAT gate line faces a channel of Metal3 tracks, the NMOS row of the ceiling line hangs down into the same channel, the PMOS group sits in its n-well ring next to the start-up capacitor in a well of its own, and the two resistor serpentines hang down into the second channel. Metal2 stubs come up from the rows below a channel and Metal4 stubs come down from the rows above, so the two never meet. Nets that both channels carry rise on Metal4 columns at the right. A substrate ring encloses everything, and every port is labelled on its Metal3 track.

| Device | Size | Units |
|---|---|---|
| NMOS unit of both gate lines | W 0.3 um, L 20 um | 26, plus 5 dummies |
| PTAT mirror PMOS | W 1 um, L 2 um | 4 in ABBA, plus 2 dummies |
| Core cascodes xmp1c, xmp2c | W 2 um, L 2 um | 1 each |
| G2 mirror PMOS | W 0.5 um, L 5 um | 9, plus 2 dummies |
| R1, rppd | W 0.5 um | 22,000 squares in 246 segments |
| R2, rhigh | W 0.5 um | 10,400 squares in 116 segments |

The NMOS units are narrow and long so that every mirror diode keeps V_GS of 4 U_T or more at ff_hot. A wider or shorter unit would let the diodes of the ceiling line fall below that at 85 C, and the mirror ratios would then move with the drain voltage.

On the PTAT gate line, xmn1 takes the middle place and the eight units of xmn2 sit four a side, so both centroids lie exactly on the row centre and a linear gradient along the row leaves the 1:8 ratio alone. The other single units flank xmn1, and one dummy closes the middle block so that the row has a middle place at all. `tests/test_bias_ref_layout.py` finds both devices in the drawn cell by their nets and holds each centroid to the row centre to the database unit.

## Results

The figures below are those that `signoff run signoff/xo32k.toml` printed when `.ci/run` ran in a clean clone of commit 2db642b with a stripped PATH and an empty HOME, from the extracted layout at the three locked corners. The run ended SIGNOFF OPEN with drc, lvs and pex passing and every bias_ref row met. The same run with the normal environment printed the same figures. The start-up times and the mismatch samples differ a little from the earlier runs of d24b33e. The only change to the drawn block since then is the PTAT line order, which now puts xmn1 on the row centre and adds one dummy.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| PTAT current, nA | 15.85 | 10.25 | 22.89 | none |
| Flat current at g1a, nA | 16.91 | 15.44 | 16.69 | 14.4 to 19.5 |
| G2 output, nA | 15.46 | 13.78 | 15.44 | 12.5 to 20.8 |
| cm and reg outputs, nA | 7.94 | 7.24 | 7.83 | 6.25 to 10.4 |
| buf output, nA | 16.44 | 15.06 | 16.19 | 12.5 to 20.8 |
| Own VDD current, nA | 51.5 | 38.9 | 64.9 | at most 75 |
| Flat current change from 1.08 V to 1.32 V, % | 0.48 | 0.39 | 0.68 | -5 to 5 |
| Start-up to 90 %, us | 36.6 | 65.8 | 25.4 | at most 1000 |
| ceiling_track | 0.990 | 0.990 | 0.991 | 0.9 to 1.1 |

The own VDD current is the supply current less what the two G2 sources deliver. The layout area is 29,797 um2. `make latchup` finds every N+ Activ point within 14.22 um of the substrate ring, against the 20 um of LU.b, with the ceiling row the farthest.

The same run simulated 30 mismatch samples with fixed seeds at tt.

| Figure | Least | Greatest | Mean | Sigma | Row |
|---|---|---|---|---|---|
| Flat current at g1a, nA | 14.53 | 18.38 | 16.80 | 0.83 | 12.5 to 20.8 |
| G2 output a, nA | 13.82 | 17.47 | 15.15 | 0.80 | 12.5 to 20.8 |
| G2 output b, nA | 13.58 | 17.29 | 15.28 | 0.85 | 12.5 to 20.8 |
| Own VDD current, nA | 47.5 | 59.2 | 51.8 | 2.7 | at most 75 |

Within one sample the two G2 outputs differ by up to 0.85 nA, with a sigma of 0.43 nA, because each comes from its own four PMOS units. The core will see that difference as a DC offset between its pins.

The unit tests in `tests/test_bias_ref.py` simulate the schematic directly. At tt the PTAT current of 14.4 nA lies 10 % above the hand figure n U_T ln(8) / R of 13.1 nA, with n = 1.36 from the operating point of xmn2 and R from the kit's rppd model. At ff_hot the weakest mirror diode, xmnf, has 148 mV of V_GS against 124 mV for 4 U_T, and the start-up switch leaks 25 pA.

## Limits you should know

- The flat current is flat because the locked corners pair ss devices with high resistance and ff devices with low. Where the two cross, it moves far more, as the table below shows. `python3 scripts/bias_ref_crossings.py` printed it from the schematic, with the models of each row and no capacitor corner. The crossing with ss devices, low resistance, 85 C and 1.32 V also takes the own VDD current to 75.8 nA, just over the 75 nA of the project row, which holds only at the locked corners. The corner-crossing study of the whole oscillator has not been run.
- xmn1 runs in moderate inversion at tt, with I/(gm U_T) of about 2.1, so the hand formula takes n from the large device, which is in weak inversion.
- The ptat output and the core follow temperature and the rppd corner, by a factor of 2.2 from ss_cold to ff_hot. No output of the bias tree uses them.
- The area is about half of the 60,000 um2 that the whole oscillator may take, mostly for the two resistors and the channels beside the long NMOS rows.
- The own VDD current at ff_hot leaves 10 nA of the 75 nA row.
- The start-up fires only while vdd rises. If the core is ever in its zero-current state at full supply, it comes up by leakage alone, which takes 11.3 ms at ss_cold, 65 us at tt and 3.9 us at ff_hot on the schematic. `test_core_leaves_zero_state_within_a_millisecond` in `tests/test_bias_ref.py` holds this to 1 ms and fails at ss_cold today.
- The loop of the flat branch has no compensation. A 0.2 nA step into its loop node rings with a period of about 1 us at all three corners, and the first swing passes the final value by 389 % of the change at tt. `python3 scripts/bias_ref_flat_step.py` prints the table, and `test_flat_loop_does_not_ring` fails on it today. Steps into the sense node and into ceiling settle without overshoot.
- The benches use KLU, which solves the extracted netlist about 40 times faster than the default solver. At tt it gave the same operating point to six digits.

| MOS | rhigh and rppd | Temperature, C | VDD, V | Flat, nA | Flat against tt | Own VDD current, nA | PTAT, nA |
|---|---|---|---|---|---|---|---|
| tt | typ | 27 | 1.20 | 16.96 | +0% | 51.8 | 15.96 |
| ss | wcs | -40 | 1.08 | 15.47 | -9% | 39.1 | 10.33 |
| ff | bcs | 85 | 1.32 | 16.77 | -1% | 65.4 | 23.07 |
| ss | bcs | -40 | 1.08 | 25.85 | +52% | 57.5 | 13.14 |
| ss | bcs | 85 | 1.32 | 25.99 | +53% | 75.8 | 22.32 |
| ff | wcs | 85 | 1.32 | 9.90 | -42% | 47.2 | 18.30 |
| ff | wcs | -40 | 1.08 | 11.52 | -32% | 35.1 | 10.92 |

# bias_ref user guide

bias_ref is the nA current reference and bias tree of xo32k. A weak-inversion PTAT beta multiplier sets a core current that follows absolute temperature and the rppd corner, and two NMOS gate lines copy that current to the outputs at fixed ratios. The regulated line feeds the clamp generators G1 and G2 of both driver pairs, and the amplitude regulator pulls current out of it. The unregulated line feeds the two pin loops, the regulator's own bias and the clock buffer, so their bias stays put while the regulator acts. Every output is therefore a fixed multiple of the PTAT current, which holds the drivers' gm over temperature and does not follow the MOS corner.

The device table is `src/dasher_quartz/blocks/bias_ref_devices.py`. `python3 scripts/schematics.py bias_ref` writes it out as the schematic `cells/bias_ref.spice`, so the schematic is generated and you change the table, never the netlist. `make` draws the layout from `src/dasher_quartz/blocks/bias_ref.py` into `build/gds/bias_ref.gds`, and that generator takes every device size from the same table.

## Ports

| Port | Kind | Design ratio to the core current | At tt | What you connect |
|---|---|---|---|---|
| vdd | supply | | 1.08 V to 1.32 V | the always-on supply |
| vss | supply | | 0 V | ground, also the substrate |
| g1a, g1b | sink | 4/5 | 5.9 nA | the PMOS clamp diodes D_p of the two driver pairs |
| g2a, g2b | source | 4/5 | 5.8 nA | the NMOS clamp diodes D_n of the two driver pairs |
| loopa, loopb | sink | 1/2 | 3.8 nA | the transconductors of the two pin loops |
| reg | sink | 1/2 | 3.8 nA | the bias of the amplitude regulator |
| buf | sink | 1 | 7.7 nA | the bias of the clock buffer |
| regulated | node | | | the regulated gate line, for the regulator's sink |

A sink pulls its current from your node towards vss, and a source pushes its current from vdd into your node. The current column gives the extracted netlist at tt. The ratios are parameters of the device table, as unit counts of series stacks, and the core study may move them.

The iref bench holds G1 at vdd minus 0.4 V, G2 at 0.3 V and the unregulated outputs at vdd/2, which are the levels of the loads that they will feed.

## How it works

### PTAT core

The core is a 1:4 NMOS pair with an rppd resistor of about 7.5 MOhm at tt (708 segments, about 29,000 squares) in the source of the large side. Each side is built from units of W 0.3 um and L 20 um, two in series, so xmn1 is one stack and xmn2 four stacks in parallel. A cascoded PMOS mirror, xmp1 and xmp2 of three W 1 um, L 20 um units in series each, forces equal currents into both sides. The PMOS side that sets the mirror is a stack of two diodes, xmp2 and the cascode xmp2c, so the cascodes need no bias branch of their own. The core runs at about 7.5 nA a branch at tt, 5.0 nA at ss_cold and 10.7 nA at ff_hot. A 1:8 pair at 16 nA, as the first drawing had, would take bias_ref's own current past 55 nA at ff_hot once it also feeds two lines, so the pair is 1:4 and the resistor longer.

### Regulated line

A third PMOS stack, xmpr, copies the core current through its cascode into the NMOS diode stack xmnr, four W 1 um, L 20 um units in series, whose gate line is the port `regulated`. The cascode diode xmnrc above it sets the gate of the NMOS cascodes. G1a, G1b and the G2 reference xmnq are stacks of five units under the same gate, each with its own cascode, so each carries 4/5 of the line. xmnq feeds the cascoded PMOS diode stack xmpq, and the G2 sources xmg2a and xmg2b are its copies.

### Unregulated line

The pin loop, regulator and buffer outputs hang on the core's own NMOS gate line, nbias. loopa, loopb and reg are stacks of four core units against the two of xmn1, which gives half the core current, and buf is a stack of two.

### Start-up

While the core is off, the gate leakage of msp lifts the node detect, and msi joins the PMOS cascode line to the NMOS gate line. Current then flows into both sides of the core. The sensor mss is a copy of the core on nbias, and once it carries more than the leakage of msp it pulls detect low. msi then sits with its gate below its source, and no current flows in the branch but msp's leakage, 1.79 nA at ff_hot on the schematic. The start-up acts at any level of the supply, so it brings the core up from the zero-current state at full supply as well as during a ramp.

### Loop stability

The beta multiplier's loop is positive feedback. Tian's double injection at the gates of xmn2 on the extracted netlist reads a loop gain of about -5.7 dB at DC, falling with frequency, and it never reaches 0 dB at any corner. A loop that stays below unity at every frequency cannot ring, whatever its phase, so it has no phase margin to read and needs no compensation. The project row `bias_ref_gain_margin` holds the gain it lacks to unity at 4 dB or more, and `bias_ref_step_overshoot` holds the overshoot of g1a after a 0.2 nA step into nbias at 5 % or less.

## Regulating the line

A regulator that draws current out of `regulated` lowers G1 and G2 in the same proportion, while the core and the unregulated outputs stay where they were. The iref bench draws a quarter of the line's current and reports `tracking`, the relative change of G2 over that of G1, which the row `bias_ref_tracking` holds between 0.9 and 1.1. It then draws four fifths, the most that the regulator may take, and the rows `bias_ref_loopa_unregulated` to `bias_ref_buf_unregulated` hold the move of each unregulated output below 2 %.

## Layout

The block is 490.8 um by 55.3 um, 27,128 um2. From the bottom, the rppd serpentine faces a channel of Metal3 tracks, the core NMOS row with the start-up devices and the NMOS cascodes sits above it, a substrate tie bar crosses the block, the regulated array faces the middle channel, the PMOS group in its n-well ring hangs down into that channel from above, and the unregulated row sits on top, facing the top channel. Nets that share no stretch of a channel share a track, so each channel is as tall as its densest column. Nets that more than one channel carries rise on Metal4 columns at either side. A substrate ring encloses everything, and every port is labelled on its Metal3 track.

| Row | Unit | Order, D a tied dummy | Devices |
|---|---|---|---|
| core | NMOS W 0.3 um, L 20 um | D b c a c b s b c a c b D | a xmn1, b and c the two series positions of xmn2, s the sensor mss |
| regulated | NMOS W 1 um, L 20 um | D a b d c a b c d d b c c d b a c d b a D | a xmnr, b xmg1a, c xmg1b, d xmnq |
| PMOS core | PMOS W 1 um, L 20 um | D b a c c b a a c b D | a xmp1, b xmp2, c xmpr |
| G2 | PMOS W 1 um, L 20 um | D b a c c b a a c b D | a xmg2a, b xmpq, c xmg2b |
| unregulated | NMOS W 0.3 um, L 20 um | D a b c e a b c c b a e c b a D | a loopa, b loopb, c reg, e buf |
| cascodes | PMOS W 2 um, L 2 um, and NMOS W 0.15 um, L 20 um | | the six PMOS and four NMOS cascodes |
| r1 | rppd W 0.5 um | 708 segments of 20.48 um | |

The orders put every device's centroid, all its series units together, exactly on its row centre, so a linear gradient along a row leaves the ratios alone. In the G2 array xmg2a and xmg2b are mirror images about xmpq. `tests/test_bias_ref_layout.py` traces each row's devices from the drawn layers and holds their centroids to the database unit, both in memory and in the GDS that the klayout binary writes. A patch that rotates the regulated order by one place, `tests/faults/regulated_order_rotated.patch`, moves xmnr 78,337.5 dbu and the three outputs 20,890 dbu off the centre, and the test catches it.

The NMOS units are narrow and long so that every diode keeps V_GS of 4 U_T or more at ff_hot and at the crossings. The output stacks are long so that they match. `make latchup` finds every N+ Activ point within 6.4 um of a substrate tie, against the 20 um of LU.b.

## Results

The figures below are those that `signoff run signoff/xo32k.toml` printed from the extracted layout at the three locked corners, when `.ci/run` ran in a clean clone of commit da001ee with a stripped PATH and an empty HOME. That run ended SIGNOFF OPEN with drc, lvs and pex passing and every bias_ref row of the configuration met. A run of the same command on the working tree just before that commit printed the same values.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Core current, nA | 7.50 | 4.98 | 10.66 | within 10 % of the schematic's 7.49, 4.98 and 10.65 |
| Core resistor, MOhm | 7.46 | 8.13 | 6.79 | none |
| G1 output, nA | 5.90 | 3.94 | 8.29 | |
| G1 over the core, against 4/5, % | -1.56 | -1.17 | -2.75 | -5 to 5 |
| G2 output, nA | 5.84 | 3.87 | 8.13 | |
| G2 over the core, against 4/5, % | -2.54 | -2.79 | -4.62 | -5 to 5 |
| loopa, loopb and reg over the core, against 1/2, % | +0.55 | -0.40 | +1.08 | -5 to 5 |
| buf over the core, against 1, % | +2.92 | +2.44 | +3.08 | -5 to 5 |
| Own VDD current, nA | 28.4 | 18.8 | 41.7 | at most 55 |
| tracking | 1.001 | 0.994 | 1.000 | 0.9 to 1.1 |
| Largest move of an unregulated output with 4/5 of the line drawn, % | 0.002 | 0.002 | 0.005 | -2 to 2 |
| Core current change from 1.08 V to 1.32 V, % | 2.64 | 3.65 | 2.06 | -5 to 5 |
| Loop gain at DC, dB | -5.66 | -5.66 | -5.82 | gain margin 4 dB or more |
| Overshoot of g1a after a 0.2 nA step, % | 0.001 | 0.000 | 0.000 | at most 5 |
| Settling of that step to 2 %, us | 177 | 191 | 164 | none |
| Start-up after a 100 ms ramp reaches 1.08 V, us | 0 | 0 | 0 | at most 1000 |
| Start-up from the zero-current state at full supply, us | 460 | 2849 | 184 | none, see the limits below |

A figure of 0 us after the ramp means that every output was above 90 % of its final current before the supply reached 1.08 V. The zero-state figures come from `test_extracted_core_leaves_zero_state_within_a_millisecond`, run on the working tree of the same commit, which starts the netlist that `signoff extract` writes from the core's gate lines preset to the off state. The layout area is 27,128 um2.

The own VDD current is the supply current less what the two G2 sources deliver. The core current is read as the voltage across the core resistor over the resistance of the drawn chain, 708 times a replica of one segment, because the heads of the segments add about 2 % to the bodies.

The same run simulated 30 mismatch samples with fixed seeds at tt.

| Figure | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| Core current, nA | 6.93 | 7.78 | 7.48 | 0.19 |
| g1a over the core, against 4/5, % | -4.89 | +0.76 | -1.70 | 1.56 |
| g1b over the core, against 4/5, % | -3.94 | +1.90 | -1.28 | 1.61 |
| g2a over the core, against 4/5, % | -6.77 | +2.17 | -2.34 | 1.75 |
| g2b over the core, against 4/5, % | -5.57 | +0.91 | -2.45 | 1.44 |
| loopa over the core, against 1/2, % | -2.82 | +4.71 | +0.84 | 1.93 |
| loopb over the core, against 1/2, % | -4.58 | +4.28 | +0.97 | 2.18 |
| reg over the core, against 1/2, % | -10.16 | +5.78 | +0.59 | 2.67 |
| buf over the core, against 1, % | -0.86 | +9.75 | +3.87 | 2.76 |
| g2a minus g2b, nA | -0.070 | +0.090 | +0.006 | 0.043 |
| Own VDD current, nA | 26.4 | 29.4 | 28.4 | 0.7 |

The rows `bias_ref_g1a_ratio_mismatch`, `bias_ref_g1b_ratio_mismatch`, `bias_ref_loopa_ratio_mismatch` and `bias_ref_loopb_ratio_mismatch` (within 5 %), `bias_ref_g2_pair_mismatch` (within 0.5 nA) and `bias_ref_idd_mismatch` (at most 55 nA) hold every sample, g1a with only 0.11 % to spare. The ratios of g2a, g2b, reg and buf leave 5 % in some samples, so their mismatch rows are not in the configuration, and the pending row `miss:bias_ref_ratio_mismatch` stands for them.

Within one sample the two G2 outputs differ by at most 0.090 nA, with a sigma of 0.043 nA, against 1.1 nA for the drawn block with the flat branch, because xmg2a and xmg2b are one common-centroid array with their diode.

### Outputs over their drain range

`python3 scripts/bias_ref_outputs.py` sweeps each output that feeds a driver over its working drain range on the schematic at ss_cold, the corner with the least headroom.

| Output | Working range, V | Bench level, V | Least change, % | Greatest change, % |
|---|---|---|---|---|
| g1a | 0.48 to 0.88 | 0.68 | -0.01 | +0.01 |
| g2a | 0.10 to 0.50 | 0.30 | -0.00 | +0.00 |

g1b and g2b are drawn like g1a and g2a.

### Corners and crossings

`python3 scripts/bias_ref_crossings.py` runs the iref bench on the schematic at the locked corners and at their crossings, with the models of each row. The last column gives the diode with the least V_GS over 4 U_T, among xmn1, xmnr, xmnrc, xmp2, xmp2c, xmpq and xmpqc.

| MOS | rppd | Temperature, C | VDD, V | Core, nA | G1a, nA | G2a, nA | Worst ratio error, % | Own VDD current, nA | Weakest diode | Its V_GS over 4 U_T, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | typ | 27 | 1.20 | 7.49 | 5.90 | 5.84 | +2.9 | 28.4 | xmnr | +115 |
| ss | wcs | -40 | 1.08 | 4.98 | 3.94 | 3.87 | -2.8 | 18.8 | xmnr | +198 |
| ff | bcs | 85 | 1.32 | 10.65 | 8.29 | 8.12 | -4.7 | 41.7 | xmnrc | +30 |
| ss | bcs | 85 | 1.32 | 10.76 | 8.55 | 8.51 | +3.3 | 40.9 | xmnr | +109 |
| ff | wcs | -40 | 1.08 | 5.04 | 3.93 | 3.87 | -4.0 | 19.1 | xmnrc | +119 |
| ff | wcs | 85 | 1.08 | 8.14 | 6.35 | 6.22 | -4.5 | 31.1 | xmnrc | +10 |
| ss | wcs | -40 | 1.32 | 5.16 | 4.09 | 4.06 | +3.7 | 19.6 | xmnr | +199 |
| ss | bcs | -40 | 1.32 | 6.66 | 5.27 | 5.24 | +3.5 | 25.2 | xmnr | +208 |

Every ratio stays within 5 % of its design ratio and every diode above 4 U_T at every crossing, and the own current stays below 55 nA. The crossing with ss devices, bcs resistors, 85 C and 1.32 V, which took the drawn block with the flat branch to 75.8 nA, now takes 40.9 nA.

## Limits you should know

- From the zero-current state at full supply the drawn core needs 2,849 us at ss_cold to reach 90 % of its current, more than the 1 ms that the plan asks for. The start-up stops once the sensor carries the gate leakage of msp, which at ss_cold is well under 1 % of the core current, and the core's lines, each about 1 pF of gate and wire, then regenerate slowly. The schematic, without the wiring, takes 386 us. The pending row `miss:bias_ref_zero_state_start` holds the case, and `test_extracted_core_leaves_zero_state_within_a_millisecond` fails on it as expected. A stronger pull-up cannot fix this, because gate leakage grows about 160 times from ss_cold to ff_hot, and the sensor must still beat it there once the core runs. During a 100 ms supply ramp the core is up before the supply reaches 1.08 V at every corner.
- The output ratios spread past 5 % over the 30 mismatch samples. The pending row `miss:bias_ref_ratio_mismatch` gives the figures, and `test_outputs_hold_their_ratio_over_mismatch` fails on them as expected. The unregulated outputs mirror xmn1, whose two units hold only 12 um2 of gate in weak inversion, and G1 and G2 sit within a few tenths of a percent of the bound. Larger stacks would cost area that the block does not have.
- At ff_hot G1 sits 2.7 % and G2 4.7 % below their design ratios on the schematic, close to the 5 % bound of their rows. Part of it is current that the lines lose at 85 C, since the PMOS diode xmp2 there carries 1.9 % less than the core resistor.
- The area of 27,128 um2 exceeds the 24,000 um2 that the plan gives bias_ref, and it leaves less room for the rest of xo32k in its 60,000 um2.
- The benches use KLU, which solves the extracted netlist far faster than the default solver. The iref bench guides its operating point with rough running values on the core's lines, because at ss_cold Newton's method otherwise finds the zero-current state of the extracted netlist.

# Core study: xo_core, its pin loops and its start-up

xo_core is the oscillator core of xo32k. Each crystal pin has a driver pair, an NMOS driver and a PMOS driver whose currents are set by the clamps D_n and D_p, and each pair's gates follow the opposite pin through the coupling capacitors of xo_ccap. Because the crystal and the coupling capacitors pass no DC, each pin also has a slow loop of its own that holds it at VDD/2 against the mismatch of its pair. The first part of the study draws the core as a schematic on bias_ref's real outputs, sizes it, and shows how the pins hold their DC level over mismatch at both ends of the bias range. The second part measures the negative resistance, the kick and the large-signal drive on the same schematic at every locked corner and crossing.

The device table is `src/dasher_quartz/blocks/xo_core_devices.py`. `python3 scripts/schematics.py xo_core xo32k` writes it out as `cells/xo_core.spice` and as `cells/xo32k.spice`, which joins bias_ref and xo_core. You change the table and never the netlists. The core holds only sg13_lv_nmos, sg13_lv_pmos and cap_cmim devices and the xo_ccap cell. The regulator and the clock buffer are not built yet, so xo32k leaves bias_ref's `reg` and `buf` outputs open.

## Ports

| Port | Kind | What you connect |
|---|---|---|
| vdd | supply | the always-on supply, which feeds the pin loops |
| vddx | supply | the driver pairs and their PMOS clamps, tied to vdd by the user |
| vss | supply | ground, also the substrate |
| xa, xb | analog | the crystal pins |
| g1a, g1b | gate lines | bias_ref's G1 sinks, which pull the PMOS clamp current out of these nodes |
| g2a, g2b | gate lines | bias_ref's G2 sources, which push the NMOS clamp current into these nodes |
| loopa, loopb | sinks | bias_ref's unregulated loop outputs, the tails of the two transconductors |
| regulated | node | bias_ref's regulated gate line, which the trim tails copy |

xo32k has the ports vdd, vddx, vss, xa and xb.

## How it works

### Driver pairs

The pair at XA is twelve PMOS units on g1a and ten NMOS stacks on g2a, all with their drains on XA. The PMOS clamp is one unit and carries G1, so the PMOS driver carries twelve times G1. The NMOS clamp is one stack and carries G2 plus the current that the pin loop's trim steers into it, which is a fifth of G2 when the trim sits at its centre. Ten NMOS stacks then carry twelve times G2, the same as the PMOS side, since bias_ref sets G1 and G2 equal. The trim can move the NMOS clamp current by a sixth either way. The pair at XB is the same.

### Pin loops

Each pin loop senses its pin through a low-pass follower, compares the filtered pin with VDD/2 in a transconductor, and acts on the pin through two paths.

| Part | What it does |
|---|---|
| Low-pass follower | a PMOS pair whose output node has 1 pF, with its pole near 4.7 kHz at tt, so that the transconductor sees the pin's DC level and not its 400 mV swing |
| Transconductor | an NMOS pair on bias_ref's unregulated loop output, the filtered pin against the reference, with PMOS diode loads |
| Proportional path | a quarter of each side's current, pushed into the pin from one side and pulled out of it from the other, about 15 nS from the pin to its own current |
| Integral path | about a hundredth of each side's current into the integrator, 3 pF split between vdd and vss |
| Trim pair | an NMOS pair with diode degeneration on a copy of the regulated line, the integrator against the reference tap at two thirds of VDD, steering part of its tail into the NMOS clamp through a PMOS mirror |
| Reference | a stack of six matched diode-connected PMOS, each in its own well, from vdd to vss, with taps at VDD/2 and two thirds of VDD, shared by both loops |

When the pin sits above VDD/2, the proportional path pulls it down at once, and the integrator rises, steers more current into the NMOS clamp and so strengthens the NMOS driver until the proportional path carries no DC current. The pin then sits at VDD/2 up to the offsets of the follower and the transconductor. The integrating and filter capacitors are split between vdd and vss, so the supply ramp itself presets the integrator at two thirds of VDD, where the trim steers half its tail, and the filter at VDD/2.

The loop needs the proportional path because the pin is a slow node of its own. Below 1 kHz a pin looks like 12.1 pF in common mode and 10.1 pF in differential mode, because each gate follows the opposite pin and its driver turns that into a transcapacitance of the mirror ratio times Cc, and C0 adds 20 pF in differential mode. Those figures come from the open run of the loop bench at tt and the start-up bias, through `core_study.loop_impedances`, on the schematic of commit cc6f686, which also gave 3.1 nS of conductance at 1 Hz. The drivers' output conductance is only 1 nS to 5 nS over the corners, so the pin's own pole lies between a few hertz and about 60 Hz, inside the loop's window. An integrator alone would then stack two poles near the crossover. The proportional path sets a conductance of about 15 nS on the pin, which puts the crossover near 200 Hz with a phase margin over 50 degrees, and it costs the oscillation almost nothing, because the follower hides the 32.768 kHz swing from it. The return ratio near 32.768 kHz is under 0.001, 0.0003 at 31.6 kHz in differential mode at tt in a run of `tests/test_xo_core.py` on commit cc6f686.

The trim's tail copies the regulated line, so its range and gain fall with the regulator in the same proportion as the pair current. The transconductors and the follower run from the unregulated line, so the proportional path and the loop's crossover barely move.

### Clamps and V_DS

The plan asks for large-area clamps that run at a V_DS matched to their drivers. The clamps here are single units of the drivers' own size, 9 um2 of NMOS gate and 10 um2 of PMOS gate, because a larger clamp at the same mirror ratio multiplies the drivers' gate capacitance, which divides the coupling. Their V_DS is matched in two ways. Each NMOS unit is a stack of three W 0.15 um, L 20 um devices, so the top device of each stack takes most of the difference between the clamp's V_DS = V_GS and the driver's VDD/2, and the devices below see nearly the same V_DS in clamp and driver. The PMOS unit has L 10 um, and a PMOS driver unit at VDD/2 carries 0.29 % more than its clamp on average at tt. The pin loop's trim then corrects what remains, and the tables below give how much of its range that takes.

## Sizes

| Device | Unit, W by L in um | Count |
|---|---|---|
| PMOS driver | 1 by 10 | 12 a pin |
| PMOS clamp D_p | 1 by 10 | 1 a pin |
| NMOS driver | three 0.15 by 20 in series | 10 a pin |
| NMOS clamp D_n | three 0.15 by 20 in series | 1 a pin |
| Transconductor pair, follower pair, trim pair, trim degeneration | 1 by 5 | 2 each a pin |
| Loop PMOS loads and copies | 0.5 by 10 | copies are stacks of 4 (proportional), 2 (integral return) and 1 |
| Integral push | 16 of 0.15 by 20 in series | 1 a pin |
| Integral pull | 80 of 0.15 by 20 in series, from a stack of 2 | 1 a pin |
| Trim tail | 12 of 1 by 20 in series on the regulated line | 1 a pin |
| Reference stack | 0.3 by 20 | 6 |
| Integrator | cap_cmim 36.4 um and 25.8 um squares, 3.0 pF | 1 a pin |
| Filter | two cap_cmim 18.2 um squares, 1.0 pF | 1 a pin |

`python3 scripts/core_sizing.py` sizes the drivers, clamps and loop from the analysis module's gm/ID tables, which now reach L = 20 um, and from ngspice operating points of each candidate unit at the locked corners. It prints its tables and ends in CORE SIZING HOLDS when the device table holds what its rules pick, or CORE SIZING DIFFERS. Its rules are these.

- The NMOS unit is the smallest gate area that keeps the clamp's V_GS at 4 U_T or more at the start-up bias at every corner and leaks at V_GS = 0 at ff_hot under a fifth of the lowest pair current. The table's V_GS estimate treats a stack as one long 1 um wide device and runs about 60 mV high for the 0.15 um units, so the pick rests on the ngspice runs.
- The PMOS unit is the candidate with the least driver-to-clamp mismatch over 30 samples at tt whose gate capacitance stays within the NMOS unit's and whose clamp keeps 4 U_T at both ends.
- The loop's crossover, from the table's gm/ID and the hand model of the pins, lies between 10 Hz and 300 Hz with 45 degrees or more at every corner and end.

The run below is `python3 scripts/core_sizing.py` in a clean clone of commit cc6f686, which ended in CORE SIZING HOLDS. bias_ref alone gives G1 = 5.90, 3.94 and 8.29 nA and a loop tail of 3.77, 2.48 and 5.38 nA at tt, ss_cold and ff_hot.

### NMOS unit

The drivers' leakage is that of ten units at V_GS = 0 with the pin at VDD/2, against a fifth of the start-up pair current at ff_hot.

| W, um | Series | Gate, um2 | Cgg, fF | Table V_GS at ff_hot, mV | V_GS start, least over 4 U_T, mV | V_GS lowest at ff_hot over 4 U_T, mV | Leakage at ff_hot, % of the lowest pair |
|---|---|---|---|---|---|---|---|
| 0.3 | 1 | 6 | 26.1 | 132 | -8.2 | -74.0 | 37.4 |
| 0.3 | 2 | 12 | 51.3 | 174 | +31.7 | -49.5 | 17.4 |
| 0.3 | 3 | 18 | 76.5 | 203 | +59.3 | -32.5 | 11.3 |
| 0.3 | 4 | 24 | 101.7 | 225 | +81.2 | -19.1 | 8.4 |
| 0.15 | 1 | 3 | 17.1 | 174 | -6.4 | -79.5 | 47.9 |
| 0.15 | 2 | 6 | 33.9 | 225 | +42.0 | -53.9 | 23.4 |
| 0.15 | 3 | 9 | 50.8 | 262 | +76.5 | -35.1 | 15.5 |
| 0.15 | 4 | 12 | 67.7 | 290 | +104.3 | -19.8 | 11.6 |

The three-unit stack of W 0.15 um is the smallest gate that passes both. No candidate keeps 4 U_T at the lowest setting at ff_hot.

### PMOS unit

| W, um | L, um | Gate, um2 | Cgg, fF | V_SG lowest over 4 U_T, least, mV | gm/ID at start, tt, /V | Driver over clamp, mean, % | Sigma, % |
|---|---|---|---|---|---|---|---|
| 0.25 | 20 | 5 | 30.4 | +115.4 | 15.6 | +0.24 | 2.31 |
| 0.5 | 10 | 5 | 22.8 | +64.6 | 24.2 | +0.40 | 2.36 |
| 1 | 5 | 5 | 15.5 | +18.5 | 28.6 | +0.48 | 2.78 |
| 0.3 | 10 | 3 | 15.1 | +78.7 | 21.8 | +0.53 | 2.95 |
| 1 | 10 | 10 | 38.6 | +44.5 | 26.5 | +0.29 | 1.81 |
| 0.5 | 20 | 10 | 55.4 | +93.8 | 19.4 | -0.02 | 1.51 |

### Pin loop

The hand model takes the pins' capacitance below 1 kHz as 13 pF in common mode and 11 pF in differential mode, which counts 1 pF of wiring on each pin that the schematic does not have, and leaves out their conductance.

| Corner | End | Sense gm, nS | G_P, nS | Proportional bandwidth, Hz | Integrator gm, pS | G_trim, nS | Integral corner, Hz | Crossover, Hz | Phase margin, deg | Filter pole, Hz | Trim range, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | start | 59.5 | 14.9 | 182 | 651 | 97 | 226 | 247 | 48 | 4749 | 17.4 |
| tt | low | 59.5 | 14.9 | 182 | 651 | 20 | 45 | 187 | 76 | 4749 | 17.4 |
| ss_cold | start | 50.5 | 12.6 | 154 | 552 | 84 | 194 | 210 | 47 | 4091 | 17.4 |
| ss_cold | low | 50.5 | 12.6 | 154 | 552 | 17 | 39 | 159 | 76 | 4091 | 17.4 |
| ff_hot | start | 70.4 | 17.6 | 216 | 771 | 113 | 263 | 291 | 48 | 5561 | 17.4 |
| ff_hot | low | 70.4 | 17.6 | 216 | 771 | 23 | 53 | 222 | 77 | 5561 | 17.4 |

## Running the pin-loop study

`python3 scripts/core_study.py --samples 30 --workers 4` runs the operating-point bench `benches/xo_core_op.sp` at the three locked corners and for 30 mismatch samples at each, the loop bench `benches/xo_core_loop.sp` at each corner and end in common and differential mode, the power-up bench `benches/xo_core_power.sp` at each corner and the held-pin bench `benches/xo_core_held.sp`, and prints the tables below. It took 444 s on four workers. Each ngspice run has one thread and the seeds are fixed. The script ends in CORE STUDY HOLDS, or in CORE STUDY MISSES with one line for each figure past its bound. `src/dasher_quartz/core_study.py` builds the decks and holds the bounds, and `src/dasher_quartz/pinloop.py` turns the readings into figures.

`make test` runs `tests/test_xo_core.py`, which holds the nominal operating points, 30 mismatch samples of the pin levels at each corner, the loop against its hand model, the power-up at tt and the figures' own cases, in about a quarter of an hour on two cores.

## Pin-loop results

The figures below are those that `python3 scripts/core_study.py --samples 30 --workers 4` printed in a clean clone of commit cc6f686, run on the schematic with the kit's models. The mismatch samples use the kit's mismatch models with seeds 1 to 30. Every bench holds xtal_c0, the crystal's C0 alone, across the pins. The lowest setting is the regulated line at a fifth of its start-up current, which the bench draws with a current source swept up in 20 steps.

The study reads each pair's own imbalance from its trim: with the pins held by the loops, the imbalance is half the trim's tail less what the trim steers, over the NMOS clamp current. That is the NMOS-to-PMOS imbalance that the pair would show with its trim centred. A second bench holds the pins at VDD/2 and the integrators at the reference tap, and the table at the end compares the two.

The run ended in CORE STUDY MISSES 62. Every miss is the NMOS clamp's V_GS at the lowest setting at ff_hot, two nominal and one for each pin of each of the 30 samples, and every other figure holds its bound.

### Nominal operating points

The trim column gives where each trim sits in its range, from -1 to 1, with 0 at its centre.

| Corner | End | Pin offset a, mV | Pin offset b, mV | Imbalance a, % | Trim a | D_n V_GS over 4 U_T, mV | D_p V_SG over 4 U_T, mV | NMOS saturation margin, mV | PMOS saturation margin, mV | Pair, nA | xo32k, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | start | -2.4 | -2.4 | -1.13 | +0.064 | +178.9 | +216.1 | +204.4 | +295.0 | 70.3 | 215.6 |
| tt | low | -2.4 | -2.4 | -1.25 | +0.071 | +84.6 | +162.0 | +245.7 | +299.8 | 14.7 | 74.8 |
| ss_cold | start | +8.3 | +8.3 | -0.85 | +0.049 | +277.1 | +318.9 | +201.4 | +248.7 | 47.1 | 142.7 |
| ss_cold | low | +9.1 | +9.1 | +0.52 | -0.029 | +206.1 | +277.3 | +231.9 | +251.3 | 9.6 | 48.1 |
| ff_hot | start | +5.8 | +5.8 | -2.86 | +0.160 | +90.8 | +111.5 | +225.4 | +325.3 | 97.3 | 303.0 |
| ff_hot | low | +5.2 | +5.2 | +7.35 | -0.376 | -21.9 | +51.4 | +277.8 | +332.0 | 23.6 | 115.6 |

### 30 mismatch samples, seeds 1 to 30

The pin offset and imbalance columns pool both pins of every sample. The leakage is measured at ff_hot only, at the lowest setting.

| Corner | End | Worst pin offset, mV | Imbalance mean, % | Sigma, % | Least, % | Greatest, % | Farthest trim | Least D_n margin, mV | Least D_p margin, mV | Least saturation margin, mV | Greatest leakage share, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | start | -11.7 (seed 7, xb) | -0.98 | 3.13 | -9.54 | +6.45 | +0.581 | +171.7 | +212.5 | +194.4 |  |
| tt | low | -11.7 (seed 7, xb) | -0.94 | 4.07 | -11.78 | +7.35 | +0.734 | +80.0 | +158.7 | +236.4 |  |
| ss_cold | start | +15.9 (seed 23, xa) | -0.65 | 4.34 | -12.30 | +11.24 | +0.780 | +269.6 | +315.1 | +191.7 |  |
| ss_cold | low | +17.3 (seed 23, xa) | +0.99 | 5.64 | -13.52 | +14.00 | +0.859 | +201.3 | +273.8 | +222.7 |  |
| ff_hot | start | +17.3 (seed 23, xa) | -2.72 | 2.50 | -9.47 | +2.80 | +0.556 | +84.0 | +108.4 | +214.0 |  |
| ff_hot | low | +16.2 (seed 23, xa) | +7.65 | 3.86 | -1.57 | +16.04 | -0.760 | -26.2 | +48.7 | +267.5 | 13.8 |

### Pin loops

The crossover is that of the return ratio, from the pin impedance with the loops closed and with each filter node, integrator and reference tap held at its operating point. The phase margin is 180 degrees plus its phase there.

| Corner | End | Common-mode crossover, Hz | Phase margin, deg | Differential crossover, Hz | Phase margin, deg |
|---|---|---|---|---|---|
| tt | start | 203.4 | 58.3 | 230.6 | 62.3 |
| tt | low | 188.7 | 81.9 | 225.4 | 79.4 |
| ss_cold | start | 121.2 | 56.4 | 191.2 | 71.7 |
| ss_cold | low | 123.8 | 82.7 | 199.9 | 79.9 |
| ff_hot | start | 269.6 | 57.1 | 262.5 | 54.7 |
| ff_hot | low | 235.5 | 81.0 | 224.0 | 77.5 |

### Power-up

The bench starts from the nominal operating point, pulls each integrator to two thirds and each filter node to half of the supply over the first 20 us, which is where the split capacitors put them when the supply comes up, and lets them go. The time is until each pin stays within 10 mV of its final level.

| Corner | xa within 10 mV after, ms | xb within 10 mV after, ms | Final xa, V | Final xb, V | Highest pin, V |
|---|---|---|---|---|---|
| tt | 3.17 | 3.17 | 0.5976 | 0.5976 | 0.6600 |
| ss_cold | 8.77 | 8.77 | 0.5481 | 0.5481 | 0.6074 |
| ff_hot | 5.02 | 5.02 | 0.6658 | 0.6658 | 0.8139 |

### Imbalance at the start-up bias, two ways

| Corner | From the trim, xa, % | Pins held, trims at the reference tap, xa, % |
|---|---|---|
| tt | -1.13 | -1.88 |
| ss_cold | -0.85 | -2.34 |
| ff_hot | -2.86 | -3.32 |

### Supply current at the start-up bias

The pin loops' share is the VDD current less that of bias_ref alone with its outputs held by sources. It includes the transconductors' tails from bias_ref and the current that each trim steers into its NMOS clamp. The budget is the architecture's total of the binding parts less its regulator line.

| Corner | VDDX, pairs and PMOS clamps, nA | VDD, nA | bias_ref alone on VDD, nA | Pin loops and NMOS trims, nA | xo32k, nA | Budget without the regulator, nA |
|---|---|---|---|---|---|---|
| tt | 152.9 | 62.7 | 40.1 | 22.6 | 215.6 | 231 |
| ss_cold | 102.3 | 40.4 | 26.5 | 13.9 | 142.7 | none |
| ff_hot | 212.1 | 90.9 | 57.9 | 33.0 | 303.0 | 343 |


## What moved from the starting point

| Item | Starting point | Now | Why |
|---|---|---|---|
| Pair current at the start-up bias | 80, 52 and 116 nA at tt, ss_cold and ff_hot | 70.3, 47.1 and 97.3 nA | bias_ref's drawn G1 and G2 are four fifths of its core current, and the mirror ratio stays at 12 |
| NMOS unit | W 0.3 um, L 20 um | three W 0.15 um, L 20 um in series | the plan's unit leaks 37 % of the lowest pair current at ff_hot and leaves its clamp 8 mV under 4 U_T at the start-up bias there |
| NMOS mirror ratio | 12 | 10, against 12 for the PMOS | the trim's centre adds a fifth of G2 to the NMOS clamp, so the trim can move the pair both ways with a source alone |
| PMOS unit | W 1 um, L 2 um in the sketch | W 1 um, L 10 um | least mismatch within the NMOS unit's gate capacitance |
| Pin loop | a transconductor integrating onto a capacitor | a follower, a transconductor, a proportional path, an integral path and a trim pair | the pin's own pole sits inside the loop's window |
| Pin loop current | 8 nA at tt and 12 nA at ff_hot for both loops | 22.6 nA at tt and 33.0 nA at ff_hot, with the NMOS trims | each loop runs its transconductor on 3.8 nA and adds the follower, the copies and the trim's tail |
| Area of the loops | within 5,000 um2 for core transistors, loops and regulator | about 5,300 um2 of cap_cmim for the integrators and filters alone | the integral path cannot run on much less than 10 pA at ff_hot, which sets the integrator's size |

## Limits you should know

- At the lowest setting at ff_hot the NMOS clamp D_n sits 21.9 mV under 4 U_T, and up to 26.2 mV under it over the 30 samples, while the drivers' leakage there is 13.0 % of the pair current, under a fifth. This is finding B15, and the pending row `miss:clamp_vgs_lowest_ff_hot` holds it. `test_clamps_keep_four_thermal_voltages_at_the_lowest_setting` fails on it as expected. None of the candidate units of the sizing script meets it, up to four W 0.3 um, L 20 um devices in series with twice the gate capacitance, so the study of the regulated end owns the fix.
- The trims use up to 86 % of their half range over the 30 samples at ss_cold's lowest setting and 76 % at ff_hot's. A sample past three sigma can run out of range, and the pin would then leave VDD/2.
- The two pin loops draw 22.6 nA at tt and 33.0 nA at ff_hot against the 8 nA and 12 nA of the plan's budget. xo32k still stays under the budget's total, at 215.6 nA and 303.0 nA, because the pairs run at 70.3 nA and 97.3 nA rather than 80 nA and 116 nA.
- The loops' cap_cmim take about 5,300 um2, which the area table does not hold. With bias_ref and xo_ccap over their estimates, the 60,000 um2 row is tight.
- The integral path runs on about 10 pA at ff_hot. Leakage at the integrator node of a picoampere then sets a pin offset of a few mV. A trial on a copy of commit cc6f686 with half the integral currents, a push stack of 32 and a pull stack of 160 units, put the pins 72 mV off at ff_hot at the start-up bias and 37 mV off at tt, so there is no room to slow the integral path further that way.
- The hand model of the loop puts the crossover at tt at 259.9 Hz and 55.6 degrees against 203.4 Hz and 58.3 degrees simulated, while the proportional path alone, with the integrators held, measures 14.77 nS against the 14.47 nS of its transconductance over four. Both figures come from the run of `tests/test_xo_core.py` named above. The integral path gives about a third less than its mirror ratios promise and takes a few nS off the real part of what the loop adds below 300 Hz, and the study has not traced that part to a device. `test_loop_crossover_matches_the_hand_calculation` holds the two within 35 %.
- The imbalance read from the trim and the imbalance with the pins held differ by up to 1.5 percentage points, because with its input at the reference tap the trim pair does not steer exactly half its tail.
- The power-up bench does not simulate the supply ramp. Runs that ramp the supply from 0 V stopped at ss_cold with a time step too small on bias_ref's node nbias while the reference started, so the bench starts from the reference running. bias_ref's own start-up is in `doc/bias_ref.md`.
- Every bench sets gmin to 1e-15 S. At ss_cold the reference stack carries under a picoampere, and the default gmin of 1e-12 S across each junction pulls its centre tap tens of mV off.
- Near 32.768 kHz the return ratio of the loops is under 0.001, so they hardly load the oscillation, but each NMOS gate line carries ten 3-unit stacks and each PMOS gate line twelve W 1 um, L 10 um units, which divide the coupling. The start-up part below measures what that costs.

## Start-up at every corner and crossing

The second part of the study asks whether the core, as sized above, can start the crystal. It measures the small-signal negative resistance that the motional arm sees, the kick that shows whether the pins latch or multivibrate, the supply current at the start-up bias, and the large-signal drive at ss_cold that must carry the doubled R1. Every figure comes from the xo32k schematic with bias_ref's real outputs, at the start-up bias, with the loops closed.

### Corners and crossings

The three locked corners come from the specification. The crossings move the supply of a locked corner to the other end of its range, or pair a MOS corner with the opposite resistor and capacitor corner at the temperature and supply of that corner. `spice.CROSSINGS` holds them.

| Name | MOS | Resistors and capacitors | Temperature, C | VDD, V |
|---|---|---|---|---|
| tt | tt | typ | 27 | 1.20 |
| ss_cold | ss | wcs | -40 | 1.08 |
| ff_hot | ff | bcs | 85 | 1.32 |
| ss_cold_high | ss | wcs | -40 | 1.32 |
| ff_hot_low | ff | bcs | 85 | 1.08 |
| ss_hot | ss | bcs | 85 | 1.32 |
| ff_cold | ff | wcs | -40 | 1.08 |

### Running the start-up study

`python3 scripts/core_startup.py --workers 6` runs the ac bench `benches/xo_core_ac.sp` at every corner and crossing and the describing-function bench `benches/xo_core_df.sp` at ss_cold for each amplitude of the sweep, and prints the tables below. It took 266 s on six workers. The script ends in CORE START-UP HOLDS, or in CORE START-UP MISSES with one line for each figure past its bound. `core_study.start_up` and `core_study.describing` build and run the decks, and `src/dasher_quartz/startup.py` turns what ngspice wrote into figures.

The ac bench works in three steps on one deck.

| Step | What it does | Figures |
|---|---|---|
| Operating point | the start-up bias with xtal_c0 across the pins | the whole current of VDD and VDDX, and each driver's and clamp's gm, gds and gate capacitance for the nodal model |
| .ac at 32.768 kHz | a unit current from XB into XA, C0 in place | -Re(Z_i) and Im(Z_i), the voltage across the pins |
| .tran of 5 ms | a 10 nA pulse of 1 us into XA at 100 us, about 1 mV across the pins | kick_growth |

kick_growth is the largest magnitude of the differential pin voltage over the last millisecond of the run, less its level before the kick, over the kick that the run itself shows at the end of the pulse. A run that ends in a negative half-cycle, or that has latched low, therefore reads as large as one that ends high. The kicks that the runs show, 0.995 mV to 1.000 mV, are the pulse's 10 fC over C0 within 0.5 %, and `test_kick_decays` holds them within 5 % of that hand figure. `tests/test_startup.py` holds a 300 mV multivibration at 3 kHz whose record ends near a negative peak, which reads 300 and fails the row, and a record that latches at -500 mV, which reads 500.

The describing-function bench drives the pins with a sine from a floating source behind a 1 uF blocking capacitor, so the operating point is that of the open pins and the pin loops still set the pins' common level. The run lasts 40 periods at a step of a two-hundredth of a period. The script takes the fundamental of the voltage across the pins and of the current into XA over the last 8 periods, and refuses a run whose impedance over those periods differs by more than 1 % from the 8 periods before. The pins move in antiphase, so the peak of the differential fundamental is the peak-to-peak amplitude at each pin. The large-signal -Re(Z_i) includes C0, as the small-signal one does.

`make test` runs `tests/test_core_startup.py`, which holds the ac bench at the three locked corners, the describing function at 10 mV against .ac at ss_cold, and the drive at the floor of the doubled-R1 row, in about four minutes on two cores. `tests/test_startup.py` holds the figures' own cases.

### Start-up results

The figures below are those that `python3 scripts/core_startup.py --workers 6` printed in a clean clone of commit 06616e1. The nodal column is the nodal core model of the analysis module, built from each operating point's own gm, gds and gate capacitance, with each NMOS stack reduced to one device. Its least stable mode is the mode with the largest real part, and a negative value means that every mode decays.

| Condition | -Re(Z_i) by .ac, kOhm | Im(Z_i), kOhm | Nodal -Re(Z_i), kOhm | Nodal over .ac, % | Least stable mode, 1/s | kick_growth | Kick, mV | Pair, nA | VDD, nA | VDDX, nA | xo32k, nA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 121.7 | -509.3 | 119.6 | -1.8 | -252.4 | 0.0556 | 0.997 | 70.3 | 62.7 | 152.9 | 215.6 |
| ss_cold | 121.5 | -501.1 | 119.9 | -1.3 | -195.1 | 0.2595 | 0.996 | 47.1 | 40.4 | 102.3 | 142.7 |
| ff_hot | 116.9 | -517.7 | 114.5 | -2.1 | -324.8 | 0.0809 | 0.999 | 97.3 | 90.9 | 212.1 | 303.0 |
| ss_cold_high | 124.5 | -502.5 | 122.7 | -1.5 | -172.7 | 0.2423 | 0.996 | 48.9 | 42.1 | 106.3 | 148.4 |
| ff_hot_low | 115.4 | -516.6 | 113.1 | -2.0 | -370.7 | 0.0623 | 0.998 | 95.1 | 86.8 | 207.2 | 293.9 |
| ss_hot | 119.6 | -519.6 | 116.7 | -2.4 | -343.3 | 0.1380 | 1.000 | 102.3 | 88.0 | 222.4 | 310.4 |
| ff_cold | 120.8 | -500.2 | 119.3 | -1.2 | -192.8 | 0.2308 | 0.995 | 46.4 | 44.1 | 101.1 | 145.1 |

Against the rows, the run gives the following.

| Row | Limit | Worst figure | Where | Holds |
|---|---|---|---|---|
| rneg_startup | 200 kOhm or more | 115.4 kOhm | ff_hot_low | no |
| no_latch | kick_growth of 1 or less | 0.2595 | ss_cold | yes |
| startup_current | 400 nA or less | 310.4 nA | ss_hot | yes |

The kick decays at every corner and crossing, and every mode of the nodal model decays. The slowest decay is at the cold end, where the pin loops are slowest: after the kick the pins move apart to about 2 mV within 50 us, as the gates follow and the drivers cancel part of C0, and the pin loops then pull them back with an undershoot over the next few milliseconds.

### Nodal model of each operating point

The table gives the elements that the nodal model takes from each operating point. The last three columns try every coupling capacitor from 0.3 pF to 1.5 pF on both gates at that operating point and give the largest -Re(Z_i) whose modes all decay, the capacitor that gives it, and the least capacitor at which the pins latch.

| Condition | gm_p, uS | gm_n, uS | N_p | N_n | C_gate_p, pF | C_gate_n, pF | Cc, pF | C_pin, pF | g_out, nS | Greatest -Re(Z_i) with Cc alone, kOhm | At Cc, pF | Least Cc that latches, pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.873 | 0.911 | 12.06 | 10.08 | 0.500 | 0.833 | 0.500 | 0.0112 | 3.06 | 176.4 | 0.99 | 1.00 |
| ss_cold | 1.660 | 0.829 | 12.03 | 10.05 | 0.468 | 0.793 | 0.550 | 0.0102 | 2.59 | 161.7 | 0.99 | 1.00 |
| ff_hot | 2.115 | 0.967 | 12.08 | 10.01 | 0.536 | 0.887 | 0.451 | 0.0120 | 3.55 | 189.8 | 0.99 | 1.00 |
| ss_cold_high | 1.716 | 0.851 | 12.06 | 10.10 | 0.473 | 0.797 | 0.550 | 0.0102 | 2.30 | 166.2 | 0.99 | 1.00 |
| ff_hot_low | 2.072 | 0.952 | 12.06 | 9.98 | 0.532 | 0.885 | 0.451 | 0.0119 | 4.06 | 187.4 | 1.00 | 1.01 |
| ss_hot | 2.170 | 0.963 | 12.05 | 10.05 | 0.529 | 0.849 | 0.451 | 0.0112 | 3.75 | 194.7 | 0.99 | 1.00 |
| ff_cold | 1.657 | 0.857 | 12.07 | 10.11 | 0.482 | 0.831 | 0.550 | 0.0114 | 2.57 | 161.0 | 0.99 | 1.00 |

### Describing function at ss_cold

The sweep runs at ss_cold and the start-up bias, where the drive is least. The drive column is what the bench aims at, and the next column is the pin amplitude that the run shows.

| Drive, mV | Pin peak-to-peak, mV | Large-signal -Re(Z_i), kOhm |
|---|---|---|
| 200 | 200.0 | 100.0 |
| 250 | 250.0 | 91.4 |
| 300 | 300.0 | 84.0 |
| 350 | 350.0 | 77.7 |
| 400 | 400.0 | 72.2 |
| 450 | 450.0 | 67.1 |
| 500 | 500.0 | 62.5 |
| 550 | 550.0 | 58.3 |
| 600 | 599.9 | 54.4 |
| 700 | 699.9 | 47.8 |
| 800 | 799.9 | 42.5 |

The steady amplitude at each R1 is where the large-signal -Re(Z_i) falls through R1, interpolated between the two points around it. Since the regulator can only take drive away, the start-up bias gives the largest amplitude that the core can reach.

| R1, kOhm | Pin peak-to-peak, mV | Margin over 0.85 of 400 mV, % |
|---|---|---|
| 40 | above 800, where -Re(Z_i) is still 42.5 kOhm | |
| 80 | 331.5 | -2.5 |

At 10 mV the describing function gives 121.46 kOhm against 121.54 kOhm by .ac at ss_cold, 0.06 % apart, which checks the bench's fundamental, its sense of current and its phase against the .ac figure.

### Current against the budget

The architecture's budget of the binding parts holds the regulator's line, which xo32k does not have yet, so the table gives both. The budget has no column for ss_cold or the crossings, and every condition is held against the 400 nA row.

| Condition | xo32k, nA | Budget of the binding parts, nA | Budget without the regulator, nA | Limit, nA |
|---|---|---|---|---|
| tt | 215.6 | 237 | 231 | 400 |
| ss_cold | 142.7 | none | none | 400 |
| ff_hot | 303.0 | 352 | 343 | 400 |
| ss_cold_high | 148.4 | none | none | 400 |
| ff_hot_low | 293.9 | none | none | 400 |
| ss_hot | 310.4 | none | none | 400 |
| ff_cold | 145.1 | none | none | 400 |

The ff_hot column is measured on the schematic, with bias_ref's drawn reference at bcs resistors and 85 C. The highest current is at ss_hot, where the pairs carry 102.3 nA against 97.3 nA at ff_hot.

## N and Cc

The study holds the starting point, N = 12 for the PMOS drivers, 10 for the NMOS stacks, and Cc = 0.5 pF, because no move of N and Cc alone reaches the negative-resistance row on these driver sizes.

The drivers' gate capacitance is the cause. Each PMOS gate line carries about 0.5 pF and each NMOS gate line about 0.8 pF, against a 0.5 pF coupling capacitor, so the coupling reaches the gates divided by two to three. The NMOS stacks also run in moderate inversion, at a gm over current of about 13 per volt against 27 per volt for the PMOS units, so the NMOS drivers add less than half of what the PMOS drivers add. A larger Cc raises -Re(Z_i), but the relaxation mode crosses into the right half-plane near Cc = 1.0 pF, where (N - 1) Cc reaches C0 for the mean of the two mirror ratios, and the best stable figure is 161.7 kOhm at ss_cold and 161.0 kOhm at ff_cold. A larger N carries more gate capacitance in proportion, and the pair current is set by bias_ref.

Trials on copies of commit 06616e1 show how far the moves that this part can make would go. The PMOS trial takes the W 1 um, L 5 um unit from the sizing table, which has 40 % of the gate capacitance and a mismatch sigma of 2.78 % against 1.81 %. The Cc trial draws each coupling capacitor as two 15.2 um squares, 0.70 pF at tt. Each ran `core_study.start_up` at the three locked corners and `core_study.describing` at 340 mV at ss_cold.

| Trial | -Re(Z_i) tt, kOhm | ss_cold | ff_hot | Nodal at ss_cold, kOhm | kick_growth at ss_cold | Large-signal -Re(Z_i) at 340 mV, ss_cold, kOhm |
|---|---|---|---|---|---|---|
| As drawn | 121.7 | 121.5 | 116.9 | 119.9 | 0.2595 | under 80, from the sweep |
| PMOS W 1 um, L 5 um | 140.8 | 144.3 | 130.1 | 143.0 | 0.2527 | 80.8 |
| Cc = 0.7 pF | 151.4 | 146.6 | 150.8 | 145.4 | 0.1500 | 84.7 |
| Both | 184.3 | 179.1 | 180.5 | 178.6 | 0.1308 | 86.9 |

The nodal model follows every trial within 3 %, so it can carry the next sizing. Even both moves together stay 8 % to 11 % under the row. What remains is the NMOS gate capacitance and its gm over current, which finding B14 and the sizing of the regulated end (finding B15) already tie to the NMOS units, and the pair current, which bias_ref's output ratios set. Neither is moved here.

## Limits of the start-up figures

- `miss:rneg_startup_schematic` holds the negative resistance: 115.4 kOhm to 124.5 kOhm at every corner and crossing, against 200 kOhm. `test_negative_resistance_reaches_the_row` fails on it as an expected failure at each locked corner.
- `miss:amplitude_r1x2_drive` holds the doubled-R1 drive: at ss_cold the start-up bias carries 80 kOhm at 331.5 mV a pin, 2.5 % under the 340 mV floor. `test_drive_at_ss_cold_carries_the_doubled_r1` fails on it as an expected failure. Each trial above meets that floor, with up to 8.6 % of margin on the load.
- The figures come from the schematic with no wiring. C_pin in the nodal model counts only the devices' own drain charge and the follower's gate, about 0.01 pF, where the drawn pins will carry up to 0.5 pF of routing and the coupling capacitors' bottom plates.
- The sweep stops at 800 mV, where -Re(Z_i) is still 42.5 kOhm, so the amplitude at R1 = 40 kOhm lies above the sweep. The unregulated core fails the amplitude row, since it swings above 900 mV a pin at R1 = 40 kOhm at tt and ff_hot, and the regulator must bring the swing down to the 400 mV target.
- The kick and the describing function run at the nominal corners only, not over mismatch samples. The schematic already fails the locked row rneg_mismatch, because its nominal -Re(Z_i) misses 200 kOhm at every corner, while current_mismatch waits for the sign-off ac bench.
- The trials changed the schematic only. The xo_ccap cell that is drawn still holds 0.5 pF capacitors, and the PMOS unit of L 5 um has not been through the pin-loop study.

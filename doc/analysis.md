# Analysis user guide

The analysis package, `src/dasher_quartz/analysis/`, predicts the oscillator's figures before a bench measures them, and sizes the drivers from the kit's own numbers. It has four parts.

| Module | What it gives |
|---|---|
| `pierce` | G_i, B_i, R_i and X_i of the inverter Pierce circuit, and the frequency offset of the crystal |
| `symmetric` | crystal loss resistance and power, supply power, efficiency, supply current, and the ceiling on -Re(Z_i) |
| `nodal` | Z_i of the cross-coupled core at the crystal port, its natural modes with C0 alone, and the same circuit as an ngspice deck |
| `gmid` | gm/ID, ID/W, output conductance, gate capacitance and off-current tables of sg13_lv_nmos and sg13_lv_pmos, sizing from them, and current budgets |

Every input is a number in SI units, so you give 40 pF as `40e-12` and 30 uS as `30e-6`. A value outside the range of its quantity is refused as a likely wrong unit, and so are NaN, infinity and anything that is not a number.

| Quantity | Accepted range |
|---|---|
| capacitance | 0 to 1 nF |
| motional capacitance | 1e-18 F to 1 pF |
| conductance, transconductance | 0 to 10 mS |
| susceptance | -10 mS to 10 mS |
| angular frequency | 1e3 to 1e10 rad/s |
| frequency | 1 Hz to 10 GHz |
| resistance | 1 Ohm to 1 GOhm |
| reactance | -1 GOhm to 1 GOhm |
| voltage | 0 to 10 V |
| current | 0 to 1 mA |
| power | 0 to 1 W |
| efficiency | 0 to 1 |
| mirror ratio N | 1 to 1000 |
| quality factor | 1 to 1e8 |

## Pierce negative resistance

`pierce.solve(gm, gd, cd, cg, c0, omega)` evaluates equations (9), (10) and (12) of "On Analysis of Quartz Crystal Oscillator Circuit for Quartz Watches", section 4. The inverter has transconductance gm and output conductance G_D, C_D sits on its output and C_G on its input, and the crystal's static capacitance C0 is part of the circuit. The result is the admittance Y_i = G_i + j B_i and the impedance Z_i = R_i + j X_i that the crystal's motional arm sees. The circuit can sustain oscillation where R_i + R_1 < 0.

The worked example of section 5 (gm 30 uS, G_D 0.5 uS, C_D 40 pF, C_G 35 pF, C0 10 pF, omega 2e5 rad/s) comes out as below. `test_worked_example_reproduces_to_four_digits` in `tests/test_pierce.py` prints these figures and holds each within 0.05 %.

| Figure | Paper, equations (20) and (21) | This module | Difference |
|---|---|---|---|
| G_i | -1.433 uS | -1.4330 uS | 0.00 % |
| B_i | 2.820 uS | 2.8195 uS | -0.02 % |
| R_i | -143.3 kOhm | -143.26 kOhm | -0.03 % |
| X_i | -282 kOhm | -281.86 kOhm | -0.05 % |
| Omega | +7.05e-5 | +7.047e-5 | -0.05 % |

An ngspice .ac run of the same small-signal circuit gives R_i and X_i within 1e-4 of the module (`test_worked_example_matches_an_ngspice_run`).

### Sign of the frequency offset

At oscillation the motional reactance X_1 cancels X_i, so X_1 = -X_i. With X_1 = 2 Omega / (omega0 C1), the offset is Omega = -omega0 C1 X_i / 2. Equation (17) as printed has no minus sign, and on the example, whose X_i is negative, it gives -7.05e-5. The paper's own result, equation (21), is +7.05e-5, and `pierce.frequency_offset` returns that sign. A positive Omega means that the crystal runs above its series resonance.

### The value of gm in section 5

The text of section 5 gives gm as 60. With 60 uS the equations give R_i = -145.7 kOhm and X_i = -385.3 kOhm, which do not reproduce the example. With the 30 uS of equation (2) they do. The tests hold both results.

## Crystal power and efficiency

The `symmetric` module follows "A 4.2-MHz Quartz Oscillator for Watch Applications", sections 3 and 4. The crystal runs near its parallel resonance with C0 and the circuit's capacitance C_L across it, and two driver pairs each draw I_b from the supply V_p.

| Function | Formula |
|---|---|
| `parallel_loss(omega, c0, cl, rs)` | R_pQ = 1 / (omega^2 (C0 + C_L)^2 R_s) |
| `crystal_power(amplitude, omega, c0, cl, rs)` | P_Q = V_Q^2 / (2 R_pQ) |
| `supply_power(pair_current, supply)` | P_e = 2 I_b V_p |
| `efficiency(crystal, supply)` | eta = P_Q / P_e |
| `ideal_efficiency(drain_amplitude, supply)` | eta = 2 V_b / V_p, for drivers that stay in saturation |
| `supply_current(pin_amplitude, supply, omega, c0, cl, rs, eta)` | I_p = 2 V_a^2 omega^2 (C0 + C_L)^2 R_s / (V_p eta) |
| `ceiling(susceptance, c0, omega)` | largest -Re(Z_i) = 1 / (2 abs(B + omega C0)) |

V_Q is the amplitude across the crystal. The pins swing in antiphase, so 400 mV peak-to-peak at each pin is V_Q = 0.4 V and V_a = 0.2 V.

One point is held against a hand calculation (`test_power_and_efficiency_match_a_hand_calculation`). At omega 2e5 rad/s, C0 + C_L = 10 pF, R_s = 40 kOhm and V_Q = 0.4 V, R_pQ is 6.25 MOhm and P_Q is 12.8 nW. With 50 nA a pair from 1.2 V, P_e is 120 nW and eta is 0.1067. At 32.768 kHz the same crystal loses 13.6 nW with C0 alone and 16.4 nW with 1 pF of circuit capacitance across it, which is 11.3 nA and 13.7 nA from 1.2 V at unit efficiency. The paper's drain swing of 1.25 V peak-to-peak from 1.5 V gives eta = 0.833, its 0.83.

### Ceiling on negative resistance

Over every conductance G, -Re(1 / (G + j B_total)) peaks at G = -abs(B_total) with the value 1 / (2 abs(B_total)). For a circuit whose susceptance B across the crystal is zero or more, the ceiling is 1 / (2 (B + omega C0)), 242.9 kOhm at 32.768 kHz with C0 = 10 pF. A negative B raises it, which is why the core couples its gates across the crystal. A test checks the formula against a search over G at four values of B.

## Nodal model of the core

`nodal.Core` holds the small-signal elements of the planned core at one bias point, and `nodal.impedance(core, omega)` returns Z_i across XA and XB with C0 in place.

| Element | Between | Field |
|---|---|---|
| PMOS driver | its gate into its pin | `gm_p` |
| NMOS driver | its gate into its pin | `gm_n` |
| clamp D_p or D_n | each gate and ground | gm of that gate's driver over `ratio`, or over `ratio_n` for D_n when you give it |
| coupling capacitor Cc | each gate and the opposite pin | `coupling`, or `coupling_n` for the NMOS gates when you give it |
| gate capacitance | each PMOS or NMOS gate and ground | `gate_p`, `gate_n` |
| pin capacitance | each pin and ground, without the coupling capacitors | `pin` |
| output conductance | each pin and ground, both drivers | `output` |
| static capacitance C0 | XA and XB | `c0`, 10 pF unless you give it |

`nodal.stack(levels)` reduces a stack of devices with one gate, given each level's gm, gmb and gds from the drain end, to the transconductance and output conductance of one device. The core study builds its model of the drawn NMOS stacks that way, and `test_stack_of_two_levels_matches_the_hand_solution` checks it against the two-level solution by hand.

`nodal.modes(core)` returns the natural frequencies of the same circuit with the motional arm removed, least stable first, and `nodal.unstable(core)` those with a positive real part. A core with an unstable mode latches or multivibrates, however large its -Re(Z_i) reads. `test_latched_core_still_reads_a_large_negative_resistance` shows such a case. N = 18 and Cc = 1 pF read 353 kOhm, above the 243 kOhm ceiling, while a mode at +6.3e4 1/s latches the pins.

### Latch boundary

With equal drivers the differential relaxation mode has the characteristic polynomial s^2 a + s b + c, where a = (C_pin + 2 C0)(Cc + C_gate) + 2 Cc C_gate, b = (C_pin + 2 C0 + 2 Cc) gm / N + g_out (Cc + C_gate) - 2 gm Cc and c = g_out gm / N. The mode crosses into the right half-plane where b turns negative. With g_out small, that is

(N - 1) Cc > C0 + C_pin / 2

for C_pin without the coupling capacitors. Counting the two capacitors Cc on each pin into its capacitance, it is N Cc > C0 + C_pin / 2 of the whole pin. `test_latch_boundary_sits_at_c0_plus_half_the_pin` puts N Cc at 0.99 and 1.01 times that figure for N of 6, 12 and 20 with the starting point's unequal drivers, and finds no unstable mode below and a pair near 1.8 kHz above. `test_relaxation_mode_matches_the_hand_quadratic` holds the model's mode to the root of the polynomial.

### Comparison with ngspice

`nodal.netlist(core, omega)` writes the same circuit with ideal VCCS, resistors and capacitors, and prints R_i and X_i from an .ac run. At the starting point with gm_n raised to 3.1 uS, the module gives R_i = -260.55 kOhm and X_i = -665.68 kOhm, and ngspice gives the same to the five digits it prints (`test_impedance_matches_an_ngspice_run`, which allows 1 %).

### The starting point at the three corners

`scripts/core_operating_point.py` runs a kit operating point of one driver pair and its clamps at each corner's pair current, and feeds gm, gate capacitance and output conductance into the model, with N = 12, Cc = 0.5 pF and 0.5 pF of pin wiring. The NMOS sizes are the plan's twelve W 0.3 um, L 20 um units. The PMOS driver has no size in the plan yet, so the script takes twelve W 1 um, L 2 um units as a placeholder. A run of the script gave these figures.

| Corner | Pair current | gm_n, gm_p | C_gate_n, C_gate_p | g_out | -Re(Z_i) | Least stable mode |
|---|---|---|---|---|---|---|
| tt | 80 nA | 1.95 uS, 2.46 uS | 0.35 pF, 0.07 pF | 17.3 nS | 226.8 kOhm | -1276 1/s |
| ss_cold | 52 nA | 1.69 uS, 2.10 uS | 0.32 pF, 0.06 pF | 14.1 nS | 214.9 kOhm | -1040 1/s |
| ff_hot | 116 nA | 2.24 uS, 2.94 uS | 0.40 pF, 0.07 pF | 20.4 nS | 235.6 kOhm | -1506 1/s |

The model meets the 200 kOhm of the rneg_startup row at all three corners, but by 7 % only at ss_cold, and it reads a quarter to a third less than the transistor sketch behind the plan, which gave 333, 284 and 355 kOhm. The core study settles the sizes on the schematic.

The plot below shows -R_i against the transconductance at the driving pin for the worked example and for the planned core at tt, with the output conductance scaled in proportion to gm. `scripts/analysis_plot.py` draws it and needs matplotlib. The dots are the worked example at 30 uS and the core's starting point at 4.4 uS.

![-Re(Z_i) against transconductance](analysis_rneg.png)

## gm/ID tables

`scripts/gmid_tables.py` runs one ngspice dc sweep a corner and writes `src/dasher_quartz/analysis/tables/ihp-sg13g2.csv`, which says at its top that it is generated. The devices are sg13_lv_nmos and sg13_lv_pmos at W = 1 um in one finger, at L of 0.13, 0.5, 1, 2, 5 and 10 um, at each locked corner with its own process, temperature and supply. Each sweep runs the gate-source voltage from 0 to the supply in 20 mV steps, with half the supply across the drain, and records ID/W, gm, gm/ID, gds and cgg from the devices' operating points. An off row for each device, corner and length holds the current at V_GS = 0 with the whole supply across the drain. PMOS values are magnitudes. The run takes about a second, and you rerun it after a kit update.

| Function | What it does |
|---|---|
| `gmid.table(kit)` | loads the table of a kit, and refuses any kit without one, such as `nokit` |
| `gmid.size(device, gm, current, length, corner)` | returns W in um for a target gm at a drain current |
| `gmid.off_current(device, width, length, corner)` | returns the off-current in A, scaled from W = 1 um |
| `gmid.budget(items)` | sums `Branch` currents and `Off` devices at each corner, with `markdown()` for the table |
| `gmid.worst(totals)` | returns the corner with the largest total |

`size` finds the gate voltage where gm/ID equals gm / current above the peak of gm/ID, interpolates log(ID/W) there, and divides. It refuses a gm/ID above the table's largest or below its smallest, a length not in the table, and a width under the kit's 0.15 um. The kit's models change the current per um with finger width, so draw the result as fingers about 1 um wide. Sized for 60 uS at 5 uA, a PMOS of L = 1 um gives 59.9 uS in five fingers and 57.6 uS in one finger of the same width (`test_sized_device_gives_its_gm`). For the same reason a single narrow finger leaks more than `off_current` says. At ff_hot and L = 0.13 um a 0.15 um NMOS finger leaks 3.51 nA per um, against the table's 1.88 (`test_narrow_finger_leaks_more_than_the_scaled_table`).

The table's NMOS off-currents at ff_hot, W = 1 um, match the design review's figures, as `tests/test_gmid.py` prints.

| L | Table | Design review |
|---|---|---|
| 0.13 um | 1.879 nA | 1.9 nA |
| 0.5 um | 13.12 nA | 13 nA |
| 10 um | 2.617 nA | 2.6 nA |

The tests compare each kind of figure with a fresh ngspice run at one point. Table rows and off-currents agree with a new operating point to 0.1 %, gm with the slope of ID over a 2 mV gate step within 2 %, and gds with the slope over a 10 mV drain step within 3 %. A width sized by `size` and drawn in 1 um fingers gives the target gm within 2 % in a fresh sweep.

The plan's NMOS driver units have L = 20 um, which is outside the table. Simulate such a device directly, as `scripts/core_operating_point.py` does.

## Running the tests

`make unit` runs every unit test, the analysis tests among them. They take a few seconds and need ngspice and the kit's models for the comparisons.

# Crystal models user guide

Every bench of xo32k runs one of four crystal subcircuits from `models/xtal.spice`. The crystal is a test fixture, so its ideal L, C and R never enter a signed-off cell. The sign-off configuration includes the file through `[spice] include`, so each deck that `signoff` runs can instantiate a crystal by name. A deck that you run with ngspice yourself needs `.include models/xtal.spice`.

## The subcircuits

All four take the equivalent circuit of "On Analysis of Quartz Crystal Oscillator Circuit for Quartz Watches", section 3, with C0 holding the package and pad strays as the paper's own C0 does.

| Subcircuit | L1 | C1 | r1 default | C0 | Use |
|---|---|---|---|---|---|
| xtal_paper | 10,000 H | 2.5 fF | 40 kOhm | 10 pF | worked example and cross-checks, series resonance 31.831 kHz |
| xtal_32k | 9,436.27 H | 2.5 fF | 40 kOhm | 10 pF | every binding bench, series resonance 32.768 kHz |
| xtal_32k_lowq | 94.3627 H | 250 fF | 40 kOhm | 10 pF | start-up bench, same series resonance with Q lowered 100 times |
| xtal_c0 | none | none | unused | 10 pF | stability kick, the motional arm removed |

The paper gives R1 as 30 kOhm to 40 kOhm. The default of 40 kOhm is the lossier end. The amplitude rows use 30 kOhm and 40 kOhm, and the doubled-R1 row 80 kOhm.

## Ports and inner names

Each subcircuit has the same two pins and the same parameter, so a bench swaps one crystal for another by changing its name alone. xtal_c0 accepts r1 and ignores it for that reason.

| Name | Kind | Meaning |
|---|---|---|
| a | pin | first crystal pin, XA in the core |
| b | pin | second crystal pin, XB in the core |
| r1 | parameter | motional resistance in Ohm, above zero |
| preset | inner node | node between C1 and L1 of the motional arm |
| vmotional | inner element | zero-volt source in series with the arm |
| c1, l1, r1, c0 | inner elements | motional capacitance, inductance, resistance and the shunt capacitance |

The motional arm runs from a through c1, preset, l1 and r1 to vmotional and b. For an instance `xcrystal xa xb xtal_32k r1=40k`, the motional current from a to b is `i(v.xcrystal.vmotional)`.

## Presetting the motional current

A bench that starts from an operating point rather than from zero presets the arm through the preset node. Hold both pins at their operating point with `.ic`, and set the preset node r1 times the wanted current above pin b.

```spice
.ic v(xa)=0.6 v(xb)=0.6
.ic v(xcrystal.preset)={0.6 + 1u*40k}
```

During the operating point ngspice holds preset 40 mV above b, so 1 uA flows through l1 and r1 into b. When the transient starts, l1 keeps that current and the arm rings from its peak. The extra 40 mV on C1 is 1/Q of the voltage swing that 1 uA gives on C1, so it adds no measurable phase. Don't use `uic` for this, since it zeroes every inductor current and ignores the operating point.

Read the motional current from the second stored sample on. In a run with both pins held at 0.6 V, the first sample of `i(v.xcrystal.vmotional)` read 0.954 uA while the second read 1.000 uA and the peaks 60 us later read 0.9998 uA, as the decay predicts.

## How the models are checked

`tests/test_crystal.py` runs ngspice on each subcircuit alone and compares the result with hand formulas. A 1 V .ac source drives pin a, pin b is grounded, and each sweep takes 4,001 points across 10 half-power bandwidths of the motional current around the series resonance, and 4 bandwidths around the parallel one.

| Figure | How it is read | Hand value | Limit |
|---|---|---|---|
| series resonance fs | zero phase of the motional current | 32,768 Hz for xtal_32k and xtal_32k_lowq, 1 / (2 pi sqrt(L1 C1)) for xtal_paper | 1 ppm |
| parallel resonance fa | upper zero phase of the pin impedance | see below | 1 ppm |
| arm impedance at fs | magnitude of the arm's own impedance | r1 | 0.1 % |
| Q | fs over the half-power bandwidth of the motional current | 1 / (2 pi fs C1 r1) | 1 % |
| C0 of xtal_c0 | pin admittance at 32.768 kHz | 10 pF | 0.1 % |
| r1 from the ring-down | envelope decay rate times 2 L1 | r1 | 1 % |

The impedance at fs is that of the motional arm alone. Across the pins C0 is in parallel, which lowers the magnitude by 0.34 % at 40 kOhm, more than the limit allows.

The lossless parallel resonance fp = fs sqrt(1 + C1/C0) is not where the impedance of a lossy crystal turns real. The zero phase sits where the arm reactance X equals (1 + sqrt(1 - 4 (w C0 r1)^2)) / (2 w C0), which moves fa below fp by about C0 r1^2 / (2 L1). That is 0.85 ppm for xtal_32k at 40 kOhm and 85 ppm for xtal_32k_lowq, so the test takes its hand value from this equation and solves it for w.

Each check has model changes just past and just inside its limit. An L1 2.2 ppm long fails and 1.8 ppm long passes, C0 of 10.1 pF fails the parallel resonance and 10.06 pF passes, a literal R1 of 40,048 Ohm fails and 40,032 Ohm passes, and L1 and C1 traded by 1.1 % fail the Q check while 0.9 % passes. The old L1 of 9,436.7 H reads 22.75 ppm low and fails. Every figure and every r1 goes through the range check of the analysis inputs, so a value far outside its range, such as an r1 of 2e9 Ohm, is refused as a likely wrong unit. A model with a missing default for r1, a negative r1 or element value, a missing value, a third pin, a missing probe or preset node, or a live probe source is refused with a message that names the subcircuit and the fault.

## Ring-down and the integration method

The ring-down test shorts the pins of xtal_32k, presets 1 uA in the arm, and runs `method=trap` with a maximum step of T/1000 over 300 cycles. It fits a straight line to the logarithm of every current peak, each refined by a parabola, and reads R1 as 2 L1 times the decay rate. Use the same method and step in every transient bench of the crystal, because the step decides how much loss the integrator adds.

Gear at T/200 is kept as a documented case outside the gate. Second-order Gear shrinks a lossless oscillation by about (w h)^4 / 4 a step, which adds 2 L1 w^4 h^3 / 4 to the arm. The last column of the table below is that hand estimate.

## Measured figures

`python3 scripts/crystal_report.py` printed the tables below on the committed model file with ngspice 45. It runs every check of the test and stops on any failure.

| Crystal | r1 (kOhm) | fs (Hz) | fs error (ppm) | fa (Hz) | fa error (ppm) | fp lossless (Hz) | arm at fs (kOhm) | Q | Q error (%) |
|---|---|---|---|---|---|---|---|---|---|
| xtal_paper | 30 | 31830.9886 | -0.001 | 31834.9529 | +0.001 | 31834.9672 | 30.0000 | 66661.8 | -0.0074 |
| xtal_paper | 40 | 31830.9886 | -0.001 | 31834.9416 | -0.000 | 31834.9672 | 40.0000 | 50001.6 | +0.0031 |
| xtal_32k | 30 | 32768.0010 | +0.031 | 32772.0810 | -0.001 | 32772.0967 | 30.0000 | 64758.9 | -0.0022 |
| xtal_32k | 40 | 32768.0010 | +0.031 | 32772.0687 | -0.001 | 32772.0967 | 40.0000 | 48566.8 | -0.0071 |
| xtal_32k | 80 | 32768.0010 | +0.031 | 32771.9824 | +0.000 | 32772.0967 | 80.0000 | 24285.2 | +0.0003 |
| xtal_32k_lowq | 40 | 32768.0010 | +0.031 | 33172.2405 | +0.001 | 33175.0725 | 40.0000 | 485.7 | -0.0001 |

xtal_c0 reads 10.000000 pF at 32.768 kHz.

The series resonance of xtal_32k lies 0.031 ppm above 32,768 Hz, which is the rounding of L1 to 9,436.27 H. The fs error of xtal_paper is taken against its own hand value of 31,830.9886 Hz.

| Method | Steps a cycle | Apparent R1 (kOhm) | Error (%) | Added by hand (kOhm) |
|---|---|---|---|---|
| trap | 1000 | 39.9996 | -0.001 | 0 |
| trap | 200 | 39.9901 | -0.025 | 0 |
| gear | 1000 | 40.2394 | +0.598 | 0.241 |
| gear | 200 | 70.0061 | +75.015 | 30.120 |

Gear at T/200 reads R1 as 70 kOhm, 30 kOhm more than the arm holds, and the hand estimate gives 30.1 kOhm.

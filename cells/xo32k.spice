* xo32k: 32.768 kHz crystal oscillator, reference and core
* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_core_devices.py

.subckt xo32k vdd vddx vss xa xb
xreference vdd vss g1a g1b g2a g2b loopa loopb reg buf regulated bias_ref
xcore vdd vddx vss xa xb g1a g1b g2a g2b loopa loopb regulated xo_core
.ends xo32k

# xo_route, the shielded XA and XB routes

xo_route is a test layout of the two crystal pins' wiring. It draws XA and XB as two shielded routes side by side, 200 um long, the way xo32k will run them from the core to its pins. It gives the wiring capacitance per um that the core study counts, and it gives the guard check and the wide-metal check a block with shields to read. It is drawn by `make gds` and checked by `make checks`, but it is not signed off. The sign-off's LVS refuses a schematic with no device, and xo_route holds wiring only, so it has no schematic and is not in `signoff/xo32k.toml`. CI therefore runs no kit DRC on it. The kit's two KLayout decks, `ihp-sg13g2.drc` and `sg13g2_maximal.drc`, run by hand in flat mode on the `build/gds/xo_route.gds` that CI drew in a clean clone of commit 09314e3, found no error.

## Design

Each route is a `shielded_route` from `src/dasher_quartz/primitives/shield.py` with its default sizes.

| Layer | Use | Size |
| --- | --- | --- |
| Metal3 | the signal | 0.3 um wide |
| Metal3 | a side shield on each side, 1.0 um from the signal | 0.3 um wide |
| Metal1 | the plane below, on vss | 3.9 um wide, 0.5 um beyond the shields and the signal ends |
| Metal5 | the plane above, on vss | the same as the Metal1 plane |
| Via1 to Via4 | tie stacks that join each side shield to both planes | every 10 um or less, 1 um clear of the ends |
| Metal2 | the exit stub at each end, under the planes and 1 um out past them | 0.3 um wide |

XB lies one shield pitch above XA, so its lower shield and tie stacks fall exactly on XA's upper ones and the two routes share that shield. The planes of the two routes overlap and merge.

| Port | Layer | Where |
| --- | --- | --- |
| `xa` | Metal2 | the left end of XA's exit stub |
| `xb` | Metal2 | the left end of XB's exit stub |
| `vss` | Metal3 | the first tie pad of XA's lower shield |

## Capacitance per um

`info["capacitance"]` of a route gives its wiring capacitance to the shield net per um, from the drawn sizes and the kit's Magic extraction coefficients (see the primitives README). For the default sizes this is 0.1293 fF/um, of which the two side shields take 0.079 fF/um. That is below the 0.17 fF/um that the architecture assumes for XA and XB.

The test `test_extracted_route_capacitance_matches_the_drawn_figure` in `tests/test_shield.py` draws xo_route with the klayout binary, extracts it with Magic and the kit's set-up (`dasher_quartz.magic.extract`), and holds the extracted capacitance of each pin to vss within 5 % of the drawn figure. `test_line_capacitance_against_a_hand_sum` holds the drawn figure to a hand sum of its three parts.

| Figure | Value |
| --- | --- |
| drawn, from `info["capacitance"]` | 0.1293 fF/um |
| hand sum, 13.873 aF/um plate, 78.909 aF/um sidewall, 36.480 aF/um fringe | 0.1293 fF/um |
| extracted, XA to vss, 25.646 fF over 200 um | 0.1282 fF/um |
| extracted, XB to vss | 0.1282 fF/um |
| extracted, XA to XB | 0.065 fF |
| extracted, XA to the substrate, from the exit stubs beyond the planes | 0.22 fF |
| extracted, all of XA's wiring | 25.93 fF, against 0.5 pF for each pin |

These figures come from `PDK_ROOT=/opt/pdk PYTHONPATH=src python3 -m pytest -q -s tests/test_shield.py` in a clean clone of commit 09314e3, whose CI run passed the same tests.

The fringe share in the drawn figure is fitted to Magic's extraction of a route with its shields 2 um away, and the coefficients are Magic's own. So the comparison shows that the drawn figure follows the extractor over sizes, and that the shields and planes are drawn where the figure assumes them. It is not a field solver's check of the extractor. `scripts/route_capacitance.py` draws single 100 um routes of other sizes and prints both figures for each. It gave the table below in a clean clone of commit 09314e3.

| Width, um | Space, um | Side shields | Drawn, fF/um | Extracted, fF/um |
| --- | --- | --- | --- | --- |
| 0.3 | 0.5 | none | 0.0683 | 0.0674 |
| 0.3 | 0.24 | both | 0.4097 | 0.4032 |
| 0.3 | 0.5 | both | 0.1988 | 0.1989 |
| 0.3 | 1.0 | both | 0.1293 | 0.1293 |
| 0.3 | 2.0 | both | 0.1142 | 0.1136 |
| 0.2 | 0.5 | both | 0.1941 | 0.1937 |
| 0.6 | 0.5 | both | 0.2126 | 0.2145 |

The route without side shields couples only 0.067 fF/um to vss, but it also couples 0.05 fF/um to the substrate beyond the planes and would couple to any neighbour. Draw the side shields wherever a route runs beside another net.

## Checks

`make guards` holds both signals to their declaration in `xo_route.GUARDS`, each on Metal3 between vss on Metal1 and on Metal5, and `make wide_metal` checks the spaces beside the wide planes. `tests/test_make_checks.py` applies `tests/faults/wide_strap_close.patch`, a deliberate test bug that draws a 0.45 um strap 0.23 um from XB's shield, and `make wide_metal` then fails on xo_route.

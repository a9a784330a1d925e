# xo_ccap user guide

xo_ccap holds the four coupling capacitors of the oscillator core. CcNA and CcPA couple XB to the NMOS and PMOS gates of the driver pair at XA, and CcNB and CcPB couple XA to the gates of the pair at XB. Each is 0.5 pF, the starting point of the core, and each is two square cap_cmim units in one common-centroid array with a ring of dummy units around it. xo_core will place this cell as it is.

The generator is `src/dasher_quartz/blocks/xo_ccap.py`. `make` draws it into `build/gds/xo_ccap.gds` through the array primitive `cap_array`, which the primitives README describes. `python3 scripts/schematics.py xo_ccap` writes the schematic `cells/xo_ccap.spice` from the same groups, so you change the generator and never the netlist. The capacitance is the generator's parameter `capacitance`, because the core study may move it (to 0.7 pF, for example). The unit side follows from it, and the array keeps its order and wiring.

## Ports

| Port | Plate | Layer of the label | What you connect |
|---|---|---|---|
| xa | bottom plates of CcNB and CcPB | Metal3, left side | crystal pin XA |
| xb | bottom plates of CcNA and CcPA | Metal3, right side | crystal pin XB |
| gna | top plates of CcNA | Metal4, left end of its track | gate of the NMOS driver at XA |
| gpa | top plates of CcPA | Metal4, left end of its track | gate of the PMOS driver at XA |
| gnb | top plates of CcNB | Metal4, left end of its track | gate of the NMOS driver at XB |
| gpb | top plates of CcPB | Metal4, left end of its track | gate of the PMOS driver at XB |
| vss | dummy ring and shield tracks | Metal5, top-left dummy | ground |

The gates take the top plates, which the bottom plates screen from the substrate, and the crystal pins take the bottom plates, because the pins are driven and the gates are not. The cell has no substrate tie and no diffusion of its own.

## Unit order

The array has two rows of four live units, top row first.

| Row | Units |
|---|---|
| top | CcNA, CcPA, CcPB, CcNB |
| bottom | CcNB, CcPB, CcPA, CcNA |

Each capacitor's two units are images of each other under a half turn about the array centre, so every centroid falls on the centre. The left half mirrors the right half with the A and B sides exchanged, so CcNA and CcNB see the same surroundings, and so do CcPA and CcPB. CcNA and CcNB sit at the row ends beside the dummy columns, while CcPA and CcPB sit in the middle, so an N capacitor and a P capacitor do not see the same neighbours. The ring of 16 dummy units at the same size and pitch gives every live unit a unit-sized neighbour on each side. Each dummy has its plates tied together and to vss.

## Wiring

Between the two rows runs the channel of the four gate tracks on Metal4. Below and above the rows run the two channels of the pin tracks, which Metal3 straps at the left (xa) and right (xb) join. Every track lies between two shield tracks on vss and runs across the whole cell, so no gate track runs beside another signal, and every gate net has the same wiring length (101.7 um of track and stubs in the generator's count), as do xa and xb.

## Results

The figures below come from commit e46172e. The CI run of that commit, `.ci/run` in a fresh clone, printed the tt capacitances, the match at all three corners, the stray and the centroid offsets through its `signoff run` and `make centroid`. The capacitances at ss_cold and ff_hot and the mismatch samples come from `signoff sim signoff/xo32k.toml ccap` and `signoff sim signoff/xo32k.toml ccap --samples 30` on the extracted netlist of the same commit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CcNA, pF | 0.5030 | 0.5524 | 0.4534 |
| CcPA, pF | 0.5029 | 0.5524 | 0.4534 |
| CcNB, pF | 0.5029 | 0.5524 | 0.4534 |
| CcPB, pF | 0.5030 | 0.5524 | 0.4534 |
| CcNA against CcNB, % | 0.013 | 0.012 | 0.014 |
| CcPA against CcPB, % | -0.013 | -0.012 | -0.014 |
| XA to XB stray, fF | 3.41 | 3.41 | 3.41 |

The kit's MIM corners move every unit by 10 %, and the extracted wiring adds about 2.7 fF to each capacitor at tt. Each unit of 12.86 um gives 250.13 fF from the kit's densities, and the schematic gives 0.50025 pF a capacitor, the same as that hand value. Each gate also carries about 32 fF (PMOS gates) to 34 fF (NMOS gates) to the shields and dummies, and under 0.5 fF to the pin of its own pair. The kit's mismatch model spreads a unit by 1 % over the square root of its area in um2, 0.078 % for a unit of 12.86 um, so the difference of two capacitors of two units each has a sigma of 0.078 %. Over 30 mismatch samples at tt, CcNA against CcNB spread from -0.145 % to 0.247 % with a sigma of 0.079 %, and CcPA against CcPB from -0.122 % to 0.187 % with a sigma of 0.081 %. The project rows `xo_ccap_ccna` to `xo_ccap_p_match_mismatch` in `signoff/xo32k.toml` hold these figures.

| Group | Units | x offset, dbu | y offset, dbu |
|---|---|---|---|
| ccna | 2 | 0 | 0 |
| ccpa | 2 | 0 | 0 |
| ccpb | 2 | 0 | 0 |
| ccnb | 2 | 0 | 0 |

The cell is 90.66 um by 70.62 um, 6,402 um2, against the 4,500 um2 of the area estimate. The dummy ring takes 16 of the 24 units, and the channels with their shields add the rest.

## The centroid check

`python3 -m dasher_quartz.checks.centroid GDS TOP [SPEC ...]` reads a layout file alone. For capacitor groups it takes every MIM polygon as one unit, traces the drawn metal from the MIM and its Vmim up through TopMetal1 and down to Metal1, and puts each unit in the group whose top and bottom nets it joins. A unit with both plates on one net is a dummy. Each group's centroid must equal the centre of the bounding box of all units, dummies included, exactly unless you give `--tolerance` in dbu. For transistor rows drawn by `mirror()` or `pair()` it groups the gates by their nets and holds each device's gate centroid to the centre of the row.

| SPEC | Meaning |
|---|---|
| `caps:NAME=TOP/BOTTOM` | a capacitor group whose top and bottom plate nets carry the labels TOP and BOTTOM in the top cell |
| `row:ROWCELL=ORDER` | a transistor row cell placed in TOP, with its order such as `DbbbbabbbbD` |

Without a SPEC, the check reads the groups declared beside the block's generator in `dasher_quartz.blocks.CENTROIDS`. `make centroid` runs it on every block that declares groups, today xo_ccap, and `make test` runs it before signoff. It prints each group's unit count and offsets and ends in one of these lines.

| Exit | Last line | When |
|---|---|---|
| 0 | `CENTROID PASS` | every group sits on the centre |
| 1 | `CENTROID FAIL` | a group is off the centre, has no units, or a drawn device matches no declared letter |
| 2 | `CENTROID ERROR` | the file is missing or garbled, the cell or a label is unknown, a unit belongs to no declared group, a spec can't be read, or the block declares nothing |

The tests draw xo_ccap with its order rotated by one unit, which moves CcNA one pitch left and half a row pitch up, and move one live unit by 1 dbu in x and in y, which moves CcNB by half a dbu. The check fails on each of them.

## Planted fault

`tests/faults/cmim_plate_open.patch` is a deliberate test bug. It draws the bottom-left live unit, a unit of CcNB, from a copy of the kit's cell with every Vmim removed, because one missing Vmim of the hundred in a unit would leave the plate connected. A test shows on the patched layout that this unit's MIM joins no TopMetal1 and no label, and signoff's fault run must then see lvs of xo_ccap fail. It is the `[[fault]]` entry `cmim_plate_open`.

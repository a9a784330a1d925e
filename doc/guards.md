# Guard ring and shield check

R/C extraction and LVS pass a block whose guard ring is missing or whose shield has a hole in it, because neither changes the netlist. The guard check catches both from the GDS alone. It reads what each block declares beside its generator and fails when the layout does not hold it.

The check is `src/dasher_quartz/checks/guards.py`. You run it on a drawn GDS and its top cell.

```
python3 -m dasher_quartz.checks.guards build/gds/bias_ref.gds bias_ref
```

## What a block declares

Each generator in `src/dasher_quartz/blocks/` sets a tuple `GUARDS` near the top of its file, and `dasher_quartz.blocks.GUARDS` maps the block's name to it. A block that is missing from that dict is an error, so every new block must say what it guards. A block with nothing to guard declares an empty tuple with a comment that says why, as xo_ccap does.

A `Ring` declares one guard ring.

| Field | Meaning |
|---|---|
| `kind` | `"substrate"` for a P+ tie, Activ under pSD and outside NWell, or `"nwell"` for an N+ tie, Activ inside NWell and not under pSD |
| `net` | the text of the top-cell label of the net that the ring must be tied to, such as `"vss"` or `"vdd"` |
| `cells` | a tuple of the names of the placed cells whose devices the ring must enclose, which the check calls the group |

A `Shield` declares one shielded net.

| Field | Meaning |
|---|---|
| `net` | the label text of the shielded net |
| `layer` | the metal that the net runs on, such as `"Metal3"` |
| `shield` | the label text of the shield net, such as `"vss"` |
| `below` | the metal under the net that must cover every shape of it, such as `"Metal1"` |
| `above` | the metal over the net that must cover every shape of it, such as `"Metal5"` |

bias_ref declares its two rings like this.

```python
GUARDS = (
    Ring("substrate", "vss", ("bias_ref_core", "bias_ref_msp", ..., "bias_ref_pmos_cascodes")),
    Ring("nwell", "vdd", ("bias_ref_pmos_core", "bias_ref_g2", "bias_ref_pmos_cascodes")),
)
```

Labels are texts drawn in the top cell itself on a `.text` layer from Metal1 to TopMetal1, as the channel router's `label()` draws them on Metal3.text. A text inside a placed cell names a net of that cell and does not count.

## What the check finds

For each ring, the check first collects the group. This is the Activ and GatPoly of every placement of the declared cells, at any depth under the top cell, with resistor bodies included because SG13G2 draws them in GatPoly. A declared cell that is not placed is an error.

It then looks for the ring. A closed ring is an Activ polygon with at least one hole whose outer contour holds the whole group without touching any of it. When several closed rings qualify, the check takes the innermost, the one with the smallest outer contour. It then judges the ring in this order.

| Step | Passes when |
|---|---|
| closed | a closed ring encloses the group |
| implant | a substrate ring's Activ lies wholly under pSD and clear of NWell, and an nwell ring's Activ lies wholly inside NWell and clear of pSD |
| contacts | each of the ring's four sides carries a Cont on its Activ with Metal1 over it, and no point of a side's tie Activ lies further beyond its contacts than LU.d1 (substrate) or LU.d (nwell), 6 um each |
| tied | the ring's Activ reaches the declared net's label through Cont, Metal1, Via1 and so on up to the label's metal |
| encloses | every group shape lies inside the ring's outer contour and none touches the ring |

When no closed ring encloses the group, the check tells you why. If Activ outside the group lies on all four sides of it, the check closes the Activ step by step and names each gap that the closing fills, with its box in um. If some Activ ring holds part of the group, the check judges that ring and names the group shapes that lie outside it or touch it. Otherwise the ring is missing, and the check names the sides of the group with no Activ beyond them.

The trace of a ring starts from the ring's own polygon, not from all Activ, because device Activ runs on under the gates and would join every source and drain to the ring. A ring that reaches another net's label, or no label, is untied.

A ring on the wrong implant is usually another group's ring, so the check does not judge its contacts and its tie. If a ring of the right kind inside it holds part of the group, or would enclose it but for a gap, the reason says so. In bias_ref, for example, a missing NWell ring leaves the substrate ring as the innermost ring around the PMOS rows, and the reason reads that the nwell ring is drawn on P+ Activ outside NWell.

For each shield, the check traces the metal stack from Metal1 to TopMetal1 with the labels and takes the shapes of the net on its layer. Every part of them must lie under shapes of the shield net on the layer above and over shapes of the shield net on the layer below. The reason gives the bare area in um2 and the box of each bare piece, largest first. A net with no shape on its layer, a label that names no net, and a shield net joined to the shielded net all fail.

## Results

The last line of the command is the result. Progress lines come before it, one block for each declaration.

| Last line | Exit code | When |
|---|---|---|
| `GUARDS PASS bias_ref: 2 rings and 0 shields as declared` | 0 | every declared ring and shield is drawn as declared |
| `GUARDS PASS xo_ccap: nothing to guard, the block declares no ring and no shield` | 0 | the block declares an empty tuple |
| `GUARDS FAIL bias_ref: reason; reason` | 1 | a ring or shield is not drawn as declared, with one reason for each fault |
| `GUARDS ERROR bias_ref: reason`, on stderr | 2 | the check can't run |

The check can't run on a missing or unreadable GDS, an unknown top cell, a block missing from `dasher_quartz.blocks.GUARDS`, a garbled declaration, a declared cell that is not placed, or a group with no Activ or GatPoly. Any crash is an error too.

A missing ring exits with 1, like a ring with a gap. The GDS was read and the declaration holds, so the check ran and found a fault in the drawing. Every fault of the layout fails with 1, whether the ring is missing, open, on the wrong implant, without a contact on a side, untied or around only part of the group, and whether the shield is missing, interrupted or on another net.

Each reason starts with the declaration, as in this example.

```
GUARDS FAIL TOP: substrate ring around dev_a and 1 more cell has a gap: the Activ around the group is open at (4.500, 0.700; 4.650, 1.000) um (0.150 x 0.300 um)
```

## The bias_ref result

This command printed the result below on `build/gds/bias_ref.gds`, drawn by `make gds` from the commit that took the sides of a ring from `side_stretches()`. Before that commit the check counted a contact for every side whose band it lay in, and the NWell ring had 11 contacts on its left and right sides. The CI run of a clean clone of main printed the same last line through `make guards`, and passed xo_ccap and xo_route as well.

```
$ PYTHONPATH=src python3 -m dasher_quartz.checks.guards build/gds/bias_ref.gds bias_ref
declarations from dasher_quartz.blocks.GUARDS['bias_ref']: 2 rings and 0 shields
reading build/gds/bias_ref.gds
bias_ref: 86 Activ polygons, 2 with holes
ring 1: substrate tie to 'vss' around bias_ref_core, bias_ref_msp, bias_ref_msi, bias_ref_nmos_cascodes, bias_ref_regulated, bias_ref_unregulated, bias_ref_r1, bias_ref_pmos_core, bias_ref_g2, bias_ref_pmos_cascodes
  group: 1500 shapes in (0.000, 0.180; 481.460, 48.570) um
  ring: Activ at (-4.140, -0.640; 486.540, 54.570) um with 2 holes, 1 closed ring around the whole group
  implant: P+ Activ outside NWell
  contacts: left 162, bottom 1443, right 162, top 1443, 4646 of 4646 under Metal1
  tied to 'vss' through Cont and the metal stack
  substrate ring around bias_ref_core and 9 more cells: PASS
ring 2: nwell tie to 'vdd' around bias_ref_pmos_core, bias_ref_g2, bias_ref_pmos_cascodes
  group: 28 shapes in (1.070, 43.280; 480.600, 45.830) um
  ring: Activ at (0.240, 42.760; 481.430, 46.480) um with 1 hole, 2 closed rings around the whole group
  implant: N+ Activ inside NWell
  contacts: left 9, bottom 1415, right 9, top 1415, 2848 of 2848 under Metal1
  tied to 'vdd' through Cont and the metal stack
  nwell ring around bias_ref_pmos_core and 2 more cells: PASS
GUARDS PASS bias_ref: 2 rings and 0 shields as declared
```

The substrate ring merges in Activ with the tie bar `bias_ref_ties` that crosses the block, which gives its polygon two holes. Each contact goes to the nearest side of the ring's bounding box when it lies within 1 um of it, through `side_stretches()` of `src/dasher_quartz/primitives/rings.py`, which `untied_sides()` uses too. A corner contact goes to both sides that meet there, and the contacts of the tie bar count for the left or right side near the bar's ends and for no side in between. The NWell ring lies inside the substrate ring's hole, so two closed rings enclose the PMOS group, and the check takes the NWell ring as the innermost.

## Declaring on the command line

You can give the declarations as arguments instead, which is handy for a cell that is not a block yet. Each argument is one declaration, and the check then ignores `dasher_quartz.blocks.GUARDS`.

| Spec | Declares |
|---|---|
| `ring:KIND/NET=CELL,CELL` | `Ring(KIND, NET, (CELL, CELL))` |
| `shield:NET/LAYER=SHIELD/BELOW/ABOVE` | `Shield(NET, LAYER, SHIELD, BELOW, ABOVE)` |

```
python3 -m dasher_quartz.checks.guards my.gds TOP ring:substrate/vss=dev_a,dev_b shield:sig/Metal3=vss/Metal1/Metal5
```

## Limits

The check judges one ring for each declaration. A group that needs two rings side by side fails, and when the two rings lie closer together than their holes are wide, the check reports the space between them as a gap.

A group that pokes out of its own ring but stays inside a larger ring is judged against the larger ring. It fails on that ring's implant when the kinds differ. When the larger ring is of the declared kind and tied to the declared net, the group passes, because that ring encloses it as declared.

The check does not measure how far a tie reaches into the group, which is LU.b and the latch-up check's work. The trace stops at TopMetal1, the highest metal that carries labels.

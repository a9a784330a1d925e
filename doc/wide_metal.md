# Wide-metal spacing check

SG13G2 asks for more space beside wide metal lines than the plain space rules give. The check in `src/dasher_quartz/checks/wide_metal.py` holds a flattened cell to those rules on Metal1 to Metal5 and TopMetal2, with exact integer arithmetic in database units. It reads every figure from `kit.RULES` and every layer from `kit.LAYERS`, so the kit module stays the one place that names them.

## How it works

For each rule the check first finds the wide metal. It merges the layer, shrinks it by half the rule's width and grows it back by the same amount. This opening keeps a line only when it is strictly wider than the width, so a 0.30 um Metal1 line vanishes for M1.e and a 0.301 um line stays. The kit deck finds its wide metal the same way. A line that narrows is wide only along its wide part.

The check then pairs every edge of a wide piece with every metal edge that faces it. Two edges face each other when their outer sides point at each other at an angle of less than 90 degrees. The run is the length over which the two edges overlap, projected onto the wide edge, and the space is the least distance between them. A pair breaks the rule when the run is strictly longer than the rule's run and the space is strictly less than the rule's space. A run of exactly 1.0 um therefore needs no extra space, and a space of exactly 0.22 um passes.

Both lengths are compared as exact squares of integers or fractions, never as rounded floats. The rule figures must be whole numbers of database units, and the width an even number, or the check stops with an error. Note that `kit.to_dbu` snaps to the 5 nm grid and would turn 0.219 um into 0.220 um, so the check and its tests convert lengths without it.

## Running it

You run the check on a GDS file and its top cell.

```
PDK_ROOT=/opt/pdk PYTHONPATH=src python3 -m dasher_quartz.checks.wide_metal build/gds/bias_ref.gds bias_ref
```

From Python you call `wide_metal_spacing(layout_or_path, top_cell_name, report=print)`, which takes a `db.Layout` or a path. It returns the violations, least space first, and a summary with one entry for each rule and layer. Each violation gives the layer, the rule, the space and the run in um, the box between the two edges and its centre. Each rule summary gives the number of wide pieces, the number of violations, the least space beside a wide piece over a run above the rule's run, and where that space lies. The least space is looked for up to twice the rule's space away. Beyond that the check reports that nothing lies within that distance.

## Rules

| Layer | Rule | Space | Applies beside lines wider than | Over a parallel run longer than |
|---|---|---|---|---|
| Metal1 | M1.e | 0.22 um | 0.3 um | 1.0 um |
| Metal1 | M1.f | 0.6 um | 10 um | 10 um |
| Metal2 to Metal5 | Mn.e | 0.24 um | 0.39 um | 1.0 um |
| Metal2 to Metal5 | Mn.f | 0.6 um | 10 um | 10 um |
| TopMetal2 | TM2.bR | 5.0 um | 5.0 um | 50 um |

A line that is wider than 10 um also counts as wide for M1.e or Mn.e, so a space of 0.59 um beside a 10.0 um line passes, because only the 0.22 um of M1.e applies to it.

## Output and exit codes

The command prints `reading FILE`, then one line for each rule on each layer with its wide pieces, its least space and its count of violations. It lists up to 20 violations of a rule under that line. A layer without metal gets the line `Metal5: no metal, nothing to check` and passes. The last line gives the verdict.

| Exit | Last line | When |
|---|---|---|
| 0 | `WIDE-METAL PASS bias_ref: 8 rules on Metal1, Metal2, Metal3, Metal4, 4 wide pieces, no space below the limits, no metal on Metal5, TopMetal2` | every space holds, and the layers without metal are named |
| 0 | `WIDE-METAL PASS TOP: no metal on any checked layer` | the cell has none of the six metals |
| 1 | `WIDE-METAL FAIL TOP: 1 violation, least space 0.219 um on Metal1 (M1.e) at (1.505, 0.4195)` | some space is too small, and the least one is named with the centre of its gap |
| 2 | `WIDE-METAL ERROR TOP: reason`, on stderr | the file is missing, unreadable or garbled, the top cell is unknown, or the check crashed |

The FAIL line above is what the tests expect for a 0.31 um Metal1 line with a neighbour 0.219 um away over 1.01 um, in a cell named TOP.

## Notches and pairs of wide lines

A gap between a wide piece and its own polygon is not held to these rules. This covers a notch or slot cut into a wide line and a narrow arm that folds back beside the wide part of the same polygon. The rule text speaks of the space between lines, and the plain space rules M1.b, Mn.b and TM2.b, which name notches, still apply there. The check counts such gaps below the space and prints them as notches left to the plain space rule. The kit deck behaves the same way, which the deck comparison below shows on a U of a 0.31 um arm and a 0.2 um arm 0.2 um apart. When the two arms are separate polygons, both the deck and the check flag the 0.2 um gap.

Two wide lines side by side are measured from both sides, and the check counts their gap once. Here the check is stricter than the kit deck, which does not flag two 0.4 um Metal1 lines 0.21 um apart over 5 um. That gap breaks M1.e as the rule is written, so the check reports it.

## Comparison with the kit deck

The test `test_kit_deck_agrees_at_the_m1e_limit` in `tests/test_wide_metal.py` draws a 0.31 um Metal1 line with a 0.2 um neighbour over a run of 1.01 um, once 0.219 um away and once 0.22 um away. It writes each case to GDS and runs the kit deck in batch with the klayout binary.

```
klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=FILE -rd topcell=TOP -rd report=OUT.lyrdb -rd run_mode=flat -rd no_feol=true -rd no_beol=true -rd tables=metal1 -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true -rd threads=1
```

The switches keep the deck to its Metal1 table, and each run takes about 2.5 s. Give `report` an absolute path, since the deck writes a relative one beside the input GDS. The test reads the M1.e items of the report database. For the 0.219 um case the deck wrote one M1.e item, the edge pair `(2.01,0.529;1,0.529)/(0.979,0.31;2.031,0.31)` at 0.219 um. For the 0.22 um case it wrote no M1.e item. The check gives one violation of 0.219 um over 1.010 um in the first case and none in the second.

A second test, `test_kit_deck_on_notches_slants_and_wide_pairs`, runs the deck once on five cases side by side.

| Case | Kit deck | This check |
|---|---|---|
| U of a 0.31 um and a 0.2 um arm in one polygon, 0.2 um gap | no M1.e | no violation, one notch |
| the same arms as two polygons | M1.e at 0.200 um | 0.200 um over 3.000 um |
| neighbour with an edge sloping at one half, nearest corner 0.219 um above a 0.4 um bar | M1.e at 0.219 um | 0.219 um over 2.000 um |
| the same neighbour 0.22 um above the bar | no M1.e | no violation |
| two 0.4 um lines 0.21 um apart over 5 um | no M1.e | 0.210 um over 5.000 um |

The deck ran with klayout 0.30.8 on the kit in `/opt/pdk/ihp-sg13g2`.

## Results on the blocks

You draw the blocks with `make gds` and run the check on each.

```
make gds
PDK_ROOT=/opt/pdk PYTHONPATH=src python3 -m dasher_quartz.checks.wide_metal build/gds/bias_ref.gds bias_ref
PDK_ROOT=/opt/pdk PYTHONPATH=src python3 -m dasher_quartz.checks.wide_metal build/gds/xo_ccap.gds xo_ccap
```

These ran in a clean clone of commit 09314e3 on the GDS that its CI run drew, and both blocks pass. That CI run printed the same last lines through `make wide_metal`, where xo_route passes too.

| Block | Layer and rule | Wide pieces | Least space beside a wide piece | Violations |
|---|---|---|---|---|
| bias_ref | Metal1 M1.e | 4 | nothing within 0.44 um | 0 |
| bias_ref | Metal1 M1.f, Metal2 to Metal4 Mn.e and Mn.f | 0 | none | 0 |
| xo_ccap | Metal3 and Metal4 Mn.e and Mn.f | 0 | none | 0 |
| xo_ccap | Metal5 Mn.e | 17 | nothing within 0.48 um | 0 |
| xo_ccap | Metal5 Mn.f | 24 | 0.600 um at (16.010, 25.430) | 0 |

bias_ref has no Metal5 or TopMetal2, and xo_ccap has no Metal1, Metal2 or TopMetal2. The Metal5 plates of xo_ccap sit exactly at the 0.6 um of Mn.f, which passes. The last lines were these.

```
WIDE-METAL PASS bias_ref: 8 rules on Metal1, Metal2, Metal3, Metal4, 4 wide pieces, no space below the limits, no metal on Metal5, TopMetal2
WIDE-METAL PASS xo_ccap: 6 rules on Metal3, Metal4, Metal5, 41 wide pieces, no space below the limits, no metal on Metal1, Metal2, TopMetal2
WIDE-METAL PASS xo_route: 10 rules on Metal1, Metal2, Metal3, Metal4, Metal5, 2 wide pieces, no space below the limits, no metal on TopMetal2
```

The kit deck, run with `-rd tables="metal1 metaln topmetal2"` and the other switches above, wrote no item for either block.

## Limits

The deck runs TM2.bR only among its recommended rules and leaves TopMetal2 under the inductor marker out of the wide part. `kit.LAYERS` names no inductor layer, so the check holds every TopMetal2 line to TM2.bR and may flag inductor turns that the deck leaves alone. Neither block has TopMetal2.

The check looks through nearer lines. A line that lies behind a nearer neighbour is reported whenever its own gap to the wide piece is too small.

For edges off the 90 degree grid the run is the projection of the facing parts onto the wide edge, which can differ from the deck's projection of the whole edges. The opening can also move such an edge by a database unit, and the check lays it back onto the drawn edge within 2 database units. The blocks have only edges on the 90 degree grid.

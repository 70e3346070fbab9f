# The OTA core's layout, drawn for the first cut's sizes (not yet in CI)

What is here was drawn and checked for the first cut's OTA (k = 60 mirror, 7.6u/10u sinks, a
one-unit replica stack of twelve), before the output bias of design review T3 changed the netlist
(ratio-of-units bias, k = 70, two-high sinks). `layout/ota.py` checks its device table against
circuits/ota.spice on every run and refuses the present netlist, so nothing here is wired into
the Makefile, .ci/run or signoff/ until the table and rows are redrawn; signoff/pending says so.
The files sit in this folder together; their paths inside name where they belong once wired:

| file | belongs at | what |
|---|---|---|
| ota.py | layout/ota.py | the klayout.db script: the kit's PCells in bands, straight wires, common-centroid pair with dummies, interdigitated sinks, one matched mirror array (M9, M10, M14's units, M14r), Cc and Cm over the devices; writes build/layout/ota.gds with every port labelled on metal |
| ota_png.py | layout/ota_png.py | draws doc/ota_layout_first_cut.png from the GDS |
| rulecheck.py | scripts/rulecheck.py | the project's own measurement of LU.b and the wide-metal spacing |
| test_rulecheck.py | tests/test_rulecheck.py | its tests (pass and fail cases, missing and empty GDS); its importorskip on klayout must become a hard import when wired, since a missing tool may not skip |
| ota.toml | signoff/ota.toml | kind analog, the ota cell with its layout, bench otaloop, the layout fault |
| otaloop.sp, otaloop.py | benches/ | the follower's loop gain by Tian's method after a power-up run and a nodeset operating point |
| ota_layout_pair_rows_alike.patch | tests/faults/ | the planted layout fault: the pair's second row repeats the first row's order (caught by LVS) |

Figures of the first-cut drawing (run in a separate working copy on 2026-12-25 with `signoff run
signoff/ota.toml -j 2`, extracted OTA, Magic, no mismatch seeds; the schematic then split Cm into two
43.1u x 116u halves for the kit's 5625 um^2 a MIM, MIM.g): DRC zero violations; LVS 51 devices and
12 ports matched; 109.7 x 158.1 um (17,345 um^2), capacitors over the transistors; ota_pm 68.8 / 66.0
deg at tt (1 nF / 10 nF), 69.9 / 71.9 at slow, 67.6 / 62.3 at fast; the layout fault caught by LVS;
LU.b worst 11.71 um from a tie (limit 20 um); wide-metal spaces M2 0.300 um (rule 0.24), M3 0.430
(0.24), M5 0.770 (0.6). signoff judged ota_pm as a schematic figure, since the bench's other blocks
are not drawn. None of this holds for the present OTA until it is redrawn.

Design failures met while drawing (symptom, cause, fix):
- Cm as one 100u x 100u MIM fails MIM.g (5625 um^2 at most a MIM): two 43.1u x 116u halves in
  parallel, still 15 pF (a change the schematic needs when the drawing is wired).
- pSD.b: 68 gaps of 0.24 um between mirror islands 0.6 um apart: one pSD over each PMOS row.
- M2.d: 13 one-pin Metal2 tracks under 0.144 um^2: every track at least 0.8 um long.
- TM1.b: the cmim PCell insets its top plate only 0.13 um, leaving 1.46 um between the halves: one
  TopMetal1 plate across both.
- 36,860 um^2 with the capacitors beside the devices: capacitors over the transistors, 17,345 um^2.
- The follower bench copied from loop.sp found no operating point (first step, "trouble at vin",
  NaN) on schematic and extracted alike: otaloop runs a power-up transient, then solves the
  operating point from its settled node voltages (.nodeset), then Tian's loop gain.

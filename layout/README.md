# The OTA core's layout

`make layout` runs layout/ota.py (klayout.db from PyPI, the kit's PCells) and writes
build/layout/ota.gds, then scripts/rulecheck.py measures LU.b and the wide-metal spacing on it and
fails the target if either rule is broken. `make layout-png` redraws doc/ota_layout.png
(layout/ota_png.py). signoff/ota.toml judges the drawing alone (DRC, LVS, extraction, the locked
row ota_pm on bench otaloop); signoff/mitrimbuffer.toml simulates the extracted OTA in every bench
that holds it. The planted layout fault is tests/faults/ota_layout_pair_rows_alike.patch.

The script checks its device table against circuits/ota.spice on every run and refuses a netlist
that differs (sizes, finger counts, nets, capacitor areas, any ideal element).

## Floorplan, bottom to top

| bands | what |
|---|---|
| 2 NMOS | M13's replica (fourteen 1u/10u in series, two chains of seven), its load copy (mld1-3), the cascode-gate diodes mcn, mcn2 |
| 4 NMOS | the sinks and their reference, 2u/10u fingers on nr, one diffusion a row: rows P (a3 b3 b4 a4 a4 b4 b3 a3) and Q (the same with 3 and 4 swapped) hold two fingers of each sink device; the reference row (a3 b3 rb ra ra rb b4 a4) holds one of each about mn0a-mn0b, so each sink device has its seven; a dummy finger on vss ends each row |
| 1 NMOS | mn0c, the folding cascodes M5-M6, M12, the switches xswm, sw13n, pd13, M13, msb1-msb2 |
| 1 PMOS | the bias units: mp0, six units of the tail and mpd (12u/8u) in one diffusion, dummy units at both ends; mpc |
| 2 PMOS | the supply-edge filter's capacitors mcfa, mcfb (100u/10u each, ten fingers, gate on ibf) |
| 1 PMOS | the filter's triode resistors mrf1-mrf2 and mrf3-mrf4 at the row ends, m11r, m8r, the mirror cascodes M7-M8, M11, the switches sw13p, sw14, pu14 and the filter's bypass mrfs |
| 4 PMOS | the matched mirror array: M9, M10 and M14r in its middle among M14's 70 units (1u/2u islands), dummies at the row ends |
| 2 PMOS (own n-well on cs) | the pair M1-M2 in two-finger units, A B A B A over B A B A B, a dummy finger at each end |

Cm (two 43.1u x 116u halves, one TopMetal1 plate across both) lies over the NMOS bands and the
bias bands, Cc (26u x 26u) beside the pair. Every band has its tie bar (ptap1, or ntap1 in its
n-well); sources and drains drop to Metal2 tracks under the devices, gates rise to tracks above;
one Metal3 spine a net joins its tracks, ties and capacitor plate; every port is labelled on its
spine at the upper edge, in the top cell.

## Figures (extracted OTA)

- `signoff run signoff/ota.toml` in the CI of 0af95e4: DRC zero violations; LVS matched;
  ota.area_um2 = 25,908 (109.8 x 236.0 um, the capacitors over the devices, with the supply-edge
  filter's two bands). The earlier drawing without the filter: LVS 56 devices and 12 ports matched,
  22,043 um^2, 1,184 fF of wiring.
- `signoff run signoff/ota.toml` in the CI of 0af95e4 (bench otaloop holding the drawn OTA alone, its
  neighbours stood in for at their run-mode values, no mismatch seed): ota_pm on the extracted OTA
  63.6 / 68.7 deg at tt (1 nF / 10 nF), 62.7 / 70.3 at slow, 64.1 / 66.6 at fast (limit 50). An
  earlier run of the bench with the bias, trim DAC, switch, comparator and shifters themselves
  (schematics) around the extracted OTA read 63.7 / 68.7, 64.5 / 73.3 and 62.8 / 65.8; signoff
  judged that one on the schematic, since those blocks have no layout.
- In the whole buffer's configuration, the extracted OTA against its schematic (signoff sim
  signoff/mitrimbuffer.toml BENCH --corner C -j 1, with and without --schematic): loop at tt, pm
  63.7 / 68.7 deg against 66.9 / 68.9 (1 nF / 10 nF); gain at slow, adc_db 124.25 dB on both, with
  M11 at 1.43 uA and M13 at 7.41 uA (the extraction holds capacitance only, so DC figures agree).
- `scripts/rulecheck.py build/layout/ota.gds` (make layout in the CI of 0af95e4): LU.b worst 16.26 um
  from N+ Activ to a substrate tie (limit 20 um), in the band of M5-M6 (8 um tall mn0c); wide-metal
  spaces M2 0.300 um (rule 0.24), M3 0.400 um (0.24), no space under twice the rule beside a wide
  line on M1, M4, M5.
- The layout fault (the pair's two rows alike, so m1 and m2 drawn at 120 um and 80 um) is caught
  by LVS.

The design failures met while drawing are in design/notes.md (OTA layout).

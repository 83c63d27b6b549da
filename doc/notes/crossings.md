# Corner crossings of the pfd, the divider and the reference buffer

The specification's corners pair slow transistors with a low supply, heat and wcs passives, and fast transistors with a high supply, cold and bcs passives. We ran each block's shortest bench once, by hand, at the four crossings that those corners leave out:

| crossing | transistors | supply | temperature | rppd and cmim | runner options |
|---|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 C | wcs | `--corner slow --temp -40` |
| fast and hot at low supply | ff | 1.14 V | 125 C | bcs | `--corner fast --temp 125 --vdd 1.14` |
| slow transistors, fast passives | ss | 1.14 V | 125 C | bcs | `--corner slow --res bcs --cap bcs` |
| fast transistors, slow passives | ff | 1.26 V | -40 C | wcs | `--corner fast --res wcs --cap wcs` |

Every figure below is from the schematic with estimated wire loads.

## pfd and ref_buffer

The pfd bench (`benches/pfd.sp`) also carries the reference buffer, so one set of runs covers both. It was run at dt of +1, -1 and 0 ns for the reset width, at +3 and -3 ns for `lead` and `wide`, and at +50 and -50 ps for the dead zone. The reset width is the narrower of UP and DN at the main detector. PFD2 drives the ripple filters and gives a narrower pulse, listed for reference. The buffer figures are the delays from the source's rising edge to `ref_p` rising and from its falling edge to `ref_n` rising.

| crossing | reset width (ps) | PFD2 narrow pulse (ps) | UP minus DN at +50 / -50 ps | `lead`, `wide` at +3, -3, 0 ns | ref_p, ref_n delay (ps) | result |
|---|---|---|---|---|---|---|
| slow and cold | 229 to 245 | 207 to 211 | +53 / -61 ps | right | 293, 270 | pass |
| fast and hot at low supply | 141 to 162 | 139 to 146 | +58 / -65 ps | right | 194, 184 | miss, reset under 150 ps |
| slow transistors, fast passives | 217 to 242 | 196 to 203 | +58 / -63 ps | right | 293, 275 | pass |
| fast transistors, slow passives | 129 to 140 | 128 to 132 | +52 / -60 ps | right | 162, 152 | miss, reset under 150 ps |

For comparison, the same bench at the corners gives 166 to 182 ps at tt, 226 to 252 ps at slow and 122 to 138 ps at fast. Both misses are the fast-corner shortfall that `doc/notes/pfd-reset-window.md` explains, and they were not mended. No dead zone shows at any crossing. The two signs at 50 ps differ in size by 5 to 8 ps, which is the detector's offset of 3 to 4 ps towards DN at zero error, with the same sign at every crossing. The buffer works at every crossing, and its two outputs stay within 23 ps of each other, so it needs no change.

## divider

The divider bench (`benches/divider.sp`) was run at 0.8 GHz, the divider's clock limit, for every N from 5 to 13, first with a one-period change to N+1 (N-1 for 13) and then to N-1 for N from 6 to 12. A run passes when the divider counts N, then the changed ratio for one period, then N again, each within 0.01 clock cycles.

| crossing | ratios, one period to N+1 | ratios, one period to N-1 | clock to out (ns) | power (mW) | result |
|---|---|---|---|---|---|
| slow and cold | 9 of 9 exact | 7 of 7 exact | 0.279 to 0.284 | 0.042 to 0.055 | pass |
| fast and hot at low supply | 9 of 9 exact | 7 of 7 exact | 0.193 to 0.197 | 0.048 to 0.061 | pass |
| slow transistors, fast passives | 9 of 9 exact | 7 of 7 exact | 0.287 to 0.294 | 0.040 to 0.051 | pass |
| fast transistors, slow passives | 9 of 9 exact | 7 of 7 exact | 0.156 to 0.159 | 0.068 to 0.087 | pass |

The divider bench keeps `rshunt=1e12` (see `divider-cold-op.md`), and every run at slow and cold found its operating point with it.

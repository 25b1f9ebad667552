# Reference ladder: drawn block and its sign-off run

## 1. Design

The ladder is drawn by `layout/ladder.py` from the kit devices of `layout/kit.py`. Every segment
of `spice/ladder.spice` is drawn as two res_high_po_0p69 strips of half its length in series,
52.525 um for the eleven units and 47.5 um for the bottom segment. The 24 strips and a dummy at each
end stand in one row at 1.3 um pitch inside a ptap guard ring, and the dummies are tied to the ring.

The two halves of each segment are a mirror pair about the row's centre. The bottom segment takes
the two middle strips, the units follow outwards from R11 to R1, and the half nearer VREF is always
on the right. Every segment, and so every tap, then has its centroid on the row's centre, and a
linear gradient of sheet resistance along the row moves VHIGH, VSPAN and VLOW in proportion with no
first-order change of the ratios. The shorter bottom halves are centred on the row's height, so a
gradient across the row does not move them against the units either.

The strips are joined on met1 above and below the row, each join on its own level, with the
outermost join farthest from the strips, so that no join crosses another. The taps leave the
bottom joins on met2 straight down to the bottom edge. The bottom end of the string (bot) comes
down on met2 from the middle of the row to the power-down switch XM1 (four fingers of w = 2 um),
which lies under the row beside its driver XM3 in a ptap ring. XM2 sits in its own ntap ring on
VREF under the VREF end of the string, and VREF reaches its source straight down on met1.

The ports are given in the table below, all on the bottom edge.

| Port  | Layer |
|-------|-------|
| VHIGH | met2  |
| VSPAN | met2  |
| VLOW  | met2  |
| PD    | met3  |
| VSS   | met3  |
| VREF  | met3  |

The estimated loads Cw1 to Cw3 are removed from `spice/ladder.spice`. LVS merges the series
halves, so the layout matches the schematic's twelve segments. The extracted netlist keeps 24
strips, each with the model's own end resistance of 390 ohm, about 0.75 % of a unit.

## 2. Runs

The sign-off was run on the tree of this change with

```
nice -n 19 signoff run signoff/ladder.toml -j 2
```

and leaves its logs in `build/signoff/ladder`. The configuration lists the drawn ladder and the
drawn ramp generator with their layouts, and the ramp testbench brings in the bias and comparator
schematics itself. The schematic ramp generator cannot stand in: its VLOW has no capacitance of its
own (the 2 pF come from the screen plane of the drawn C_R), so at the reset release RAMP falls in
one step by 0.21 V and the fit refuses the run. The ramp testbench was also run at each of tt,
ss_cold and ff_hot, two at a time and each under `/usr/bin/time -f "%U %e"`, with

```
nice -n 19 signoff sim signoff/ladder.toml ramp_inl --corner CORNER --out /tmp/thldraw/lad_ext_CORNER
nice -n 19 signoff sim signoff/adc.toml ramp_inl --corner CORNER --samples 0 --out /tmp/thldraw/lad_sch_CORNER
```

where `signoff/adc.toml` then held the same cells with the ladder as its schematic, so the two runs
differ in the ladder alone.

## 3. Results

DRC (KLayout and Magic), LVS and extraction pass, and the planted fault fails LVS. The drawn block
measures 36.86 um x 80.41 um, 2,964 um2 (`ladder.area_um2`), and the extraction gives
`ladder.wiring_fF` = 89.4 fF.

The high end point count of the locked row `ladder_span_drawn` (at most 1023) is given below on the
extracted and on the schematic ladder, with the extracted ramp generator and the schematic bias and
comparator in both.

| Corner  | high_count, extracted | high_count, schematic | inl_mv, extracted | inl_mv, schematic | CPU s, extracted | CPU s, schematic |
|---------|----------------------:|----------------------:|------------------:|------------------:|-----------------:|-----------------:|
| tt      | 887.06                | 887.06                | 0.283             | 0.278             | 80.0             | 85.2             |
| ss_cold | 924.09                | 925.06                | 0.311             | 0.314             | 92.5             | 89.4             |
| ff_hot  | 836.04                | 836.04                | 0.216             | 0.218             | 76.9             | 67.5             |

The sign-off run (`signoff run signoff/ladder.toml -j 3`, 300 CPU-s and 113 s of wall time) ends
in SIGNOFF PASS, with drc, lvs and pex passing on both drawn blocks, the row met at every corner
(887.06, 924.09 and 836.04 counts) and the planted fault caught.

## 4. Planted fault

`tests/faults/ladder_bottom_via_open.patch` leaves out the via1 that takes the end of the bottom
segment down onto its met2 line, so the string is cut off from XM1's drains. LVS fails on it, as the
`[[fault]]` entry of `signoff/ladder.toml` asks.

# Block area estimates

## 1. Method

Only the ramp generator is drawn. Its bounding box is 201.12 um x 369.84 um, or
74,382 um2 (`ramp_gen.area_um2` in the sign-off run of commit 494cd27). The other four
blocks are estimated from the devices of their hand-written subcircuits by
`tools/device_area.py`, which counts each MOS device as w x l times 2 for its source and
drain diffusion and contacts, each MIM capacitor as w x l, and each res_high_po resistor as
its width times its length, without the heads. Wire loads written as plain capacitors are
not counted.

The same sum over `spice/ramp_gen.spice` gives 16,163 um2 of devices, so the drawn block
is 4.60 times its device area. That ratio holds the 24 dummy MIM units of the C_R array,
the tap rings, the routing channels and the spines, and it is applied to every undrawn
block. The run was

```
python3 tools/device_area.py spice/bias.spice spice/ladder.spice spice/ramp_gen.spice \
    spice/track_hold.spice spice/comparator.spice --drawn ramp_gen=74382.22
```

on the netlists of commit bb2cc72, which are those of 494cd27.

## 2. Results

The table below gives the device area by kind and the estimate of each block.

| Block          | MOS (um2) | MIM (um2) | res_high_po (um2) | Devices (um2) | Area (um2) | Basis     |
|----------------|----------:|----------:|------------------:|--------------:|-----------:|-----------|
| ramp_gen       |     4,434 |    11,022 |               707 |        16,163 |     74,382 | drawn     |
| bias           |       500 |         0 |                28 |           528 |      2,431 | estimated |
| ladder         |        22 |         0 |               341 |           363 |      1,669 | estimated |
| track_hold     |        15 |     3,968 |                 0 |         3,983 |     18,331 | estimated |
| comparator     |       648 |         0 |               105 |           753 |      3,468 | estimated |
| Analog, total  |           |           |                   |        21,790 |    100,281 |           |

The controller's area will come from the flow.

## 3. Accuracy

The estimates are rough. With a MOS factor of 3 in place of 2 the ratio falls to 4.05 and
the estimates move by -12 % (track_hold) to +30 % (bias), so the choice of factor is not
critical. The ratio itself is the larger doubt. The track-and-hold is almost all MIM, and
a C_H array drawn like C_R, whose 7 x 7 array takes 155 um x 158 um for 10,000 um2 of
active MIM (2.45 times), would need about 9,700 um2 before its switches. Its estimate of
18,331 um2 is therefore likely high by up to a factor of 2. The ladder and the bias are
small beside the ramp generator, and their errors hardly move the total.

## 4. After the power cut

The power cut redrew the ramp generator's phase generator and removed one unit from its
op-amp's output stage, so the drawn block is now 193.12 um x 352.50 um, or 68,075 um2
(`ramp_gen.area_um2` in `signoff run signoff/ramp_gen.toml` on the tree of commit e869b29).
The bias, ladder and comparator changed their devices. The run was

```
python3 tools/device_area.py spice/bias.spice spice/ladder.spice spice/ramp_gen.spice \
    spice/track_hold.spice spice/comparator.spice --drawn ramp_gen=68075
```

on the netlists of commit 09d092e, which gives a ratio of 4.22 and the estimates below.

| Block          | MOS (um2) | MIM (um2) | res_high_po (um2) | Devices (um2) | Area (um2) | Basis     |
|----------------|----------:|----------:|------------------:|--------------:|-----------:|-----------|
| ramp_gen       |     4,405 |    11,022 |               707 |        16,134 |     68,075 | drawn     |
| bias           |       428 |         0 |               116 |           544 |      2,297 | estimated |
| ladder         |        10 |         0 |               863 |           873 |      3,682 | estimated |
| track_hold     |        15 |     3,968 |                 0 |         3,983 |     16,807 | estimated |
| comparator     |       821 |         0 |               350 |         1,171 |      4,939 | estimated |
| Analog, total  |           |           |                   |        22,705 |     95,800 |           |

The ladder grew with its longer units and the comparator with its longer R1 and its
repeated tail and sink units. The ratio fell with the more compact ramp generator, which
lowers every estimate a little.

## 5. Every analog block drawn

The bias, ladder, track-and-hold and comparator are now drawn (`layout/*.py`), so every analog
area is a drawn bounding box, as `CELL.area_um2` of each block's own `signoff run`. The records of
each layout are `runs/bias_layout.md`, `runs/ladder_layout.md`, `runs/track_hold_layout.md` and
`runs/comparator_layout.md`. The estimates of section 4 are given beside them.

| Block          | Drawn (um x um)   | Drawn (um2) | Estimate (um2) | Drawn / estimate |
|----------------|-------------------|------------:|---------------:|-----------------:|
| ramp_gen       | 193.12 x 352.50   |      68,075 |         68,075 |             1.00 |
| bias           | 75.77 x 98.17     |       7,438 |          2,297 |             3.24 |
| ladder         | 36.86 x 80.41     |       2,964 |          3,682 |             0.81 |
| track_hold     | 86.67 x 73.07     |       6,333 |         16,807 |             0.38 |
| comparator     | 110.69 x 116.15   |      12,856 |          4,939 |             2.60 |
| Analog, total  |                   |      97,666 |         95,800 |             1.02 |

The ratio of section 1 holds for the sum but not for each block. The track-and-hold is a 2 x 2
MIM array on one plate with its switch beside it, so it has little besides its capacitor, while
the bias and comparator are many small devices, each group in its own tap ring, with their long
resistors setting one side (R1 of the bias at 83 um, R1 of the comparator as strips of 1000 um in
all).

# Bias: drawn layout and its sign-off

## 1. Design

The bias is drawn by `layout/bias.py` from the kit devices of `layout/kit.py`. Eight transistor
rows, each in its own tap ring, are stacked with a met2 routing channel between every two rows,
and met3 lines join the channels. R1 stands to the right of the rows in its own tap ring, and one
ptap guard ring on VSS surrounds the block. Every source, dummy and dummy gate on a row's supply
is tied to that row's ring in li.

- The core is a 3 x 3 array of w=2 l=8 units with XM1 in the centre and the eight XM2 units around
  it, and a dummy at each end of each row. The drains face the centre column.
- The mirror is three rows of six w=1 l=6 places. XM5 (IB_RAMP) takes the four corners and XM6
  (IB_COMP) the four inner places of the outer rows, and XM3 and XM4 sit in the middle of the
  centre row between two dummies on each side. Both outputs have the centroid of XM3 and XM4 in x
  and y.
- R1 is four strips of l = 83.1 um in series with a dummy strip on each side. vr enters at the
  foot of the first strip, and the foot of the fourth is tied to the ring.
- The start-up and the power-down clamps are two rows above the mirror, NMOS below and PMOS above,
  with their drains facing each other across one channel. su1, su2, kick and pdb are each one met2
  track in that channel, and XS2's gate is strapped to its drain on met1 inside its strip.

The block measures 75.77 um x 98.17 um, or 7,438 um2 (`bias.area_um2`), and the height is that of
R1. The ports are met3 lines that end at the top edge, listed below with x in the cell's
coordinates.

| Port    | Layer | x (um) | Function                                  |
|---------|-------|-------:|-------------------------------------------|
| VDD     | met3  | 3.0    | supply                                    |
| VSS     | met3  | 5.0    | ground, also the guard ring               |
| PD      | met3  | 35.48  | power-down, high to stop the bias         |
| IB_COMP | met3  | 60.4   | bias current out to the comparator        |
| IB_RAMP | met3  | 62.4   | bias current out to the ramp generator    |

PD enters from the right of the start-up rows, so that none of its tracks crosses a core line.
vr and the two outputs run between the rows and R1, and vr ends below the mirror, which leaves a
gap between the IB_COMP and IB_RAMP lines.

## 2. Wiring on the start-up nets

The start-up time on the extracted block depends on a few fF. kick is pulled up by nA at ss_cold,
and coupling from vng to VDD or vpg lifts vng during the supply ramp, which turns the detector
XS4 further on against that pull-up. The table below gives `start_us` at ss_cold with one extracted capacitor set to zero in
the netlist of run `/tmp/biasdraw/final_ext_ss_cold`, rerun with ngspice in
`/tmp/biasdraw/sens` under the same start-up file.

| Extracted netlist at ss_cold              | Capacitance (fF) | start_us (us) |
|-------------------------------------------|-----------------:|--------------:|
| as extracted                              |                  | 5.650         |
| kick to VSS removed                       | 1.91             | 4.909         |
| vng to vpg removed                        | 9.78             | 5.448         |
| vng to VDD removed                        | 1.68             | 5.154         |
| every wiring capacitor removed            | 249.6            | 4.181         |

The layout therefore keeps kick to one short track nearest its three NMOS drains, orders each
channel so that vng lies beside VSS or itself wherever the channel holds VSS, and keeps vng and
vpg apart on the left spine with VSS between them. A first placement, which routed su1, su2, kick
and pdb through spine lines with 11 fF to 14 fF on each, started in 7.29 us at ss_cold (extracted,
run `/tmp/biasdraw/ext2_ss_cold`).

## 3. Sign-off

The block was built and signed off on its own with

```
make gds
nice -n 19 signoff run signoff/bias.toml
```

whose folder is `build/signoff/bias`, copied to `/tmp/biasdraw/final_signoff`. The run ended in
SIGNOFF PASS, with the results below.

| Check  | Result                                                                    |
|--------|---------------------------------------------------------------------------|
| drc    | no violation, KLayout deck and Magic's full rules                         |
| lvs    | 35 devices and 5 ports match                                              |
| pex    | 249.6 fF of wiring (`bias.wiring_fF`), capacitance only                   |
| spec   | `bias_startup_drawn` met at tt, ss_cold and ff_hot, worst 5.650 us at ss_cold |
| faults | `bias_r1_foot_open` caught by lvs                                         |
| lock   | not compared, because that tree had no `../shared/lock` beside it; it passed in the clean-clone CI run of commit 5665604 |

`signoff/bias.limits.toml` is equal to the locked copy. signoff runs no antenna rules, and the
locked row asks for no mismatch samples.

## 4. Start-up time, extracted and schematic

Each corner of `bias_startup` was run on the extracted block and, with `--schematic`, on
`spice/bias.spice` without its estimated loads, as

```
nice -n 19 /usr/bin/time -f "%U %e" signoff sim signoff/bias.toml bias_startup \
    --corner CORNER [--schematic] --out /tmp/biasdraw/final_{ext,sch}_CORNER
```

The CPU time is the user time of the whole command, extraction included, on the shared machine.

| Corner  | Extracted start_us (us) | Schematic start_us (us) | CPU extracted (s) | CPU schematic (s) |
|---------|------------------------:|------------------------:|------------------:|------------------:|
| tt      | 4.401                   | 3.699                   | 3.41              | 1.95              |
| ss_cold | 5.650                   | 4.067                   | 2.66              | 2.43              |
| ff_hot  | 3.838                   | 3.274                   | 3.17              | 2.14              |

The final currents agree between the two netlists at every corner (0.995 uA at tt, 0.832 uA at
ss_cold and 1.266 uA at ff_hot on each output), so the layout moves only the start-up. The limit
is 20 us.

## 5. Planted faults

`tests/faults/bias_r1_foot_open.patch` leaves out the li strap from the foot of R1's fourth strip
to its ring, so R1's VSS end floats. It is the `[[fault]]` of `signoff/bias.toml` and fails lvs.

`tests/faults/bias_startup_open.patch` makes XS5's drain the new net vpgs in the schematic and in
the layout, where that drain then has no contact. On a patched copy of the tree built with
`make -B gds`, `signoff extract signoff/bias.toml bias` matches, and the extracted bias does not
start within the 40 us run at tt, ss_cold or ff_hot (`start_us = 40`, runs
`/tmp/biasdraw/fault_open_CORNER`). `signoff/adc.toml` still simulates the bias schematic, so its
entry for this fault needs `build = "make -B gds"` only once the bias gets its layout key there.

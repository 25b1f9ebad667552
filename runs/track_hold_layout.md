# Track-and-hold: drawn block and its sign-off run

## 1. Design

The track-and-hold is drawn by `layout/track_hold.py` from the kit devices of `layout/kit.py`.
C_H is four cap_mim_m3_1 units of 31 um x 32 um in a 2 x 2 array on one met3 bottom plate
(HOLD), with the top plates joined on met4 and taken to VSS below the array. A met2 plane on VSS
lies under the whole bottom plate. The transistors sit in two rows at the lower left of the array,
NMOS in a ptap ring and PMOS (flipped) in an ntap ring, with the gate nets on met2 tracks in the
channel between the rows. Each clock inverter has its NMOS and PMOS at the same x and joins their
drains with one met3 riser. The switch (XM3 and XM4A/B) is the column next to the plate, and its
two HOLD contacts reach the plate's left edge on met1 straight out of their rings, in 3.5 um and
4.6 um. TRACK, TRACKB, TDN and HOLDD stay in the channel to the left of the switch, and no clock
wire runs under or beside the plate or the HOLD straps.

The input step of the droop testbench couples into HOLD through every capacitance between VIN and
HOLD. VIN therefore runs on its own met3 riser to the left of XM3, and the switch's VIN contacts
carry li alone out beyond the diffusion's end, where a met1 jog takes them to the riser.

The ports are given in the table below.

| Port  | Layer | Edge   |
|-------|-------|--------|
| TRACK | met2  | left   |
| VIN   | met3  | bottom |
| VDD   | met3  | bottom |
| VSS   | met3  | bottom |
| HOLD  | met3  | right  |

The estimated loads CBP and CWH are removed from `spice/track_hold.spice`, because the
extraction now gives the bottom plate's capacitance and the wiring.

## 2. Runs

The sign-off and the testbench runs were made on the tree of this change with

```
nice -n 19 signoff run signoff/track_hold.toml -j 2
nice -n 19 signoff sim signoff/track_hold.toml th_droop --corner CORNER --out /tmp/thldraw/th_ext_CORNER
nice -n 19 signoff sim signoff/track_hold.toml th_droop --corner CORNER --schematic --out /tmp/thldraw/th_sch_CORNER
```

for each of tt, ss_cold and ff_hot, each command under `/usr/bin/time -f "%U %e"`, two at a time.
The sign-off run leaves its logs in `build/signoff/track_hold`.

## 3. Results

DRC (KLayout and Magic), LVS and extraction pass. The drawn block measures 86.67 um x 73.07 um,
6,333 um2 (`track_hold.area_um2`), and the extraction gives `track_hold.wiring_fF` = 795.2 fF, of
which 763 fF is HOLD to VSS (the screen plane and the substrate under the plate). Between HOLD and
VIN the extraction holds 0.32 fF, between HOLD and TRACKB 0.16 fF, and between HOLD and TRACK
0.04 fF.

The droop figure of the locked row `th_droop_drawn` (at most 0.5 count) is given below for the
extracted block and for the schematic in the same testbench. The bias and comparator are schematics
in both.

| Corner  | droop_counts, extracted | droop_counts, schematic | CPU s, extracted | CPU s, schematic |
|---------|------------------------:|------------------------:|-----------------:|-----------------:|
| tt      | 0.0400                  | 0.0081                  | 8.47             | 9.03             |
| ss_cold | 0.0334                  | 0.0044                  | 8.11             | 6.93             |
| ff_hot  | 0.0474                  | 0.0120                  | 9.91             | 7.58             |

The extracted droop follows the sign of the input step (-0.026 and +0.040 count at tt), so it is
set by the coupling from VIN, not by leakage. The acquisition error at ss_cold rises from 0.014
count on the schematic to 0.030 count extracted, with the 0.76 pF that the plate adds to C_H.

The droop testbench brings in the bias and comparator schematics itself, so the configuration lists
the drawn track-and-hold and the kit buffer alone. The sign-off run (`signoff run
signoff/track_hold.toml -j 2`, 30.6 CPU-s and 19 s of wall time) ends in SIGNOFF PASS, with drc, lvs,
pex and the planted fault passing and the row met at every corner with the extracted figures above.

## 4. Planted fault

`tests/faults/track_hold_hold_via_open.patch` leaves via1 out of the two via stacks that take the
switch's HOLD straps up to the plate, so XM3 and XM4B lose their HOLD side. LVS fails on it, as the
`[[fault]]` entry of `signoff/track_hold.toml` asks.

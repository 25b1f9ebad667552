# Comparator: drawn layout

## 1. Design

The comparator is drawn by `layout/comparator.py` from the kit devices of `layout/kit.py`, in
seven groups stacked from the bottom up and the cascode bias apart on their left, each in its
own tap ring. Every device of `spice/comparator.spice` is drawn at its schematic size, and the
whole block sits inside a ptap guard ring on VSS. The arrangement of each group is listed in the
table below.

| Group (bottom up)       | Devices                              | Arrangement                                                   |
|-------------------------|--------------------------------------|---------------------------------------------------------------|
| Power-down n            | XM1, XM19, XM21 to XM25              | clamps at the left beside their analog nets, XM1 and XM19 at the right |
| Power-down p            | XM2, XM20, XM26, XM29                | XM26 at the left, XM29, XM2 and XM20 at the right              |
| Mirror load             | XM15, XM16, XM17, XM27, XM28         | XM15/XM16 as ABBA fingers, gates strapped to A under the strip, XM27 on its left, XM17 and XM28 on its right |
| Cascodes                | XM13, XM14                           | drains straight above the load's first A contact and its O1 contact, sources facing the sinks |
| Sinks                   | XM3a-c, XM4, XM11a-i, XM12a-i, XM18a-c | five rows of five units, dummies at both ends of each row     |
| Input pair              | XM9, XM10                            | two fingers a side, ABBA, dummies at both ends                |
| Tail                    | XM8a-n, XM5, XM6                     | one row of sixteen units, XM5 and XM6 in the middle, dummies at both ends |
| Cascode bias (apart)    | XR1, XM7                             | twelve strips of 83.33 um between two dummy strips, XM7 under the strip that ends on VCR |

The sink units are placed as below, bottom row first, with A on F1, B on F2, I the IB diodes, V
the VBP branch and O the gain-stage sinks. F1 and F2 share the middle column as their centroid,
and their centroids lie 0.11 of a row apart. Rows 3 and 5 are flipped and shifted by 0.5 um, so
that facing contacts never line up. The O units stay in the bottom row, under the logic spines
and away from the folding nodes.

| Row | Units       |
|-----|-------------|
| 1   | O O O I I   |
| 2   | B A V A B   |
| 3   | A B A B A   |
| 4   | B A B A B   |
| 5   | A B I B A   |

Nets between groups run on met2 tracks in the channel between two rows and on met3 spines. The
analog spines run on the left with INP and INN outermost, so that no other track reaches them,
and VSS runs between the two, as a spine and as a track beside their tracks. The logic spines
(O2, PDB, PD, OUT) run to the right of the short rows and end below the sinks. A and O1 have no
spine: every contact on them faces the channel between the load and the cascodes, where each net
closes in one met1 bar over the load's ring. Rail contacts that face their own ring reach it in li.

## 2. Ports

Every port is the end of its met3 spine at the block's edge, labelled on met3, as listed below.

| Port              | Edge   | Layer |
|-------------------|--------|-------|
| VDD, VSS, IB      | bottom | met3  |
| PD, OUT           | bottom | met3  |
| INP, INN          | top    | met3  |

A and O1 are labelled on their met1 bars as well, so that the noise bench can probe them under
a layout fault.

## 3. Sign-off

The sign-off of the drawn block was run on the tree of commit 256434a with

```
make -B gds
nice -n 19 /usr/bin/time -f "%U %e" signoff run signoff/comparator.toml
```

and ended in SIGNOFF PASS in 72.9 CPU-seconds (27.0 s of wall time), with its reports in
`build/signoff/comparator`. The results are given below.

| Check  | Result | Figure                                               |
|--------|--------|------------------------------------------------------|
| drc    | pass   | KLayout deck and Magic, no errors                    |
| lvs    | pass   |                                                      |
| pex    | pass   | `comparator.wiring_fF` = 424.8 fF                    |
| spec   | pass   | `comparator_range_drawn`, 1 V at tt, ss_cold, ff_hot |
| faults | pass   | `comparator_replica_strap_open` caught by lvs        |

The drawn block is 101.91 um x 116.95 um, and `comparator.area_um2` is 11,918 um2. The estimate
of `runs/area.md` was 4,939 um2. The wiring on the sensitive nets, from the extracted netlist of
the same tree, is given below.

| Net      | Wiring (fF) | Note                        |
|----------|------------:|-----------------------------|
| O1       | 3.04        | 0.33 fF of it to A          |
| A        | 5.61        |                             |
| O2       | 11.83       |                             |
| F1       | 46.06       | 5.07 fF between F1 and F2   |
| F2       | 41.73       |                             |
| VCN      | 31.56       |                             |
| TAIL     | 52.94       |                             |
| INP      | 6.82        | 1.66 fF between INP and INN |
| INN      | 6.65        |                             |

The range bench brings in the bias and track-and-hold schematics itself, as the V-to-I loop
bench does for `signoff/ramp_gen.toml`. With those two blocks listed with `layout = ""`, the row
was judged on the schematic and failed ("bias, track_hold has no layout yet; met on the
schematic"). `signoff/adc.toml` drops the deck's copies of the cells it lists: its run of the
bench at tt (`/tmp/cmpdraw/adc_range_tt`) holds one copy of each block and gives trip_ref_mv
1.3189 and top_v 1. The note "decks with kit devices that are in no layout: comparator_range
(50)" counts the devices of those two schematics and of the bench itself.

## 4. Range row, extracted and schematic

Each corner was run once on the extracted comparator and once with `--schematic`, with

```
nice -n 19 /usr/bin/time -f "%U %e" signoff sim signoff/comparator.toml comparator_range \
    --corner CORNER [--schematic] --out /tmp/cmpdraw/final_{ext,sch}_CORNER
```

The bias and the track-and-hold are schematics in both. The figures are listed below.

| Corner  | top_v extracted (V) | top_v schematic (V) | trip_ref_mv extracted | trip_ref_mv schematic | CPU extracted (s) | CPU schematic (s) |
|---------|--------------------:|--------------------:|----------------------:|----------------------:|------------------:|------------------:|
| tt      | 1                   | 1                   | 1.7567                | 1.3189                | 21.89             | 15.94             |
| ss_cold | 1                   | 1                   | 1.7623                | 1.3086                | 21.63             | 14.34             |
| ff_hot  | 1                   | 1                   | 1.6893                | 1.2756                | 19.87             | 15.47             |

The trip spread over the input range is 0.087 to 0.100 mV extracted and 0.040 to 0.048 mV on the
schematic, against the count of 0.893 mV that sets top_v.

## 5. Trip delay

`trip_ref_mv` is the ramp's excess over the held input when OUT trips at 0.5 V, close to the
trip delay times the nominal slope of 8.93 mV/us. The extracted comparator trips 0.41 mV to 0.45
mV later than its schematic, or 46 ns to 51 ns. The first drawn cut (commit 8837a4a,
`/tmp/cmpdraw/first_ext_tt`) gave 2.641 mV at tt, 148 ns later than the schematic, with 10.77 fF
on O1, 15.57 fF on A (3.85 fF of it to O1) and 18.96 fF on O2.

The contribution of each net was found by removing its extracted capacitors from the tt deck and
netlist of `/tmp/cmpdraw/final_ext_tt`, run at the 0.5 V level alone (`/tmp/cmpdraw/exp`). With
no wiring capacitance the trip comes at 1.276 mV. Removing O1's capacitors takes 0.29 mV off,
O2's 0.13 mV, F2's 0.07 mV and A's 0.06 mV. Wiring on O1 costs about 10 ns for each fF to ground
and about twice that for each fF to A, because A drives the mirror that loads O1.

The model benches of `signoff/adc.toml` read the trip delay from their own block run, and the
width of the first code narrows by one input step of an eighth of a count for each 12.5 ns of
added delay (`runs/comparator_power.md`). Once `signoff/adc.toml` simulates the extracted
comparator, the model's DNL (0.475 LSB at ss_cold on the schematic) is therefore expected to
rise by about 0.5 LSB, unless the delay is recovered.

## 6. Planted faults

`tests/faults/comparator_replica_strap_open.patch` leaves out the met1 strap that joins XM7's
drain to its gate and to the last strip of XR1. The sign-off of section 3 caught it by lvs, with
19 nets in the layout against 17 in the schematic.

`tests/faults/comparator_tail_off.patch` ties the gates of XM8d to XM8n to VDD in the schematic
and turns the same eleven units off in the layout. On a patched copy (`/tmp/cmpdraw/tailcopy`,
after `make -B gds`), `signoff extract signoff/comparator.toml comparator` still matches. The
noise was run with a configuration that includes `signoff/comparator.toml` and adds the
`comparator_noise` bench of `signoff/adc.toml` with its post step, and the bias as a schematic
(`/tmp/cmpdraw/noise.toml`). The extracted comparator's noise is given below, clean in
`/tmp/cmpdraw/noise_clean2` and patched in `/tmp/cmpdraw/noise_tail2`.

| Corner  | noise_mv clean | noise_mv with the fault | Limit (mV) |
|---------|---------------:|------------------------:|-----------:|
| tt      | 0.1529         | 0.5132                  | 0.25       |
| ss_cold | 0.1514         | 0.5169                  | 0.25       |
| ff_hot  | 0.1565         | 0.5120                  | 0.25       |

## 7. Trip delay of the second cut

The model benches of `signoff/adc.toml` read the comparator's trip delay (`delay_ns`) from
their own block run on the extracted comparator. On the first drawn block the delay was 201.94
ns at tt, and `model_linearity` read dnl_lsb 1 with one missing code. The second cut (commit
afd6e0b) shortens the wiring on O1, A and O2 and draws XM17 at w = 0.42 um, l = 0.5 um in the
schematic and the layout. Its drive only has to beat the gain stage's sink of one IB, and its
gate was most of O1's load. The layout changes are listed below.

| Change                                             | Net            |
|----------------------------------------------------|----------------|
| A and O1 close in met1 bars over the load's ring, with no met2 track or via | A, O1 |
| Cascode drains straight above the load's first A contact and its O1 contact | A, O1 |
| Cascode sources face the sinks, so F1 and F2 leave the A and O1 channel | O1 |
| Load devices 0.3 um apart under one psdm box         | A, O1          |
| Output nfet unflipped, so O2 no longer reaches the bottom channel | O2 |
| 0.2 um above the last track of a channel instead of 1.0 um | every net |

The bars sit 1.9 um above the load's diffusion. Bars drawn along the top of the diffusion, over
the ends of the mirror's A gates, raised the coupling from O1 to A from 0.33 fF to 0.54 fF. On
the tt netlist of that trial the coupling alone cost 0.11 mV of trip, about twice the cost of
the same capacitance to ground.

The sign-off of the tree of commit afd6e0b was run with

```
nice -n 19 /usr/bin/time -f "%U %e" signoff run signoff/comparator.toml -j 1
```

and ended in SIGNOFF PASS in 60.9 CPU-seconds (61.8 s of wall time). drc, lvs and pex passed,
`comparator_range_drawn` read 1 V at tt, ss_cold and ff_hot, and lvs caught
`comparator_replica_strap_open`. The lock check was not applicable, because that tree had no
`../shared/lock` beside it (it passed in the clean-clone CI run of commit 5665604). The block is 101.91 um x 116.15 um, `comparator.area_um2` is 11,836 um2 and
`comparator.wiring_fF` is 412.2 fF. The wiring on the nets that set the delay, from the
extraction of the same tree, is compared in the table below.

| Net | First cut (fF) | Second cut (fF) | Note                             |
|-----|---------------:|----------------:|----------------------------------|
| O1  | 3.04           | 2.37            | 0.36 fF of it to A, 0.19 fF to F2 |
| A   | 5.61           | 4.95            |                                  |
| O2  | 11.83          | 9.99            | 1.90 fF to PDB, 1.24 fF to IB    |
| INP | 6.82           | 7.56            | 1.96 fF between INP and INN      |

The figures of the model and block benches before and after are given below. Every run used
`signoff/adc.toml` with `--samples 0`, so every block is extracted. The first cut's
`model_linearity` was run on an export of commit 4e84389.

| Bench, figure                     | Corner  | First cut | Second cut | Limit      | Run folder (second cut)       |
|-----------------------------------|---------|----------:|-----------:|------------|-------------------------------|
| model_linearity, delay_ns         | tt      | 201.94    | 164.06     |            | `/tmp/cmpdelay/ml_final_tt`     |
| model_linearity, dnl_lsb          | tt      | 1         | 0.5028     | 0.5        | `/tmp/cmpdelay/ml_final_tt`     |
| model_linearity, missing_codes    | tt      | 1         | 0          | 0          | `/tmp/cmpdelay/ml_final_tt`     |
| model_linearity, delay_ns         | ss_cold |           | 159.77     |            | `/tmp/cmpdelay/ml_final_ss_cold` |
| model_linearity, dnl_lsb          | ss_cold |           | 0.4812     | 0.5        | `/tmp/cmpdelay/ml_final_ss_cold` |
| model_linearity, missing_codes    | ss_cold |           | 0          | 0          | `/tmp/cmpdelay/ml_final_ss_cold` |
| model_linearity, delay_ns         | ff_hot  |           | 153.75     |            | `/tmp/cmpdelay/ml_final_ff_hot` |
| model_linearity, dnl_lsb          | ff_hot  |           | 0.0645     | 0.5        | `/tmp/cmpdelay/ml_final_ff_hot` |
| model_linearity, missing_codes    | ff_hot  |           | 0          | 0          | `/tmp/cmpdelay/ml_final_ff_hot` |
| comparator_noise, noise_mv        | tt      | 0.1529    | 0.1528     | 0.25       | `/tmp/cmpdelay/noise_tt`        |
| comparator_noise, noise_mv        | ss_cold | 0.1514    | 0.1513     | 0.25       | `/tmp/cmpdelay/noise_ss_cold`   |
| comparator_noise, noise_mv        | ff_hot  | 0.1565    | 0.1564     | 0.25       | `/tmp/cmpdelay/noise_ff_hot`    |
| adc_convert, code_error           | tt      |           | 1          | 8          | `/tmp/cmpdelay/convert_tt`      |
| adc_convert, step_difference      | tt      |           | 0          | 3          | `/tmp/cmpdelay/convert_tt`      |
| adc_convert, power_uw             | tt      |           | 31.06      | 80         | `/tmp/cmpdelay/convert_tt`      |
| model_agreement, code_error       | tt      |           | 1          | 2          | `/tmp/cmpdelay/agreement_tt`    |

The first cut's model figures are from `/tmp/cmpdelay/ml_before_tt`. Its noise figures are those
of section 6, which were run with the bias as a schematic. The first cut was not run through
`model_linearity` at ss_cold or ff_hot, nor through `adc_convert` or `model_agreement`.

The range row on the extracted comparator and on its schematic was run as in section 4, into
`/tmp/cmpdelay/range_{ext,sch}_CORNER`. The first cut's extracted figures are from
`/tmp/cmpdelay/base_ext_CORNER`. The schematic column holds XM17 at w = 0.42 um.

| Corner  | trip_ref_mv first cut, extracted | trip_ref_mv extracted | trip_ref_mv schematic | top_v extracted (V) | top_v schematic (V) | CPU extracted (s) | CPU schematic (s) |
|---------|-------:|-------:|-------:|----:|----:|------:|------:|
| tt      | 1.7561 | 1.4443 | 1.0342 | 1   | 1   | 19.89 | 15.77 |
| ss_cold | 1.7624 | 1.4555 | 1.0352 | 1   | 1   | 19.43 | 15.36 |
| ff_hot  | 1.6893 | 1.3709 | 0.9803 | 1   | 1   | 20.61 | 14.71 |

The tail fault still moves the noise. On a copy patched with
`tests/faults/comparator_tail_off.patch` and rebuilt with `make -B gds`, the extracted
comparator matches its schematic, and `comparator_noise` at tt reads 0.5133 mV
(`/tmp/cmpdelay/noise_tail_tt`).

The model's DNL is still 0.003 LSB over its limit at tt. The linearity levels rise in eighths of
a count, so code 1 holds a whole number of levels and the DNL falls in steps. At tt code 1 holds
four levels (dnl_lsb 0.5028) and needs a fifth. The tt model was rerun on its first 40 levels
with only `delay_ns` changed (`/tmp/cmpdelay/whatif`). Code 1 holds five levels at 155.5 ns or
less and four at 156 ns or more. The delay must therefore come down by about 9 ns more at tt.
The trip on the extracted comparator is still 0.41 mV later than on its schematic, or about
46 ns. On the tt netlist of this cut, removing the wiring capacitance of one net at a time gave
the trip reductions listed below (`/tmp/cmpdelay/exp`, 0.5 V level alone).

| Net removed      | Wiring (fF) | Trip reduction (mV) |
|------------------|------------:|--------------------:|
| O1               | 2.37        | 0.28                |
| O1 to A alone    | 0.36        | 0.07                |
| O2               | 9.99        | 0.11                |
| F1 and F2        | 79.9        | 0.08                |
| A, except to O1  | 4.59        | 0.00                |

O1 now carries little more than the wiring that its four devices need. The load and the
cascodes sit in separate wells, so the cascode drain stub crosses two tap rings and the channel
between them, and the O1 contact sits in the middle of the ABBA strip, 5.6 um from XM17's gate.
The next steps are O2's 9.99 fF, most of it the spine and the track under the sinks that reach
the gain-stage sinks in the bottom sink row, and the shorter O1 bar that would follow from a
load strip split about XM17 and XM28.

## 8. Gain stage at four units

The second cut left code 1 one input step short at tt: with the model's delay alone changed,
code 1 takes its fifth step at 155.5 ns or less. The gain stage's sink is therefore four units
(XM18a to XM18d, 4/3 of IB) in place of three, so that O2 falls sooner, and the bottom sink row
holds four O units and two I units. XM17 at w = 0.42 um still pulls O2 up against them. The
block is 110.69 um x 116.15 um, `comparator.area_um2` is 12,856 um2 and `comparator.wiring_fF`
is 416.5 fF, and `signoff run signoff/comparator.toml -j 2` ends in SIGNOFF PASS with
`comparator_range_drawn` at 1 V at every corner. The tail fault patch and the replica strap
fault patch apply unchanged. Every run below used `signoff/adc.toml` with `--samples 0`.

| Figure                        | tt      | ss_cold | ff_hot  | Limit | Run folder                     |
|-------------------------------|--------:|--------:|--------:|-------|--------------------------------|
| model_linearity, delay_ns     | 153.86  | 147.74  | 143.52  |       | `/tmp/cmpdelay/ml_o4_tt`, `/tmp/cmpdelay/ml_o4_c` |
| model_linearity, dnl_lsb      | 0.3786  | 0.3516  | 0.0645  | 0.5   | the same                       |
| model_linearity, missing_codes| 0       | 0       | 0       | 0     | the same                       |
| comparator_noise, noise_mv    |         | 0.1513  | 0.1564  | 0.25  | `/tmp/cmpdelay/ml_o4_c`        |

The fourth unit adds a third of IB_COMP, about 0.33 uA or 0.6 uW at tt, to the comparator.

## 9. Coupling between the inputs

INN is the held input (HOLD, with 8 pF of C_H) and INP carries the ramp, which moves by about
0.8 V during a conversion. On the tree of section 8 the extraction held 1.96 fF between INP and
INN, enough to move HOLD by about 0.2 mV, and `th_droop.droop_counts` read 0.247 at tt against
0.010 with the schematic comparator. Two places held nearly all of it. The VSS spine ended at
its last track, so the INP and INN met3 spines ran side by side for 39 um above it at a 2 um
pitch, with nothing between. In the input pair, the stubs of the inner (INN) gates rose beside
those of the outer (INP) gates at 0.38 um spacing, and both INN stubs crossed under the INP
track. The changes, and the INP to INN capacitance that `signoff extract signoff/comparator.toml
comparator` gave after each, are listed below.

| Change                                                                  | INP to INN (fF) |
|-------------------------------------------------------------------------|----------------:|
| none (section 8)                                                        | 1.96            |
| VSS spine carried on to the top edge, between the INP and INN spines     | 0.52            |
| INN gates joined on met1 at their contacts, one stub over the F2 drain   | 0.39            |
| a VSS stub on each side of that stub, from the VSS track down to the pair | 0.22            |

The pair keeps its ABBA order and end dummies, and no wire on O1, A or O2 moved. The VSS track
in the channel above the pair now carries the two shield stubs, so it is placed between the INP
and INN tracks there as well. The block stays 110.69 um x 116.15 um, `comparator.area_um2` stays
12,856 um2, and `comparator.wiring_fF` rises from 416.5 fF to 420.8 fF, most of it INP and INN
to VSS.

The sign-off of the new layout (commit c1fa857) was run with

```
/usr/bin/time -f "%U %e" signoff run signoff/comparator.toml -j 4
```

and ended in SIGNOFF PASS in 67.5 CPU-seconds (24.1 s of wall time), with drc, lvs and pex
passing, `comparator_range_drawn` at 1 V at every corner and `comparator_replica_strap_open`
caught by lvs. The lock check was not applicable, because that tree had no `../shared/lock`
beside it.

Every bench below used `signoff/adc.toml` with `--samples 0`, so every block is extracted. The
earlier figures were run on an export of commit 866c4c4 (the tree of section 8) into
`/tmp/cmpinputs/*_before_*`, the later ones on the new layout into `/tmp/cmpinputs/*_after_*`.
CPU and wall seconds are those of `/usr/bin/time -f "%U %e"` around each `signoff sim`.

| Bench, figure                      | Corner           | Before  | After   | Limit | Run folder (after)                 |
|------------------------------------|------------------|--------:|--------:|-------|------------------------------------|
| th_droop, droop_counts             | tt               | 0.2473  | 0.0701  | 0.5   | `/tmp/cmpinputs/droop_after_tt`     |
| th_droop, droop_counts             | tt, 70 C, 1.7 V  | 0.2472  | 0.0699  | 0.5   | `/tmp/cmpinputs/droop_after_tt`     |
| th_droop, droop_counts             | ss_cold          | 0.2192  | 0.0598  | 0.5   | `/tmp/cmpinputs/droop_after_ss_cold` |
| th_droop, droop_counts             | ss_cold, 70 C, 1.7 V | 0.2213 | 0.0618 | 0.5 | `/tmp/cmpinputs/droop_after_ss_cold` |
| th_droop, droop_counts             | ff_hot           | 0.2808  | 0.0828  | 0.5   | `/tmp/cmpinputs/droop_after_ff_hot`  |
| th_droop, droop_counts             | ff_hot, 70 C, 1.7 V | 0.2781 | 0.0801 | 0.5  | `/tmp/cmpinputs/droop_after_ff_hot`  |
| comparator_range, top_v (V)        | tt               | 1       | 1       | 0.9   | `/tmp/cmpinputs/comparator_range_after_tt` |
| comparator_range, trip_ref_mv      | tt               | 1.3650  | 1.3649  |       | `/tmp/cmpinputs/comparator_range_after_tt` |
| comparator_noise, noise_mv         | tt               | 0.1528  | 0.1528  | 0.25  | `/tmp/cmpinputs/comparator_noise_after_tt` |
| model_linearity, delay_ns          | tt               | 153.86  | 153.73  |       | `/tmp/cmpinputs/ml_after_tt`        |
| model_linearity, dnl_lsb           | tt               | 0.3786  | 0.3787  | 0.5   | `/tmp/cmpinputs/ml_after_tt`        |
| model_linearity, missing_codes     | tt               | 0       | 0       | 0     | `/tmp/cmpinputs/ml_after_tt`        |

The held input still moves more than with the schematic comparator (0.070 against 0.010 count
at tt). The 0.22 fF left between INP and INN accounts for about 0.025 count of it. The largest
remaining couplings of INN to nets that move during a conversion sit in the pair strip itself,
0.30 fF to TAIL and 0.23 fF to F2, matched on the INP side by 0.34 fF to TAIL and 0.21 fF to F1.
Their share of the droop was not measured.

Both planted faults still apply. `tests/faults/comparator_replica_strap_open.patch` applies
unchanged, and the layout hunk of `tests/faults/comparator_tail_off.patch` moves from line 244 to
line 266. On a copy patched with the tail fault and rebuilt with `make -B gds`
(`/tmp/cmpinputs/patchtest`), `signoff extract signoff/comparator.toml comparator` still matches
and `comparator_noise` at tt reads 0.5132 mV against 0.1528 mV clean
(`/tmp/cmpinputs/noise_tail_tt`).

The CPU and wall seconds of each bench run are given below. The `th_droop` runs simulate two
corners at once, so their CPU time exceeds their wall time. The first `th_droop` runs of the new
layout at ss_cold and ff_hot were not timed, and the tt run was repeated for its time
(`/tmp/cmpinputs/droop_after2_tt`, same figures).

| Bench             | Corner  | CPU before (s) | Wall before (s) | CPU after (s) | Wall after (s) |
|-------------------|---------|---------------:|----------------:|--------------:|---------------:|
| th_droop          | tt      | 28.77          | 18.89           | 24.31         | 15.96          |
| th_droop          | ss_cold | 27.13          | 16.92           |               |                |
| th_droop          | ff_hot  | 25.34          | 15.75           |               |                |
| comparator_range  | tt      | 25.91          | 26.54           | 26.07         | 26.59          |
| comparator_noise  | tt      | 17.72          | 18.35           | 14.79         | 15.52          |
| model_linearity   | tt      | 190.92         | 192.37          | 197.69        | 199.35         |

The `model_linearity` times are those of `/tmp/cmpinputs/model_linearity_before_tt` and of a
repeat of the later run (`/tmp/cmpinputs/ml_after2_tt`), both with the figures of the table
above.

In the clean-clone CI run of commit fdee952, which holds this layout, `model_linearity` read a
delay of 153.73, 153.04 and 148.86 ns and a DNL of 0.379, 0.481 and 0.065 LSB at tt, ss_cold
and ff_hot, with no missing code, and `th_droop` read 0.083 count at worst (ff_hot). Against
section 8 the delay rose by 5.3 ns at ss_cold and 5.3 ns at ff_hot, though not at tt, and the
ss_cold DNL went from 0.352 to 0.481 LSB, one input step more, inside its 0.5 LSB. The cause of
the rise at those two corners was not looked into.

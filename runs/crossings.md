# Process and supply crossings

## 1. Run

Each block's shortest testbench was run once at five crossings of the specification's
ranges (1.7 V to 1.9 V, 0 C to 70 C), outside CI, with the reference at 1.2 V. The
crossings are defined in `runs/crossings/crossings.toml`, which includes
`signoff/adc.toml` and adds them as corners. They are listed in the table below.

| Crossing      | Process | Supply | Temperature | res and cap | Case                            |
|---------------|---------|-------:|------------:|-------------|---------------------------------|
| ff_hot_1v7    | ff      | 1.7 V  | 70 C        | low         | fast, hot, low supply           |
| ss_cold_lowrc | ss      | 1.7 V  | 0 C         | low         | slow transistors, fast passives |
| ff_hot_highrc | ff      | 1.9 V  | 70 C        | high        | fast transistors, slow passives |
| ss_hot_1v7    | ss      | 1.7 V  | 70 C        | high        | slow, hot, low supply           |
| ff_cold_1v9   | ff      | 1.9 V  | 0 C         | low         | fast, cold, high supply         |

The run was `make crossings` on 2026-12-25, from 14:53 to 15:02 UTC on 2 cores, which
runs

```
signoff sim runs/crossings/crossings.toml bias_startup wakeup vi_loop ramp_inl th_droop \
    comparator_range comparator_noise \
    --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 \
    --samples 0 -j 2 --out build/crossings
```

The work tree stood at commit 9db2d74, and `git status --short spice/ benches/` read as
follows.

```
 M benches/ramp_inl.sp
 M spice/ramp_gen.spice
```

The two changes are the wider reset switch of the ramp generator (XMR at w = 1.68 um, its
dummies at w = 0.84 um, l = 1 um) and the restart case of the `ramp_inl` testbench, as
described in `runs/ramp_restart.md`. The testbench was later committed unchanged in
60da782. The ramp generator netlist of this run still holds the estimated wire loads,
which 60da782 removes. `signoff/adc.toml` already held the project row `ramp_restart`,
also committed in 60da782. The run ended with a non-zero exit status, because the
`th_droop` run at ff_hot_1v7 was voided (section 3.1).

Every figure below comes from the schematic. `signoff/adc.toml` had no layout key for
`ramp_gen` when the configuration was read, so the ramp generator was simulated from
`spice/ramp_gen.spice` like the other blocks. The key was added during the run (commit
60da782) and was not seen by it.

## 2. Results

The tables below give each figure at each crossing. Under every judged figure, the
margin is the distance to the limit as a share of the limit, negative for a miss. The last
column gives the figures of the whole sign-off run in the README's results table (tt,
ss_cold and ff_hot) as the worst value with its corner and the range.

### 2.1 Bias

The bias figures come from `bias_startup`.

| Figure          | Limit      | ff_hot_1v7 | ss_cold_lowrc | ff_hot_highrc | ss_hot_1v7 | ff_cold_1v9 | tt, ss_cold, ff_hot          |
|-----------------|------------|-----------:|--------------:|--------------:|-----------:|------------:|------------------------------|
| start_us        | at most 20 |      2.435 |         2.604 |         2.391 |      2.672 |       2.476 | 2.975 (ss_cold), 2.29 to 2.97 |
| margin (%)      |            |       87.8 |          87.0 |          88.0 |       86.6 |        87.6 |                              |
| ib_ramp_ua      | none       |      1.258 |         1.159 |         0.913 |      0.977 |       1.081 |                              |
| ib_comp_ua      | none       |      1.258 |         1.159 |         0.913 |      0.977 |       1.081 |                              |

### 2.2 Ramp generator

The ramp generator figures come from `wakeup`, `vi_loop` and `ramp_inl`. The README's
ramp figures predate the wider reset switch. With it, `runs/ramp_restart.md` gives
high_count 899.05, 939.12 and 844.05 and inl_mv 0.105, 0.099 and 0.146 mV at tt,
ss_cold and ff_hot.

| Figure           | Limit         | ff_hot_1v7 | ss_cold_lowrc | ff_hot_highrc | ss_hot_1v7 | ff_cold_1v9 | tt, ss_cold, ff_hot             |
|------------------|---------------|-----------:|--------------:|--------------:|-----------:|------------:|---------------------------------|
| settle_us        | at most 20    |      2.378 |         6.151 |         3.265 |      4.689 |       2.565 | 8.52 (ss_cold), 2.45 to 8.52    |
| margin (%)       |               |       88.1 |          69.2 |          83.7 |       76.6 |        87.2 |                                 |
| final_na         | none          |     170.21 |        176.86 |        189.19 |     192.76 |      171.89 |                                 |
| phase_margin_deg | at least 60   |      84.30 |         85.40 |         95.32 |      93.97 |       87.20 | 84.73 (ff_hot), 84.73 to 96.57  |
| margin (%)       |               |       40.5 |          42.3 |          58.9 |       56.6 |        45.3 |                                 |
| ugf_khz          | none          |      964.2 |        1057.2 |         796.8 |      795.0 |      1056.8 |                                 |
| dc_gain_db       | none          |      77.00 |         76.85 |         74.32 |      74.17 |       77.97 |                                 |
| diode_v          | none          |      1.306 |         1.022 |         1.513 |      1.152 |       1.383 |                                 |
| follower_vds_v   | none          |      0.506 |         0.222 |         0.713 |      0.352 |       0.583 |                                 |
| oa_v             | none          |      1.291 |         1.392 |         1.285 |      1.334 |       1.343 |                                 |
| s_v              | none          |     0.7998 |        0.7997 |        0.8000 |     0.8000 |      0.7997 |                                 |
| inl_mv           | at most 0.8   |      0.143 |         0.120 |         0.103 |      0.087 |       0.121 | 0.148 (ff_hot), 0.097 to 0.148  |
| margin (%)       |               |       82.2 |          85.0 |          87.1 |       89.1 |        84.8 |                                 |
| high_count       | at most 1023  |     842.05 |        811.06 |        966.04 |     948.10 |      835.03 | 937.07 (ss_cold), 842.06 to 937.07 |
| margin (%)       |               |       17.7 |          20.7 |           5.6 |        7.3 |        18.4 |                                 |
| restart_counts   | at most 0.25  |    0.00023 |       0.00021 |       0.00039 |    0.00122 |     0.00005 | not in the table                |
| margin (%)       |               |       99.9 |          99.9 |          99.8 |       99.5 |      > 99.9 |                                 |
| restart_mv       | none          |   -0.00022 |       0.00020 |      -0.00032 |    0.00103 |     0.00005 |                                 |
| start_mv         | none          |      0.527 |         0.459 |         0.518 |      0.671 |       0.348 |                                 |
| slope_mv_per_us  | none          |      9.492 |         9.861 |         8.267 |      8.418 |       9.582 |                                 |

### 2.3 Track-and-hold

The track-and-hold figures come from `th_droop`. At ff_hot_1v7 the testbench stopped in
its second pass with "th_droop: no trip", so signoff voided the run and judged neither
row there. The figures of the first pass at ff_hot_1v7 are taken from its log and are
given in parentheses.

| Figure                    | Limit       | ff_hot_1v7 | ss_cold_lowrc | ff_hot_highrc | ss_hot_1v7 | ff_cold_1v9 | tt, ss_cold, ff_hot              |
|---------------------------|-------------|-----------:|--------------:|--------------:|-----------:|------------:|----------------------------------|
| droop_counts              | at most 0.5 |   no trip  |        0.0093 |        0.0972 |     0.6156 |      0.0099 | 0.1206 (ff_hot), 0.0068 to 0.1206 |
| margin (%)                |             |    miss    |          98.1 |          80.6 |      -23.1 |        98.0 |                                  |
| acquisition_counts        | at most 0.5 |       (0)  |        0.0428 |        0      |     0.0007 |      0      | 0.1886 (ss_cold), 0 to 0.1886    |
| margin (%)                |             |  not judged |         91.4 |         100.0 |       99.9 |       100.0 |                                  |
| acquisition_signed_counts | none        |       (0)  |       -0.0428 |        0      |    -0.0007 |      0      |                                  |
| pedestal_mv               | none        |   (0.4316) |       -0.0070 |        0.2647 |     0.1228 |      0.1158 |                                  |
| droop_down_counts         | none        |  (-0.0069) |        0.0065 |       -0.0053 |     0.0052 |      0.0096 |                                  |
| droop_up_counts           | none        |   no trip  |        0.0093 |        0.0972 |     0.6156 |      0.0099 |                                  |
| after_counts              | none        |   no trip  |        0.0007 |        0.0017 |     0.0067 |      0.0008 |                                  |
| trip_down_mv              | none        |   (0.982)  |         0.915 |         1.288 |      1.109 |       1.080 |                                  |
| trip_up_mv                | none        |   no trip  |         0.921 |         1.283 |      1.111 |       1.080 |                                  |
| hold_us                   | none        |   (102.48) |        102.41 |        102.51 |     102.53 |      102.45 |                                  |

### 2.4 Comparator

The comparator figures come from `comparator_range` and `comparator_noise`. The range
testbench tries held levels up to 1.0 V, so top_v cannot read above 1.0 V.

| Figure          | Limit        | ff_hot_1v7 | ss_cold_lowrc | ff_hot_highrc | ss_hot_1v7 | ff_cold_1v9 | tt, ss_cold, ff_hot              |
|-----------------|--------------|-----------:|--------------:|--------------:|-----------:|------------:|----------------------------------|
| top_v           | at least 0.9 |        1.0 |           1.0 |           1.0 |        1.0 |         1.0 | 1.0 at every corner              |
| margin (%)      |              |       11.1 |          11.1 |          11.1 |       11.1 |        11.1 |                                  |
| bottom_v        | at most 0.1  |        0   |           0   |           0   |        0   |         0   | 0 at every corner                |
| margin (%)      |              |      100.0 |         100.0 |         100.0 |      100.0 |       100.0 |                                  |
| trip_ref_mv     | none         |      1.061 |         0.979 |         1.378 |      1.191 |       1.150 |                                  |
| trip_spread_mv  | none         |      0.184 |         0.030 |         0.044 |      0.023 |       0.058 |                                  |
| noise_mv        | at most 0.25 |      0.149 |         0.121 |         0.170 |      0.159 |       0.128 | 0.146 (ff_hot), 0.142 to 0.146   |
| margin (%)      |              |       40.6 |          51.7 |          31.9 |       36.3 |        48.9 |                                  |
| noise_total_mv  | none         |      0.151 |         0.123 |         0.174 |      0.162 |       0.130 |                                  |
| density_1k_nv   | none         |      348.0 |         327.2 |         349.7 |      338.3 |       332.6 |                                  |
| trip_offset_mv  | none         |      0     |         0     |         0     |      0     |       0     |                                  |

## 3. Misses and near misses

Two cases miss a row, both in the track-and-hold, and both come from the same leakage
path. Apart from the comparator's top_v, which the testbench caps at 1.0 V, the ramp's
high end point count is the only figure with less than 20 % margin.

### 3.1 th_droop at ff_hot_1v7: no trip

In the second pass of `th_droop`, the input steps from 0.9 V to 1.7 V after the hold edge,
and the comparator never tripped before the run ended at 106 us. The row
`th_droop.droop_counts` (at most 0.5 counts) therefore has no value, and the run printed
"th_droop: no trip" and was voided. The testbench was run again at this crossing in a
scratch copy of the tree, with the same circuit and a `wrdata` of HOLD added. HOLD rose at
a steady 0.32 mV/us, from 0.9004 V at the hold edge to 0.9336 V at 105.9 us (37 counts),
while the ramp on the other input reached only 0.912 V. About 3 nA flows into the 9.4 pF
on HOLD.

The leak is the PMOS half of the transmission gate, XM4 (pfet_01v8_lvt, w = 4 um,
l = 1 um). In hold its gate sits on VDD, and with VIN driven to 1.7 V at a 1.7 V supply,
its source is also at VDD, so it is held off with a gate-source voltage of zero while
0.8 V lies across it. The low threshold that lets it carry 0.9 V at ss_cold gives it
about 3 nA of subthreshold current at fast, 70 C and 1.7 V. At ff_hot the same step leaves VIN 0.2 V
below VDD, which is why the locked corners show only 0.12 counts. Note that the up pass
drives VIN 0.8 V above the 0.9 V end of the input range. Inside the range, the PMOS half
is held off by at least 0.8 V, and the down pass shows 0.007 counts at this crossing.

A T-switch is proposed for the PMOS half. XM4 is replaced by two pfet_01v8_lvt in series,
w = 4 um, l = 0.5 um each (VIN to MID and MID to HOLD, both gated by TRACKB), and MID is
clamped to VSS in hold by an nfet_01v8 of w = 0.42 um, l = 0.5 um. The clamp is driven
from TRACKB through two inverters (nfet_01v8 w = 0.42 um, pfet_01v8 w = 0.84 um, both
l = 1 um), so that it closes only after the HOLD-side device is off. The HOLD-side device
then sees at least 0.8 V of turn-off, and the VIN-side device leaks into the clamp. In the
scratch copy, with only `spice/track_hold.spice` changed, the schematic gave the figures
below (`signoff sim runs/crossings/crossings.toml th_droop --corner C --samples 0`,
2026-12-25).

| Corner     | droop_counts | acquisition_counts | pedestal_mv |
|------------|-------------:|-------------------:|------------:|
| ff_hot_1v7 |       0.0101 |             0      |       0.532 |
| ss_hot_1v7 |       0.0058 |             0.0003 |       0.162 |
| ff_hot     |       0.0123 |             0      |       0.417 |
| ss_cold    |  bench error |             0.0513 |       0.016 |

At ss_cold the testbench itself stopped with `RHS "worst_after" invalid`. With the
T-switch HOLD no longer sees VIN, so both passes give the same droop (0.00448 counts), and
`worst_after`, which is set only in the pass that raises `worst`, is not found after the
second transient. `benches/th_droop.sp` must pick the worse pass in a way that does not
depend on which pass sets it before the T-switch can be adopted.

### 3.2 th_droop at ss_hot_1v7: 0.616 counts

At ss_hot_1v7 the up pass gave 0.6156 counts against the limit of 0.5 counts (margin
-23 %), and the down pass 0.0052 counts. HOLD rose by 0.55 mV over the 102.5 us hold, about
50 pA into HOLD. The cause is the leakage of XM4 described in 3.1, smaller here because
the transistors are slow, and the same T-switch gave 0.0058 counts in the scratch copy.

### 3.3 High end point count near the limit

The high end point count has less than 20 % margin at four crossings, and least at
ff_hot_highrc (966.04 counts, 5.6 %) and ss_hot_1v7 (948.10 counts, 7.3 %). The typical
count of 896 already leaves only 12 % by design, so the figure to watch is the distance to
1023 counts. The slope is VSPAN (f C_S + 1/R_VI) / (8 C_R). The switched-capacitor share
cancels the MIM corner, but the resistor's share, about 30 % of the current, follows
R_VI C_R, and both rise with the high passives. The count also rises by about 9 counts
from 0 C to 70 C (939.12 at ss_cold against 948.10 at ss_hot_1v7, and 835.03 at
ff_cold_1v9 against 844.05 at ff_hot). At like passives and temperature the fast
transistors give 2 to 3 % more counts than the slow ones (966.04 against 948.10 at high
passives, 835.03 against 811.06 at low passives), while the supply moves the count by only
2 counts (842.05 at 1.7 V against 844.05 at 1.9 V, ff_hot). The difference is in the ramp
current and not in C_R. The settled current of `wakeup` (final_na) is 1.9 % lower at
ff_hot_highrc than at ss_hot_1v7 and 2.8 % lower at ff_cold_1v9 than at ss_cold_lowrc,
while the current over the slope gives the same C_R at like passives (22.9 pF high,
17.9 pF low). The op-amp holds S within 0.3 mV of 0.8 V at every crossing, so the
transistor part lies in the 8:1 mirror or in the leg's charge per cycle. This run does not
separate the two.

The 40-sample mismatch set at ss_cold spread up to 37 counts above its nominal count
(937.07 to 974.07 in the README). The same spread on 966.04 counts would give about
1003 counts, 20 counts inside the limit, but no mismatch row runs at this crossing, and
none can (section 4).

The top of the comparator range reads 11 % inside its limit at every crossing, because the
testbench tries no level above 1.0 V. This is a testbench ceiling and not a near miss.

## 4. Reach of a project row

A project row with `corners` and `at` runs a figure at the supply and temperature given in
`at`, at each listed locked corner. The table below shows which cases such a row can
reach.

| Case                     | Reached by                                   | Row                                   |
|--------------------------|----------------------------------------------|---------------------------------------|
| th_droop at ff_hot_1v7   | ff_hot with vdd = 1.7                        | corners = ["ff_hot"], at = {vdd = 1.7} |
| th_droop at ss_hot_1v7   | ss_cold with temp = 70                       | corners = ["ss_cold"], at = {temp = 70} |
| high_count at ff_hot_highrc | no row, because no locked corner has fast transistors with high passives | none |

Both misses are reached by one row on `th_droop.droop_counts` (at most 0.5) with
`corners = ["ss_cold", "ff_hot"]` and `at = {vdd = 1.7, temp = 70}`, which gives exactly
ss_hot_1v7 and ff_hot_1v7 and adds two `th_droop` runs of about 25 s each. The passive
crossings ss_cold_lowrc and ff_hot_highrc cannot be reached by any row, since `at` moves
supply and temperature but not the res and cap corner.

## 5. Repairs

The PMOS half of the track-and-hold is now the T-switch of section 3.1 (XM4A and XM4B,
pfet_01v8_lvt w = 4 um, l = 0.5 um, with the clamp XM5 and its delay inverters XM6 to XM9).
The worse pass of `th_droop` is now kept in vectors made before the loop, so a tie between
the passes no longer stops the testbench. The project row `th_droop_low_supply_hot` in
`signoff/adc.toml` runs `th_droop` at ss_cold and ff_hot with `at = {vdd = 1.7, temp = 70}`,
which are the crossings ss_hot_1v7 and ff_hot_1v7, in every sign-off run.

The figures below come from `signoff sim signoff/adc.toml th_droop --samples 0` on the
schematic, 2026-12-25, after both changes.

| Corner                     | droop_counts | acquisition_counts | pedestal_mv |
|----------------------------|-------------:|-------------------:|------------:|
| tt                         |       0.0081 |             0      |       0.160 |
| ss_cold                    |       0.0045 |             0.0513 |       0.016 |
| ff_hot                     |       0.0123 |             0      |       0.417 |
| ss_cold, 1.7 V, 70 C       |       0.0058 |             0.0003 |       0.162 |
| ff_hot, 1.7 V, 70 C        |       0.0101 |             0      |       0.532 |

The near miss of section 3.3 is left as it is. The high end point count at ff_hot_highrc
is met with 57 counts of margin, and the passive crossings cannot be run by a row.

## 6. Rerun after the power cut

The ramp generator's leg and output stage, the bias core, the ladder and the comparator were
changed to bring the macro's power down (`runs/ramp_gen_leg.md`,
`runs/ramp_gen_output_stage.md`, `runs/bias_ladder_power.md`, `runs/comparator_power.md`),
and every testbench of section 1 was run again at the five crossings on 2026-12-26 in two
runs, as

```
signoff sim runs/crossings/crossings.toml bias_startup wakeup vi_loop ramp_inl \
    --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0 -j 4 --out /tmp/pwr/cross1
signoff sim runs/crossings/crossings.toml th_droop comparator_range comparator_noise \
    --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0 -j 3 --out /tmp/pwr/cross2
```

The first ran on the tree of commit 72da375, with the new ramp generator, bias and ladder and
the former comparator, which is only the ramp's load in those testbenches. The second ran on
the tree of commit 09d092e, with the new comparator. The ramp generator is simulated from its
extracted layout (Magic, capacitance only) and the other blocks from their schematics. The
table below gives each figure with its limit, or with the margin held for the design where
that is tighter.

| Figure                                    | Limit        | ff_hot_1v7 | ss_cold_lowrc | ff_hot_highrc | ss_hot_1v7 | ff_cold_1v9 |
|-------------------------------------------|--------------|-----------:|--------------:|--------------:|-----------:|------------:|
| bias_startup.start_us                     | at most 20   |      3.451 |         3.726 |         3.620 |      3.970 |       3.419 |
| bias_startup.ib_ramp_ua                   |              |      1.254 |         1.169 |         0.908 |      0.977 |       1.082 |
| wakeup.settle_us                          | at most 12   |      3.478 |         5.568 |         3.505 |      4.136 |       3.440 |
| vi_loop.phase_margin_deg                  | at least 60  |      83.58 |         84.20 |         95.21 |      93.36 |       86.30 |
| ramp_inl.inl_mv                           | at most 0.4  |      0.212 |         0.268 |         0.276 |      0.269 |       0.286 |
| ramp_inl.high_count                       | at most 1023 |     835.05 |        805.09 |        950.04 |     933.07 |      827.06 |
| ramp_inl.restart_counts                   | at most 0.25 |    0.00019 |       0.00001 |       0.00210 |    0.00210 |     0.00004 |
| th_droop.droop_counts                     | at most 0.5  |     0.0094 |        0.0052 |        0.0072 |     0.0043 |      0.0085 |
| th_droop.acquisition_counts               | at most 0.5  |     0      |        0.0084 |        0      |     0.0003 |      0      |
| comparator_range.top_v                    | at least 0.9 |      1     |         1     |         1     |      1     |       1     |
| comparator_range.bottom_v                 | at most 0.1  |      0     |         0     |         0     |      0     |       0     |
| comparator_noise.noise_mv                 | at most 0.2  |      0.157 |         0.125 |         0.180 |      0.165 |       0.135 |

Every figure is met at every crossing. The comparator noise at ff_hot_highrc rose from
0.170 mV to 0.180 mV with the comparator's lower current, and stays under the 0.2 mV held
for the design. The bias start-up takes about 1 us longer than before at every crossing,
because the quarter-current core charges its gates more slowly. The high end point count at
ff_hot_highrc is 950.04, 73 counts inside the limit.

# Comparator supply current

## 1. Design

The comparator (`spice/comparator.spice`) takes IB_COMP from the bias block into three diode
units, so every nfet unit of the block carries a third of IB_COMP (about 0.32 uA at tt). One
nfet unit sets the VBP branch, and the pfet units mirrored from it set the VCN branch (one unit)
and the tail (15 units). Nine nfet units sink each side of the fold, and one more biases the gain
stage. The nfet unit is w = 0.67 um, l = 8 um, so its current density, and with it the sink
drain headroom, is that of the earlier w = 2 um unit at a full IB_COMP. R1 is three times as long
(l = 950 um) for the VCN branch's third, and its wire load estimate grows with it to 60 fF.

The table below gives each branch in units of IB_COMP before (commit 9c52024) and after (commit
d4e5477).

| Branch                        | Before (IB_COMP) | After (IB_COMP) |
|-------------------------------|-----------------:|----------------:|
| VBP                           |                1 |             1/3 |
| VCN through R1                |                1 |             1/3 |
| Tail                          |                6 |               5 |
| Folding sinks, both sides     |                8 |               6 |
| Gain stage                    |                1 |             1/3 |
| Supply with the fold balanced |               11 |               7 |

The supply depends on the state of the fold. With the ramp below the held input, which is the
state of most of a conversion, one load branch is cut off and the other is starved, so the draw is
the tail plus the three bias branches. Only with both inputs near balance do the load branches add
the sinks' excess over the tail. The cut of the tail and of the bias branches therefore shows in
the converter's power, while the cut of the folding excess shows mainly near the trip point.

## 2. Supply current

The converter's figure is the comparator's share of the continuous-mode power in `macro_power`
(the sense source `i(v.xadc.vs_cmp)` times VDD, over the window of `adc_convert`), divided by
1.8 V. Both runs were made at tt on the schematic of the comparator and the extracted ramp
generator.

```
signoff sim signoff/adc.toml macro_power --corner tt --samples 0 --out OUT
```

The results are given in the table below.

| Figure                              | Before  | After   | Run folder (before, after)                          |
|-------------------------------------|--------:|--------:|-----------------------------------------------------|
| `continuous_comparator_uw` (uW)     |  17.185 |  11.167 | `/tmp/hcmp/base_mp`, `build/sim/final_power`        |
| Comparator supply current (uA)      |    9.55 |    6.20 |                                                     |
| `macro_power_uw` (uW)               |  65.431 |  59.452 |                                                     |
| `auto_comparator_nj` (nJ)           |   1.052 |   0.683 |                                                     |
| `sleep_comparator_uw` (uW)          | 0.00008 | 0.00012 |                                                     |
| `auto_code` at 0.5 V                |     450 |     451 |                                                     |

The branch currents come from the deck `runs/comparator_supply.sp` (bias block and comparator, the
comparator on its own supply source), run through `runs/comparator_supply.toml`. It holds the ramp
input at the held level (0.5 V), 50 mV below it and 50 mV above it, and reads each state at the end
of a 20 us step.

```
signoff sim runs/comparator_supply.toml comparator_supply --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out OUT
```

The table below gives its figures on the schematic, before in `/tmp/hcmp/base_supply` and after
in `build/sim/final_supply`.

| Figure (before / after)         | tt              | ss_cold         | ff_hot          |
|---------------------------------|-----------------|-----------------|-----------------|
| Supply, ramp 50 mV below (uA)   | 9.27 / 5.97     | 7.51 / 4.93     | 12.28 / 7.74    |
| Supply, at balance (uA)         | 10.79 / 6.84    | 8.95 / 5.67     | 13.83 / 8.77    |
| Supply, ramp 50 mV above (uA)   | 9.78 / 6.53     | 8.12 / 5.42     | 12.54 / 8.36    |
| Tail (uA)                       | 5.95 / 4.96     | 4.90 / 4.09     | 7.65 / 6.39     |
| Folding current a side (uA)     | 0.92 / 0.44     | 0.78 / 0.38     | 1.16 / 0.55     |
| Sink drains (V)                 | 0.246 / 0.246   | 0.219 / 0.218   | 0.288 / 0.289   |

The tail stays above 4.5 uA at tt.

## 3. Margins

Every figure in this section comes from the schematic of the comparator (and of the bias block
and the track-and-hold). The `adc_convert` and `model_agreement` runs hold the extracted ramp
generator. The runs after the change are on commit d4e5477. The block benches were run as

```
signoff sim signoff/adc.toml comparator_noise comparator_range th_droop --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/sim/final_blocks
signoff sim runs/crossings/crossings.toml comparator_noise comparator_range --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0 -j 1 --out build/sim/final_x
```

and the same commands on commit 9c52024 wrote `/tmp/hcmp/base_noise` (noise at the three
corners), `/tmp/hcmp/base_range_droop` and `/tmp/hcmp/base_x`. The comparator's input noise
(`noise_mv`, 1 kHz to 10 MHz) is given in the table below.

| Corner         | Before (mV) | After (mV) |
|----------------|------------:|-----------:|
| tt             |       0.142 |      0.142 |
| ss_cold        |       0.142 |      0.140 |
| ff_hot         |       0.146 |      0.147 |
| ff_hot_1v7     |       0.149 |      0.150 |
| ss_cold_lowrc  |       0.121 |      0.119 |
| ff_hot_highrc  |       0.170 |      0.172 |
| ss_hot_1v7     |       0.159 |      0.158 |
| ff_cold_1v9    |       0.128 |      0.129 |

`comparator_range` gives `top_v` = 1 V and `bottom_v` = 0 V at all eight corners, before and
after. Its `trip_ref_mv` is the ramp's overshoot past the held level at the trip for a 0.5 V
input, so it is close to the trip delay times the nominal slope of 8.93 mV/us. The table below gives it.

| Corner         | Before (mV) | After (mV) | Trip delay after (ns) |
|----------------|------------:|-----------:|----------------------:|
| tt             |       1.188 |      1.513 |                   169 |
| ss_cold        |       1.186 |      1.515 |                   170 |
| ff_hot         |       1.151 |      1.468 |                   164 |
| ff_hot_1v7     |       1.061 |      1.345 |                   151 |
| ss_cold_lowrc  |       0.979 |      1.250 |                   140 |
| ff_hot_highrc  |       1.378 |      1.769 |                   198 |
| ss_hot_1v7     |       1.192 |      1.528 |                   171 |
| ff_cold_1v9    |       1.150 |      1.459 |                   163 |

The delay grows by about 36 ns at tt, a third of a count, because the gain stage pulls O2 down
with a third of its former current and the pair's transconductance falls with the tail. The
`model_agreement` bench, which measures the delay on its own block run, reads a `trip_ns` of
144.5 ns before and 182.6 ns after at tt.

The held-input figures of `th_droop` are given in the table below. The rows at 1.7 V and 70 C
are those of `th_droop_low_supply_hot`.

| Corner                  | droop_counts before | droop_counts after | acquisition_counts before | acquisition_counts after |
|-------------------------|--------------------:|-------------------:|--------------------------:|-------------------------:|
| tt                      |              0.0081 |             0.0059 |                         0 |                        0 |
| ss_cold                 |              0.0045 |             0.0030 |                    0.0513 |                   0.0513 |
| ff_hot                  |              0.0123 |             0.0086 |                         0 |                        0 |
| ss_cold, 1.7 V, 70 C    |              0.0058 |             0.0032 |                    0.0003 |                   0.0003 |
| ff_hot, 1.7 V, 70 C     |              0.0101 |             0.0111 |                         0 |                        0 |

The whole-circuit conversions of `adc_convert` are given in the table below, before in
`/tmp/hcmp/base_convert` and after in `build/sim/final_convert`.

```
signoff sim signoff/adc.toml adc_convert --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out OUT
```

| Figure (before / after)   | tt                          | ss_cold                     | ff_hot                      |
|---------------------------|-----------------------------|-----------------------------|-----------------------------|
| Codes at 150, 200, 250 mV | 56, 112, 169 / 57, 113, 169 | 58, 117, 175 / 58, 117, 176 | 53, 106, 159 / 53, 106, 159 |
| code_error                | 1 / 1                       | 7 / 8                       | 9 / 9                       |
| step_difference           | 0.995 / 0.000               | 0.954 / 0.000               | 0 / 0                       |
| code_100mv                | 0 / 0                       | 0 / 0                       | 0 / 0                       |
| offset_counts             | -0.5 / 1                    | -0.5 / -1                   | 0 / 0                       |
| power_uw                  | 52.51 / 46.49               | 43.54 / 38.87               | 66.41 / 57.98               |

The code error is bound at tt alone. At ss_cold and ff_hot it follows the ramp's slope at those
corners and is the same before and after within the count that the longer trip delay moves.

`model_agreement` at tt gives a code error of 0 before (`/tmp/hcmp/base_agreement`) and 1 after
(`build/sim/final_agreement`), against the limit of 2. After the change the whole circuit reads
57, 113, 169 and 0 and the model 57, 112, 169 and 0.
Two further whole-circuit rows were run at their binding corner: `pd_current` at ff_hot gives
0.559 nA (`build/sim/final_pd`), and `auto_convert` at tt gives an `auto_code_change` of 0
(`build/sim/final_auto`).

## 4. Planted fault

The tail fault (`tests/faults/comparator_tail_off.patch`) ties the gates of twelve of the fifteen
tail units to VDD, so a fifth of the tail is left, which is the same 1 uA that the earlier fault
left of the six-unit tail. It was applied with `patch -p1` to a copy of commit d4e5477 in
`/tmp/hcmp/fault`. The comparator noise there is 0.500 mV at tt, 0.506 mV at ss_cold and
0.498 mV at ff_hot (`/tmp/hcmp/fault_noise`), and 0.421 mV to 0.602 mV at the five crossings
(`/tmp/hcmp/fault_noise_x`), all above the limit of 0.25 mV. The earlier fault on commit 9c52024
gave 0.578 mV to 0.601 mV at the three corners (`/tmp/hcmp/basefault_noise`).

## 5. Attempts

Three circuits were simulated on the way to the one above. Each was judged with the benches of
section 3 and the supply deck of section 2.

| Attempt | Change | Supply | Outcome |
|---------|--------|--------|---------|
| 1 | IB_COMP into two diode units of the w = 2 um nfet unit. VBP, VCN and the gain stage at half a unit, tail 10 pfet units, 6 sinks a side, R1 l = 600 um | 6.49 uA at tt with the ramp below (`build/sim/a1_supply`) | Noise 0.165 mV at ff_hot and 0.190 mV at ff_hot_highrc (`build/sim/a1_noise`, `build/sim/a1_noise_x`). Within 0.2 mV by 5 % only. Not kept. |
| 2 | As attempt 1 with the nfet unit narrowed to w = 1 um | 12.03 uW from `macro_power`, 6.69 uA (`/tmp/hcmp/a2_mp`) | Noise 0.174 mV at ff_hot_highrc, range, droop and conversions held, trip delay 161 ns at tt (`build/sim/a2_*`). Over the 6.5 uA budget. Not kept. |
| 3 | IB_COMP into three diode units of a w = 0.67 um unit, tail 15 units, 9 sinks a side, R1 l = 900 um | 5.97 uA at tt with the ramp below | Sink drains at 0.233 V (tt) and 0.207 V (ss_cold), 13 mV low. R1 was lengthened to 950 um, which gives the design of section 1. The run at 950 um overwrote `build/sim/a3_supply`. |

In attempt 1 the six sinks a side at half a unit had more transconductance than the four at a
full unit. A noise breakdown at ff_hot_highrc (ngspice `.noise` with device contributions) put
67 % of the noise power in the sinks, almost all of it thermal. Narrowing the unit to keep the old
current density brought the noise back to its earlier level.

In attempt 3 the replica XM7 runs at a third of IB_COMP while each cascode carries about 0.44 uA,
so the replica's gate voltage sits lower than the cascodes' and the drains dropped by about 13 mV
with R1 simply tripled. The extra 50 um of R1 restores them.

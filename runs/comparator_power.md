# Comparator supply current

## 1. Design

The comparator (`spice/comparator.spice`) takes IB_COMP from the bias block into three diode
units, so every nfet unit of the block carries a third of IB_COMP (about 0.32 uA at tt). One
nfet unit sets the VBP branch, and the pfet units mirrored from it set the VCN branch (one unit)
and the tail (14 units). Nine nfet units sink each side of the fold, and three more bias the gain
stage. The nfet unit is w = 0.67 um, l = 8 um, so its current density, and with it the sink
drain headroom, is that of the earlier w = 2 um unit at a full IB_COMP. R1 is l = 1000 um for the
VCN branch's third, and its wire load estimate grows with it to 67 fF.

The table below gives each branch in units of IB_COMP before (commit 9c52024) and after (commit
67a02ec).

| Branch                          | Before (IB_COMP) | After (IB_COMP) |
|---------------------------------|-----------------:|----------------:|
| VBP                             |                1 |             1/3 |
| VCN through R1                  |                1 |             1/3 |
| Tail                            |                6 |            14/3 |
| Folding sinks, both sides       |                8 |               6 |
| Gain stage                      |                1 |               1 |
| Supply with the fold balanced   |               11 |           7 2/3 |
| Supply with the ramp below      |                9 |           6 1/3 |

The supply depends on the state of the fold. With the ramp below the held input, which is the
state of most of a conversion, one load branch is cut off and the other is starved, so the draw is
close to the tail plus the three bias branches. Only with both inputs near balance do the load
branches add the sinks' excess over the tail. The cut of the tail and of the VBP and VCN branches
therefore shows in the converter's power, while the cut of the folding excess shows mainly near
the trip point.

The gain stage keeps a full IB_COMP. Its sink alone pulls O2 down when the comparator trips, and
the trip delay sets the width of the first code after the ramp start, which narrows as the delay
grows. A gain stage at a third of IB_COMP put the model's DNL at 0.62 LSB at tt (section 5).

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
| `continuous_comparator_uw` (uW)     |  17.185 |  11.952 | `/tmp/hcmp/base_mp`, `build/sim/final2_power`       |
| Comparator supply current (uA)      |    9.55 |    6.64 |                                                     |
| `macro_power_uw` (uW)               |  65.431 |  60.215 |                                                     |
| `auto_comparator_nj` (nJ)           |   1.052 |   0.724 |                                                     |
| `sleep_comparator_uw` (uW)          | 0.00008 | 0.00012 |                                                     |
| `auto_code` at 0.5 V                |     450 |     450 |                                                     |

The budget of 6.5 uA (11.7 uW) is missed by 0.14 uA. The lowest current found that holds every
margin of section 3, the model's DNL included, is the one above.

The branch currents come from the deck `runs/comparator_supply.sp` (bias block and comparator, the
comparator on its own supply source), run through `runs/comparator_supply.toml`. It holds the ramp
input at the held level (0.5 V), 50 mV below it and 50 mV above it, and reads each state at the end
of a 20 us step.

```
signoff sim runs/comparator_supply.toml comparator_supply --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out OUT
```

The table below gives its figures on the schematic, before in `/tmp/hcmp/base_supply` and after
in `build/sim/final2_supply`.

| Figure (before / after)         | tt              | ss_cold         | ff_hot          |
|---------------------------------|-----------------|-----------------|-----------------|
| Supply, ramp 50 mV below (uA)   | 9.27 / 6.38     | 7.51 / 5.22     | 12.28 / 8.45    |
| Supply, at balance (uA)         | 10.79 / 7.52    | 8.95 / 6.24     | 13.83 / 9.64    |
| Supply, ramp 50 mV above (uA)   | 9.78 / 6.52     | 8.12 / 5.41     | 12.54 / 8.35    |
| Tail (uA)                       | 5.95 / 4.63     | 4.90 / 3.82     | 7.65 / 5.97     |
| Folding current a side (uA)     | 0.92 / 0.60     | 0.78 / 0.51     | 1.16 / 0.76     |
| Sink drains (V)                 | 0.246 / 0.247   | 0.219 / 0.219   | 0.288 / 0.291   |

The tail stays above 4.5 uA at tt.

## 3. Margins

Every figure in this section comes from the schematic of the comparator (and of the bias block
and the track-and-hold). The whole-circuit runs (`adc_convert`, `model_agreement`,
`model_linearity`, `pd_current`, `auto_convert`) hold the extracted ramp generator. The runs after
the change are on commit 67a02ec. The block benches were run as

```
signoff sim signoff/adc.toml comparator_noise comparator_range th_droop --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/sim/final2_blocks
signoff sim runs/crossings/crossings.toml comparator_noise comparator_range --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0 -j 1 --out build/sim/final2_x
```

and the same benches on commit 9c52024 wrote `/tmp/hcmp/base_noise` (noise at the three
corners), `/tmp/hcmp/base_range_droop` and `/tmp/hcmp/base_x`. The comparator's input noise
(`noise_mv`, 1 kHz to 10 MHz) is given in the table below.

| Corner         | Before (mV) | After (mV) |
|----------------|------------:|-----------:|
| tt             |       0.142 |      0.149 |
| ss_cold        |       0.142 |      0.147 |
| ff_hot         |       0.146 |      0.154 |
| ff_hot_1v7     |       0.149 |      0.157 |
| ss_cold_lowrc  |       0.121 |      0.125 |
| ff_hot_highrc  |       0.170 |      0.180 |
| ss_hot_1v7     |       0.159 |      0.165 |
| ff_cold_1v9    |       0.128 |      0.135 |

`comparator_range` gives `top_v` = 1 V and `bottom_v` = 0 V at all eight corners, before and
after. Its `trip_ref_mv` is the ramp's overshoot past the held level at the trip for a 0.5 V
input, so it is close to the trip delay times the nominal slope of 8.93 mV/us. The table below
gives it.

| Corner         | Before (mV) | After (mV) | Trip delay before (ns) | Trip delay after (ns) |
|----------------|------------:|-----------:|-----------------------:|----------------------:|
| tt             |       1.188 |      1.319 |                    133 |                   148 |
| ss_cold        |       1.186 |      1.314 |                    133 |                   147 |
| ff_hot         |       1.151 |      1.272 |                    129 |                   142 |
| ff_hot_1v7     |       1.061 |      1.141 |                    119 |                   128 |
| ss_cold_lowrc  |       0.979 |      1.068 |                    110 |                   120 |
| ff_hot_highrc  |       1.378 |      1.542 |                    154 |                   173 |
| ss_hot_1v7     |       1.192 |      1.309 |                    133 |                   147 |
| ff_cold_1v9    |       1.150 |      1.285 |                    129 |                   144 |

The delay grows by about 15 ns at tt, because the pair's transconductance falls with the tail and
the folding current is smaller.

The held-input figures of `th_droop` are given in the table below. The rows at 1.7 V and 70 C
are those of `th_droop_low_supply_hot`.

| Corner                  | droop_counts before | droop_counts after | acquisition_counts before | acquisition_counts after |
|-------------------------|--------------------:|-------------------:|--------------------------:|-------------------------:|
| tt                      |              0.0081 |             0.0068 |                         0 |                        0 |
| ss_cold                 |              0.0045 |             0.0038 |                    0.0513 |                   0.0514 |
| ff_hot                  |              0.0123 |             0.0101 |                         0 |                        0 |
| ss_cold, 1.7 V, 70 C    |              0.0058 |             0.0043 |                    0.0003 |                   0.0003 |
| ff_hot, 1.7 V, 70 C     |              0.0101 |             0.0093 |                         0 |                        0 |

The whole-circuit conversions of `adc_convert` are given in the table below, before in
`/tmp/hcmp/base_convert` and after in `build/sim/final2_convert`.

```
signoff sim signoff/adc.toml adc_convert --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out OUT
```

| Figure (before / after)   | tt                          | ss_cold                     | ff_hot                      |
|---------------------------|-----------------------------|-----------------------------|-----------------------------|
| Codes at 150, 200, 250 mV | 56, 112, 169 / 56, 113, 169 | 58, 117, 175 / 58, 117, 176 | 53, 106, 159 / 53, 106, 159 |
| code_error                | 1 / 1                       | 7 / 8                       | 9 / 9                       |
| step_difference           | 0.995 / 0.995               | 0.954 / 0                   | 0 / 0                       |
| code_100mv                | 0 / 0                       | 0 / 0                       | 0 / 0                       |
| offset_counts             | -0.5 / -0.5                 | -0.5 / -1                   | 0 / 0                       |
| power_uw                  | 52.51 / 47.27               | 43.54 / 39.48               | 66.41 / 59.18               |

The code error is bound at tt alone. At ss_cold and ff_hot it follows the ramp's slope at those
corners and is the same before and after within the count that the longer trip delay moves.

The model benches read the comparator's delay from their own block run (`delay_ns`). The table
below gives it with the model's DNL (`model_linearity`, a stretch row) before in
`/tmp/hcmp/base_linearity` (tt) and `/tmp/hcmp/base_linearity2` (ss_cold, ff_hot), and after in
`build/sim/final2_linearity`.

| Corner  | delay_ns before | delay_ns after | dnl_lsb before | dnl_lsb after |
|---------|----------------:|---------------:|---------------:|--------------:|
| tt      |           144.5 |          156.1 |          0.248 |         0.373 |
| ss_cold |           151.3 |          168.3 |          0.344 |         0.475 |
| ff_hot  |           136.1 |          147.7 |          0.172 |         0.290 |

The worst DNL is at code 1 at every corner after the change, and it stays within 0.5 LSB. Missing
codes are 0 at every corner.

`model_agreement` at tt gives a code error of 0 before (`/tmp/hcmp/base_agreement`) and 1 after
(`build/sim/final2_agreement`), against the limit of 2. After the change the whole circuit reads
56, 113, 169 and 0 and the model 56, 112, 169 and 0.

Two further whole-circuit rows were run at their binding corner after the change. `pd_current` at
ff_hot gives 0.560 nA (`build/sim/final2_pd`), and `auto_convert` at tt gives an
`auto_code_change` of 0 (`build/sim/final2_auto`).

## 4. Planted fault

The tail fault (`tests/faults/comparator_tail_off.patch`) ties the gates of eleven of the fourteen
tail units to VDD, so about a fifth of the tail is left, which is the same 1 uA that the earlier
fault left of the six-unit tail. It was applied with `patch -p1` to a copy of commit 67a02ec in
`/tmp/hcmp/fault2`. The comparator noise there is 0.502 mV at tt, 0.508 mV at ss_cold and
0.501 mV at ff_hot (`/tmp/hcmp/fault2_noise`), and 0.421 mV to 0.607 mV at the five crossings
(`/tmp/hcmp/fault2_noise_x`), all above the limit of 0.25 mV. The earlier fault on commit 9c52024
gave 0.578 mV to 0.601 mV at the three corners (`/tmp/hcmp/basefault_noise`).

## 5. Attempts

The circuits below were simulated on the way to the one of section 1, in order. Each was judged
with the benches of section 3 and the supply deck of section 2.

| Attempt | Change | Supply | Outcome |
|---------|--------|--------|---------|
| 1 | IB_COMP into two diode units of the w = 2 um nfet unit. VBP, VCN and the gain stage at half a unit, tail 10 pfet units, 6 sinks a side, R1 l = 600 um | 6.49 uA at tt with the ramp below (`build/sim/a1_supply`) | Noise 0.165 mV at ff_hot and 0.190 mV at ff_hot_highrc (`build/sim/a1_noise`, `build/sim/a1_noise_x`), within 0.2 mV by 5 % only. Not kept. |
| 2 | As attempt 1 with the nfet unit narrowed to w = 1 um | 12.03 uW from `macro_power`, 6.69 uA (`/tmp/hcmp/a2_mp`) | Noise 0.174 mV at ff_hot_highrc, range, droop and conversions held, trip delay 161 ns at tt by `trip_ref_mv` (`build/sim/a2_*`). Over the budget, with a longer trip delay than attempt 6 at about the same current. Not kept. |
| 3 | IB_COMP into three diode units of a w = 0.67 um unit, tail 15 units, 9 sinks a side, gain stage one unit, R1 l = 900 um | 5.97 uA at tt with the ramp below | Sink drains at 0.233 V (tt) and 0.207 V (ss_cold), 13 mV low. The run of attempt 4 overwrote its folder `build/sim/a3_supply`. |
| 4 | As attempt 3 with R1 l = 950 um (commit d4e5477) | 11.167 uW from `macro_power`, 6.20 uA (`build/sim/final_power`) | Noise, range, droop, conversions, agreement, `pd_current` and `auto_convert` held (`build/sim/final_*`). The model's delay rose to 182.6 ns and its DNL to 0.624 LSB at tt (`build/sim/final_linearity`), against 0.248 before. Not kept. |
| 5 | As attempt 4 with 10 sinks a side | 6.15 uA at tt with the ramp below (`build/sim/b1_supply`) | `trip_ref_mv` 1.487 against 1.513, 3 ns gained (`build/sim/b1_range`). Not kept. |
| 6 | As attempt 4 with the tail at 14 units and the gain stage at three units | 6.37 uA at tt with the ramp below (`build/sim/b2_supply`) | `trip_ref_mv` 1.336, model delay 161.7 ns and DNL 0.373 at tt (`build/sim/b2_linearity`). Sink drains 11 mV low. |
| 7 | As attempt 6 with 8 sinks a side | 6.31 uA at tt with the ramp below (`/tmp/hcmp/b3_supply`) | `trip_ref_mv` 1.400 (`/tmp/hcmp/b3_range`), 7 ns lost for 0.06 uA. Not kept. |

Attempt 6 with R1 l = 1000 um is the design of section 1.

In attempt 1 the six sinks a side at half a unit had more transconductance than the four at a
full unit. A noise breakdown at ff_hot_highrc (ngspice `.noise` with device contributions) put
67 % of the noise power in the sinks, almost all of it thermal. Narrowing the unit to keep the old
current density brought the noise back to its earlier level.

In attempts 3 and 6 the replica XM7 runs at a third of IB_COMP while each cascode carries 0.44 uA
to 0.60 uA at tt, so the replica's gate voltage sits lower than the cascodes' and the drains
dropped with R1 simply scaled. Lengthening R1 restores them.

In attempt 4 the model's first inner code was 3 input steps wide in 8, against 6 before. The input
steps by an eighth of a count, which the ramp covers in 12.5 ns, and each 12.5 ns added to the
comparator's delay takes one of those steps from code 1. The gain stage's sink sets most of the
added delay, because it alone pulls O2 down, so it was restored to a full IB_COMP and paid for
with one tail unit.

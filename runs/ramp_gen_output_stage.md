# Ramp generator: current of the V-to-I op-amp's output stage

## 1. Design

The output stage of the V-to-I op-amp sinks its current in units of XMS (w = 1 um,
l = 4 um, 0.5 uA each from the 1 uA on IB) into OA, against a PMOS load of matching units
XMO (w = 4 um, l = 1 um) driven from n2. The stage is cut from three units of each to two,
so it runs at 1.0 uA instead of 1.5 uA. XMS3 and XMO3 are removed from
`spice/ramp_gen.spice`, and in `layout/ramp_gen.py` the NMOS bias strip loses one finger
(seven gates of l = 4 um) and the output strip one load finger. The RSTB inverter's PMOS is
moved 3.0 um further left in its row (`RESET_SHIFT`), so that it stays above its NMOS after
the two strips shrink by different widths. The rest of the block is that of the leg record
(`runs/ramp_gen_leg.md`, commit e3a7025).

The output stage sets the loop's second pole and the slew of OA after a power-down
release, so the phase margin and the wake-up are shown at every corner below.

## 2. Results

The figures below come from the extracted block (Magic, capacitance only) of this change
and were taken with

```
signoff sim signoff/adc.toml vi_loop --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/sim/stage_vi_loop
signoff sim signoff/adc.toml wakeup --corner ss_cold,tt,ff_hot --samples 0 -j 1 --out build/sim/stage_wakeup
signoff sim signoff/adc.toml ramp_inl --corner ss_cold --samples 0 -j 1 --out build/sim/stage_inl
signoff sim runs/power/ramp_supply.toml ramp_supply --corner tt --samples 0 --out build/sim/stage_supply_tt
```

The column 1.5 uA repeats the extracted figures of the leg record for comparison.

| Figure                       | Corner  | 1.5 uA  | 1.0 uA  | Bar      |
|------------------------------|---------|--------:|--------:|----------|
| vi_loop phase margin (deg)   | tt      | 94.5    | 90.8    | 60       |
| vi_loop phase margin (deg)   | ss_cold | 99.7    | 96.6    | 60       |
| vi_loop phase margin (deg)   | ff_hot  | 88.4    | 84.2    | 60       |
| vi_loop unity gain (kHz)     | ff_hot  | 965     | 886     |          |
| wakeup settle_us (us)        | tt      | 3.67    | 3.50    | 12       |
| wakeup settle_us (us)        | ss_cold | 8.70    | 8.46    | 12       |
| wakeup settle_us (us)        | ff_hot  | 2.70    | 2.46    | 12       |
| ramp_inl.inl_mv (mV)         | ss_cold | 0.280   | 0.238   | 0.4      |
| ramp_inl.high_count          | ss_cold | 926.1   | 926.1   | 1023     |
| ramp_inl.restart_counts      | ss_cold | 0.0023  | 0.0020  | 0.25     |
| ramp_supply_ua (uA)          | tt      | 6.116   | 5.604   |          |

The phase margin falls by 3 to 4 degrees and stays at 84.2 degrees or more. The wake-up
does not lengthen. It is 0.17 to 0.24 us shorter at each corner, so the slew of OA does not
set it at 1.0 uA. The span at ss_cold is unchanged to 0.01 count. `signoff run
signoff/ramp_gen.toml -j 1 --out build/sim/stage_signoff` passes drc, lvs, pex, the
`vi_loop` row and the planted fault, and failed only its lock check, as the leg record
describes. On the tree of commit e869b29, which holds the copy of that locked file, the same
configuration ended in SIGNOFF PASS.

The whole circuit was run once on this tree at the two corners that bound the rows this
block moves most, with

```
signoff sim signoff/adc.toml adc_convert --corner tt --samples 0 --out build/sim/final_convert
signoff sim signoff/adc.toml pd_current --corner ff_hot --samples 0 --out build/sim/final_pd_current
```

and the results are given below against the converter's sign-off run of commit 5f27c2a.

| Row            | Corner | 5f27c2a      | This tree    | Limit          |
|----------------|--------|-------------:|-------------:|----------------|
| convert_codes  | tt     | 1            | 1            | at most 8      |
| convert_steps  | tt     | 0.995        | 0.000        | at most 3      |
| active_power   | tt     | 52.51 uW     | 42.65 uW     | at most 80 uW  |
| pd_current     | ff_hot | 0.528 nA     | 0.536 nA     | at most 200 nA |

The codes for 150, 200 and 250 mV are 55, 111 and 167.

## 3. Decision

Every margin holds, so the output stage is kept at 1.0 uA. The ramp generator then draws
5.60 uA at tt with the reset held and the clock running, 0.51 uA less than with 1.5 uA in
the output stage. That is 10.1 uW at 1.8 V against the budget of 10 uW (5.5 uA).

# Bias and reference ladder at reduced current

## 1. Design

The bias core now runs at 0.25 uA a branch at tt. Every device keeps the current density of
the former 1 uA core, so the NMOS units are w = 2 um, l = 8 um (a quarter of the W/L of w =
4 um, l = 4 um), the PMOS mirror units are w = 1 um, l = 6 um, and R1 is four series
res_high_po_0p35 units of l = 83.1 um. The 8 + 1 NMOS units are kept for the common
centroid. Each output (IB_RAMP and IB_COMP) is four repeated PMOS mirror units, so it
carries four times the core branch, about 1 uA. The bias then draws 2.5 uA at tt, two core
branches of 0.25 uA and two outputs of 1 uA. The start-up branch and the power-down clamps
are unchanged.

The ladder keeps its 12 res_high_po_0p69 segments and its power-down switch. The eleven
units are l = 105.05 um (50 kOhm), the bottom segment is l = 95.0 um (45.3 kOhm) and the
switch is w = 8 um, l = 0.5 um (about 440 Ohm, 1 % of the segment), which sets VLOW at 0.100
V at tt with the ramp current included. The ladder draws 2.0 uA from VREF. The budget of
1.25 uA was tried first and was not kept (section 6).

The ramp current returns to VSS through VLOW's source resistance, which rises as the ladder
current falls (18 kOhm at 5 uA, 42 kOhm at 2 uA, 64 kOhm at 1.25 uA). The ramp current
measured through VLOW by `wakeup` is 190 nA at tt, 204 nA at ss_cold and 179 nA at ff_hot,
and the resistance moves by about 11 % the same way with the resistor corner. VLOW therefore
shifts against its tap ratio by some 18 % of the product between tt and each outer corner,
and that shift limits the ladder current.

The device area by `python3 tools/device_area.py spice/bias.spice spice/ladder.spice` rises
from 528 um2 to 544 um2 for the bias and from 363 um2 to 873 um2 for the ladder, almost all
of the latter in res_high_po.

Commit e755e05 changed only comments after commit 882ddd6, so runs of either tree stand for
the committed netlists.

## 2. Supply current at tt

The currents below are averages over four conversions, from the first start (22 us) to the
fourth end of conversion, of `i(v.xadc.vs_bias)` and `i(v.xadc.vs_lad)` in the whole-circuit
testbench. They were taken with a copy of `benches/adc_convert.sp`, kept outside the
project, that adds only these averages, run through a configuration outside `signoff/` that
includes `signoff/adc.toml` (bench `adc_supply`, `signoff sim CONFIG adc_supply --corner tt
--samples 0`). The ramp generator is the extracted layout, and the other blocks are
schematics. The 'before' run used the tree of commit 9c52024 (run folder
`build/sim/before_supply`), and the 'after' run the tree of commit 882ddd6
(`build/sim/after_supply`).

| Block                  | Before (uA) | After (uA) | Before (uW) | After (uW) |
|------------------------|------------:|-----------:|------------:|-----------:|
| Bias, from VDD         | 3.978       | 2.488      | 7.16        | 4.48       |
| Ladder, from VREF      | 4.999       | 2.000      | 6.00        | 2.40       |
| Ramp generator         | 11.168      | 11.170     | 20.10       | 20.11      |
| Comparator             | 9.547       | 9.554      | 17.18       | 17.20      |

The same runs give `power_uw` of 52.51 uW before and 46.24 uW after, a saving of 6.27 uW in
the analog blocks and the reference.

## 3. Bias outputs and start-up

The output currents and start-up times below come from `bias_startup` (bias schematic,
`signoff sim signoff/adc.toml bias_startup --corner tt,ss_cold,ff_hot --samples 0`), in
`build/sim/before_startup` for commit 9c52024 and `build/sim/after_startup` for commit
882ddd6. The crossings were run with
`signoff sim runs/crossings/crossings.toml bias_startup --corner ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0`
into `build/sim/before_startup_crossings` and `build/sim/after_startup_crossings`. The
limit on start_us is 20 us.

| Corner        | IB before (uA) | IB after (uA) | Change  | start_us before | start_us after |
|---------------|---------------:|--------------:|--------:|----------------:|---------------:|
| tt            | 0.9946         | 0.9954        | +0.08 % | 2.61            | 3.73           |
| ss_cold       | 0.8277         | 0.8318        | +0.50 % | 2.97            | 4.10           |
| ff_hot        | 1.2708         | 1.2663        | -0.35 % | 2.29            | 3.30           |
| ff_hot_1v7    | 1.2578         | 1.2544        | -0.27 % | 2.43            | 3.45           |
| ss_cold_lowrc | 1.1588         | 1.1690        | +0.88 % | 2.60            | 3.73           |
| ff_hot_highrc | 0.9128         | 0.9077        | -0.56 % | 2.39            | 3.62           |
| ss_hot_1v7    | 0.9769         | 0.9766        | -0.03 % | 2.67            | 3.97           |
| ff_cold_1v9   | 1.0806         | 1.0821        | +0.14 % | 2.48            | 3.42           |

IB_RAMP and IB_COMP are equal in every run. The outputs stay within 0.9 % of the former
currents at every corner and crossing, and the worst start-up is 4.10 us at ss_cold.

## 4. Wake-up and power-down

The wake-up times below come from `wakeup` (extracted ramp generator, `signoff sim
signoff/adc.toml wakeup --corner tt,ss_cold,ff_hot --samples 0`), in
`build/sim/before_wakeup` for commit 9c52024 and `build/sim/after_wakeup` for commit 882ddd6. The limit of the specification is 20
us, and the design holds it under 12 us.

| Corner  | Before (us) | After (us) |
|---------|------------:|-----------:|
| tt      | 3.33        | 4.11       |
| ss_cold | 8.73        | 7.60       |
| ff_hot  | 2.79        | 3.45       |

The wake-up at tt and ff_hot is 0.8 us and 0.7 us longer, about as much as the bias start-up
of section 3, and the worst corner, ss_cold, is 1.1 us shorter.

At the five crossings (`signoff sim runs/crossings/crossings.toml wakeup --corner
ff_hot_1v7,ss_cold_lowrc,ff_hot_highrc,ss_hot_1v7,ff_cold_1v9 --samples 0`,
`build/sim/after_wakeup_crossings`) the wake-up takes 3.48 us to 5.78 us, the longest at
ss_cold_lowrc.

The power-down figures below come from `signoff sim signoff/adc.toml pd_current --corner
tt,ss_cold,ff_hot --samples 0` (extracted ramp generator), in `build/sim/before_pd` for
commit 9c52024 and `build/sim/after_pd` for commit f708df8. The limits are 200 nA and 1.7 V.

| Corner  | current_na before | current_na after | ramp_peak_v before | ramp_peak_v after |
|---------|------------------:|-----------------:|-------------------:|------------------:|
| tt      | 0.099             | 0.207            | 1.203              | 1.199             |
| ss_cold | 0.089             | 0.315            | 1.221              | 1.199             |
| ff_hot  | 0.528             | 0.530            | 1.200              | 1.200             |

## 5. Ladder

### 5.1 VLOW around the reset

The ramp generator's reset switch kicks VLOW at both edges of RST. The VLOW waveform was
written by an extra `wrdata vlow.txt v(vlow) v(rst)` line in a copy of `benches/ramp_inl.sp`
outside the project, in the runs of section 5.2. The table below gives the peak of the kick
after the reset is taken at 105.6 us, the time after the release at 3 us from which every
clock-period mean of VLOW stays within 20 uV of its level over 8 to 12 us, and the mean of
VLOW over the clock period that ends 50 ns before the second release against the same before
the first. The kick has settled long before the next release, which comes 1.7 us after the
reset.

| Corner  | Reset kick before (mV) | Reset kick after (mV) | Release settling before (us) | Release settling after (us) | Second reset level, after (uV) |
|---------|-----------------------:|----------------------:|-----------------------------:|----------------------------:|-------------------------------:|
| tt      | 5.6                    | 9.6                   | 0.4                          | 0.6                         | -11                            |
| ss_cold | 5.0                    | 9.0                   | 0.3                          | 0.5                         | -26                            |
| ff_hot  | 5.9                    | 10.0                  | 0.2                          | 0.6                         | -2                             |

### 5.2 Offset and span against the 5 uA ladder

The 'before' figures come from `signoff sim signoff/adc.toml ramp_inl adc_convert --corner
tt,ss_cold,ff_hot --samples 0` on a copy of commit 9c52024 with the VLOW probe, run folder
`build/sim/before_inl_convert`. The 'after' figures come from the same command on a copy of
the tree whose bias and ladder netlists are those of commit 882ddd6, with the probe, in
`build/sim/l4_tt_inl` and `build/sim/l4_tt_convert` (tt), `build/sim/l4_inl_ss` and
`build/sim/l4_convert_ss` (ss_cold), and `build/sim/l4_ff` (ff_hot). Every run simulates the
extracted ramp generator. VLOW is its mean over 19 to 21 us, during the first ramp, and a
count is the measured slope times one clock period.

| Figure                        | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|-------------------------------|----------:|---------:|---------------:|--------------:|--------------:|-------------:|
| VLOW during the ramp (mV)     | 100.155   | 100.065  | 100.653        | 101.415       | 99.809        | 98.955       |
| VLOW shift (counts)           |           | -0.10    |                | +0.89         |               | -0.90        |
| high_count                    | 893.54    | 894.54   | 934.54         | 934.55        | 843.53        | 844.54       |
| start_mv                      | 0.4972    | 0.4975   | 0.5399         | 0.5408        | 0.4939        | 0.4938       |
| restart_counts                | 0.00024   | 0.00033  | 0.00145        | 0.00145       | 0.00010       | 0.00002      |
| inl_mv                        | 0.271     | 0.312    | 0.241          | 0.282         | 0.235         | 0.263        |
| code_150mv                    | 56        | 56       | 58             | 57            | 53            | 54           |
| code_200mv                    | 112       | 113      | 117            | 116           | 106           | 107          |
| code_250mv                    | 169       | 169      | 175            | 175           | 159           | 160          |
| code_100mv                    | 0         | 0        | 0              | 0             | 0             | 1            |
| code_error                    | 1         | 1        | 7              | 7             | 9             | 8            |
| step_difference               | 0.995     | 0.995    | 0.954          | 0              | 0             | 0            |

The offset moves by at most 0.90 count and every code and span count by at most one. The
rows `convert_codes` and `convert_steps` are judged at tt only. Their code_error at ss_cold
and ff_hot is given for the comparison and follows the slope's corner spread, which this
change does not touch. INL stays at or under 0.312 mV and restart_counts under 0.002.

The ramp INL rose by 0.03 mV to 0.04 mV at every corner. The new bias with the 5 uA ladder
gave 0.271 mV at tt and 0.240 mV at ss_cold, as before (`signoff sim signoff/adc.toml
ramp_inl --corner tt,ss_cold --samples 0` on a copy of commit 9c52024 with the bias of
commit d0487d6, `build/sim/biasonly_inl`), so the rise comes from the ladder. The clock-rate
ripple on VLOW, whose 10 ns means enter the fit, rose from 183 uV to 221 uV peak to peak at
tt. It changed little between 2.5 uA and 1.25 uA (216 uV and 218 uV), which suggests that at
10 MHz VLOW's own capacitance, not the ladder, sets most of its impedance.

## 6. Attempts

The ladder attempts are listed below. Each was run with the bias of commit d0487d6 and
`signoff sim signoff/adc.toml ramp_inl adc_convert --samples 0` on a copy of the tree that
held the ladder, and VLOW shift is taken against the 5 uA ladder as in section 5.2.

| Ladder current (uA) | Unit l (um) | Bottom l (um) | Switch w (um) | Worst VLOW shift | Run folder                    | Result |
|--------------------:|------------:|--------------:|--------------:|-----------------:|-------------------------------|--------|
| 1.25                | 168.7       | 145.7         | 5             | +2.03 mV, +2.4 counts at ss_cold | `build/sim/l2_inl_convert` | codes moved by up to 3 at ss_cold, high_count by 2 at ff_hot |
| 2.5                 | 83.8        | 77.1          | 10            | -0.64 mV, -0.68 count at ff_hot | `build/sim/l3_inl_convert` | held, every code within one |
| 2.25                | 93.25       | 85.15         | 9             | -0.72 mV, -0.77 count at ff_hot | `build/sim/l5_inl_convert`, `build/sim/l5_ss` | held at ss_cold (+0.71 count, codes as at 2.0 uA) and ff_hot, tt not run |
| 2.0                 | 105.05      | 95.0          | 8             | -0.85 mV, -0.90 count at ff_hot | section 5.2 | held, kept |

At 1.25 uA VLOW ran 2.03 mV above the 5 uA ladder's at ss_cold and 1.08 mV below it at
ff_hot, so the codes at ss_cold fell by 2, 3 and 2 (56, 114, 173 against 58, 117, 175) and
high_count at ff_hot rose by 2. The shift grows in proportion to VLOW's source resistance,
by about 0.036 mV per kOhm at ss_cold and 0.033 mV per kOhm at ff_hot against the tt point.
A one-count shift at ss_cold is reached near 42 kOhm, the source resistance of the 2 uA
ladder, and the tt point, 0.09 mV below the 5 uA ladder's, gives back a tenth of a count
there. The lowest current tried that holds the rule is therefore 2.0 uA, with 0.10 count of
margin at ff_hot and 0.11 count at ss_cold. A later wire load or leakage on VLOW that moves
it by 0.1 mV would take that margin, and 2.25 uA or 2.5 uA would then be the choice. The
unit lengths were set from two operating points of the ladder alone with a 188 nA current
into VLOW, because the ramp current measured through VLOW at tt is 190 nA rather than the
nominal 181 nA.

The bias attempts below were run with `signoff sim signoff/adc.toml bias_startup --corner
tt,ss_cold,ff_hot --samples 0` on copies of the tree, with run folders
`build/sim/bias_variant_NAME`. The change is the output current against the former bias at
each corner, and the spread is the largest minus the smallest change.

| Name | NMOS unit w/l (um) | PMOS unit w/l (um) | R1 unit l (um) | tt      | ss_cold | ff_hot  | Spread | Worst start_us |
|------|-------------------:|-------------------:|---------------:|--------:|--------:|--------:|-------:|---------------:|
| A    | 1/4                | 1/6                | 81             | +4.44 % | +5.54 % | +3.23 % | 2.30 % | 3.64           |
| G    | 1/4                | 2/12               | 81             | +4.20 % | +5.39 % | +2.94 % | 2.44 % | 7.41           |
| C    | 2/8                | 2/12               | 81             | +2.86 % | +3.36 % | +2.38 % | 0.98 % | 8.04           |
| F    | 2/8                | 1/6                | 81             | +3.07 % | +3.48 % | +2.66 % | 0.82 % | 4.07           |
| D    | 4/16               | 2/12               | 81             | +0.99 % | +1.14 % | +0.92 % | 0.22 % | 9.41           |
| H    | 4/16               | 1/6                | 81             | +1.21 % | +1.26 % | +1.18 % | 0.08 % | 9.35           |
| I    | 4/16               | 1.5/9              | 81             | +1.06 % | +1.18 % | +1.00 % | 0.18 % | 7.91           |
| D2   | 4/16               | 2/12               | 81.4           | +0.43 % | +0.57 % | +0.34 % | 0.23 % | 9.43           |
| F2   | 2/8                | 1/6                | 82.2           | +1.34 % | +1.76 % | +0.91 % | 0.85 % | 4.08           |
| F3   | 2/8                | 1/6                | 83.1           | +0.08 % | +0.50 % | -0.35 % | 0.86 % | 4.10           |

The tracking follows the NMOS width, in line with the width dependence of the kit's NMOS
models. Units of the former width (w = 4 um, l = 16 um) track within 0.2 %,
but their 576 um2 of gate on vng at a quarter of the current slows the core. With the 1.25
uA ladder, D2 woke in 10.29 us at ss_cold (`build/sim/wake_variant_D2`) and F2 in 7.57 us
(`build/sim/wake_variant_F2`), so F3 was kept, with R1 trimmed to centre the currents.

## 7. Planted fault

The hunk of `tests/faults/bias_startup_open.patch` was moved from line 48 to line 64, where
the injector XS5 now lies, and `patch --dry-run -p1` applies it. On a copy of the tree of
commit 882ddd6 with the patch applied, `signoff sim signoff/adc.toml bias_startup --corner
tt,ss_cold,ff_hot --samples 0` (`build/sim/fault_startup`) left the core at 2 pA to 15 pA
and reported start_us = 40 us at every corner, against the limit of 20 us, so the row fails
with the fault as intended.
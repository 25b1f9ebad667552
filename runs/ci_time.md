# CPU time of the whole-circuit testbenches

## 1. Change

The testbenches `adc_convert` and `pd_current` simulate the whole converter, with the
controller compiled by Icarus and run through d_cosim, at tt, ss_cold and ff_hot. Nearly all of
their time goes into the clock edges. Both now run with the time-step settings of the ramp
testbench. These never took effect in a whole-circuit testbench before, because ngspice lowers
trtol to 1 in any circuit that holds XSPICE devices (the log line "Reducing trtol to 1 for
xspice 'A' devices") and only the control variable `xtrtol` lifts it. An `option trtol=15` on
its own does nothing in these two testbenches, so the earlier cut of `adc_convert` at tt from
273 s to 169 s must have come from the charge tolerance alone.

The settings before and after are listed in the table below.

| Setting                   | Before                 | After                |
|---------------------------|------------------------|----------------------|
| Integration               | gear, order 2          | gear, order 2        |
| trtol in effect           | 1                      | 15 (`set xtrtol=15`) |
| chgtol                    | 1e-14 (default)        | 1e-13                |
| Largest step, adc_convert | 5 ns (the print step)  | 20 ns                |
| Largest step, pd_current  | 10 ns (the print step) | 10 ns                |

The stimulus, the stop times and every measure are unchanged, so every conversion, the
overrange entry into power-down and every printed figure are kept. The largest step of
`pd_current` stays at 10 ns because `ramp_peak_v` is the largest sampled value of the ramp. The
two vectors that `pd_current` computed and never used (`vsup`, `vhalf`) are removed.

## 2. Runs

Every run is on the schematic and was made on 2026-12-25 with one ngspice thread, at most three
runs at once, as

    /usr/bin/time -f "%U %e" signoff sim signoff/adc.toml BENCH --schematic --corner C --samples 0 --out /tmp/citime/BENCH_after_C
    /usr/bin/time -f "%U %e" signoff sim /tmp/citime/pair.toml BENCH_before --schematic --corner C --samples 0 --out /tmp/citime/BENCH_before_C

The runs before the change use the committed testbenches (the same from 9db2d74 to 8dd4020),
copied unchanged to /tmp/citime/decks and added as the benches `adc_convert_before` and
`pd_current_before` by a configuration outside the project that includes `signoff/adc.toml`. `--schematic` was given because `signoff/adc.toml` names the ramp
generator's layout, which was still being drawn. CPU time is the user time of the whole
`signoff sim` command. Time points are ngspice's own count of accepted points ("No. of Data
Rows" in each run log).

The netlists under `spice/` changed while the runs were made, so each pair was run either
side by side or back to back, and the netlist that each run simulated was compared through the
`cells.spice` that signoff writes into its run folder. Both runs of every pair saw the same
netlist, as listed below.

| Pairs                                             | Commit  | `git diff --stat spice/` |
|---------------------------------------------------|---------|--------------------------|
| adc_convert tt, pd_current tt and ss_cold         | 60da782 | empty                    |
| adc_convert ss_cold and ff_hot, pd_current ff_hot | 8e1e85e | empty                    |

Commit 60da782 has the widened reset switch of the ramp generator and no longer has its
estimated wire loads. Commit 8e1e85e adds the T-switch to the track-and-hold gate. The
`adc_convert` pair at ff_hot was started at 60da782 with the T-switch already in the work tree,
which is the netlist of 8e1e85e. A first `adc_convert` pair at ss_cold straddled that change
and was run again side by side.

## 3. Results

### 3.1 CPU time

The CPU time of `adc_convert` is given below for the runs /tmp/citime/adc_convert_before_C and
/tmp/citime/adc_convert_after_C.

| Corner  | CPU before (s) | CPU after (s) | Saved | Time points before | Time points after |
|---------|---------------:|--------------:|------:|-------------------:|------------------:|
| tt      |            314 |            85 |  73 % |             135301 |             27924 |
| ss_cold |            340 |            84 |  75 % |             136521 |             27206 |
| ff_hot  |            293 |            86 |  71 % |             136224 |             25922 |
| total   |            947 |           256 |  73 % |                    |                   |

The CPU time of `pd_current` is given below for the runs /tmp/citime/pd_current_before_C and
/tmp/citime/pd_current_after_C.

| Corner  | CPU before (s) | CPU after (s) | Saved | Time points before | Time points after |
|---------|---------------:|--------------:|------:|-------------------:|------------------:|
| tt      |            521 |           168 |  68 % |             241572 |             56058 |
| ss_cold |            507 |           140 |  72 % |             242341 |             54651 |
| ff_hot  |            587 |           176 |  70 % |             239232 |             54943 |
| total   |           1616 |           484 |  70 % |                    |                   |

Together the two testbenches fell from 42.7 CPU-minutes to 12.3 CPU-minutes
per sign-off run, so about 30 CPU-minutes of the 188 of the last clean-clone run are
freed. The longest single run fell from 587 s to 176 s.

### 3.2 Figures of adc_convert

Every figure that `adc_convert` prints is compared below, from the same runs. The margin is the
limit less the figure before the change. `code_error` and `power_uw` are bound at tt alone.

| Figure          | Corner  |   Before |    After |     Move |      Limit | Margin | Move / margin |
|-----------------|---------|---------:|---------:|---------:|-----------:|-------:|--------------:|
| code_150mv      | tt      |       56 |       56 |        0 |       none |        |               |
| code_150mv      | ss_cold |       58 |       58 |        0 |       none |        |               |
| code_150mv      | ff_hot  |       53 |       53 |        0 |       none |        |               |
| code_200mv      | tt      |      113 |      113 |        0 |       none |        |               |
| code_200mv      | ss_cold |      117 |      117 |        0 |       none |        |               |
| code_200mv      | ff_hot  |      106 |      106 |        0 |       none |        |               |
| code_250mv      | tt      |      169 |      169 |        0 |       none |        |               |
| code_250mv      | ss_cold |      176 |      176 |        0 |       none |        |               |
| code_250mv      | ff_hot  |      159 |      159 |        0 |       none |        |               |
| code_100mv      | tt      |        0 |        0 |        0 |  at most 8 |      8 |             0 |
| code_100mv      | ss_cold |        0 |        0 |        0 |  at most 8 |      8 |             0 |
| code_100mv      | ff_hot  |        0 |        0 |        0 |  at most 8 |      8 |             0 |
| code_error      | tt      |        1 |        1 |        0 |  at most 8 |      7 |             0 |
| code_error      | ss_cold |        8 |        8 |        0 |       none |        |               |
| code_error      | ff_hot  |        9 |        9 |        0 |       none |        |               |
| step_difference | tt      | 0.995844 |  0.99586 | +1.6e-05 |  at most 3 |  2.004 |      < 0.0001 |
| step_difference | ss_cold |        0 |        0 |        0 |  at most 3 |      3 |             0 |
| step_difference | ff_hot  |        0 |        0 |        0 |  at most 3 |      3 |             0 |
| power_uw        | tt      |  42.3523 |  42.5868 |   +0.234 | at most 80 |  37.65 |        0.0062 |
| power_uw        | ss_cold |  34.7756 |  34.6363 |   -0.139 |       none |        |               |
| power_uw        | ff_hot  |  54.8597 |  55.3943 |   +0.535 |       none |        |               |
| gain_error_pct  | tt      | 0.892857 | 0.892857 |        0 |       none |        |               |
| gain_error_pct  | ss_cold |  5.35714 |  5.35714 |        0 |       none |        |               |
| gain_error_pct  | ff_hot  | -5.35714 | -5.35714 |        0 |       none |        |               |
| offset_counts   | tt      |     -0.5 |     -0.5 |        0 |       none |        |               |
| offset_counts   | ss_cold |       -1 |       -1 |        0 |       none |        |               |
| offset_counts   | ff_hot  |        0 |        0 |        0 |       none |        |               |
| hold_error_mv   | tt      |    0.256 |   0.2371 |  -0.0189 |       none |        |               |
| hold_error_mv   | ss_cold |   0.1967 |   0.1996 |  +0.0029 |       none |        |               |
| hold_error_mv   | ff_hot  |    0.324 |   0.2877 |  -0.0363 |       none |        |               |
| ramp_start_mv   | tt      |   0.4616 |   0.4605 |  -0.0011 |       none |        |               |
| ramp_start_mv   | ss_cold |   0.5041 |   0.5028 |  -0.0013 |       none |        |               |
| ramp_start_mv   | ff_hot  |  0.46022 |  0.45926 | -0.00096 |       none |        |               |
| slope_mv_per_us | tt      |  8.89146 |  8.89161 | +0.00015 |       none |        |               |
| slope_mv_per_us | ss_cold |  8.51217 |  8.50953 | -0.00264 |       none |        |               |
| slope_mv_per_us | ff_hot  |  9.47141 |  9.47464 | +0.00323 |       none |        |               |

Every code is unchanged at every corner. The largest moves of figures that no row judges are
0.5 uW of power at ff_hot (1.0 %), 0.036 mV of hold error at ff_hot (0.04 count) and
0.003 mV/us of slope (0.03 %).

### 3.3 Figures of pd_current

Every figure that `pd_current` prints is compared below, from the same runs.

| Figure       | Corner  |   Before |    After |     Move |       Limit |  Margin | Move / margin |
|--------------|---------|---------:|---------:|---------:|------------:|--------:|--------------:|
| current_na   | tt      | 0.149737 | 0.149729 |   -8e-06 | at most 200 |   199.9 |      < 0.0001 |
| current_na   | ss_cold | 0.125857 | 0.125852 |   -5e-06 | at most 200 |   199.9 |      < 0.0001 |
| current_na   | ff_hot  | 0.326079 | 0.326158 | +7.9e-05 | at most 200 |   199.7 |      < 0.0001 |
| ramp_peak_v  | tt      |  1.95641 |  1.95789 | +0.00148 | at most 1.7 | -0.2564 |     row fails |
| ramp_peak_v  | ss_cold |  1.95359 |   1.9513 | -0.00229 | at most 1.7 | -0.2536 |     row fails |
| ramp_peak_v  | ff_hot  |  1.97924 |  1.97579 | -0.00345 | at most 1.7 | -0.2792 |     row fails |
| ramp_entry_v | tt      | 0.985566 | 0.985644 | +7.8e-05 |        none |         |               |
| ramp_entry_v | ss_cold | 0.948206 | 0.948235 | +2.9e-05 |        none |         |               |
| ramp_entry_v | ff_hot  |  1.04311 |  1.04325 | +0.00014 |        none |         |               |
| rst_low_v    | tt      |      1.8 |      1.8 |        0 |        none |         |               |
| rst_low_v    | ss_cold |      1.7 |      1.7 |        0 |        none |         |               |
| rst_low_v    | ff_hot  |      1.9 |      1.9 |        0 |        none |         |               |

The row `pd_ramp_peak` fails before and after the change on these netlists, because the
estimated wire loads of the ramp generator were removed from its schematic in commit 60da782
(section 5). To show the move of `ramp_peak_v` against a real margin, the same pair was run
with those five capacitors (CCCB, CWS, CWY, CCRB and CWR, as in commit 9db2d74) put back into a
copy of the ramp generator's netlist of 8e1e85e, through a configuration outside the project
(/tmp/citime/loads.toml). The figures of those runs (/tmp/citime/loads_pd_current_before_C and
/tmp/citime/loads_pd_current_after_C, schematic) are given below.

| Figure       | Corner  |   Before |    After |      Move |       Limit | Margin | Move / margin |
|--------------|---------|---------:|---------:|----------:|------------:|-------:|--------------:|
| current_na   | tt      | 0.156694 | 0.156687 |    -7e-06 | at most 200 |  199.8 |      < 0.0001 |
| current_na   | ss_cold |  0.13398 | 0.133974 |    -6e-06 | at most 200 |  199.9 |      < 0.0001 |
| current_na   | ff_hot  | 0.522814 | 0.522807 |    -7e-06 | at most 200 |  199.5 |      < 0.0001 |
| ramp_peak_v  | tt      |  1.19923 |  1.19923 |         0 | at most 1.7 | 0.5008 |             0 |
| ramp_peak_v  | ss_cold |  1.19947 |  1.19947 |         0 | at most 1.7 | 0.5005 |             0 |
| ramp_peak_v  | ff_hot  |  1.20002 |  1.20002 |         0 | at most 1.7 |    0.5 |             0 |
| ramp_entry_v | tt      | 0.984113 |  0.98426 | +0.000147 |        none |        |               |
| ramp_entry_v | ss_cold | 0.946741 | 0.946789 |  +4.8e-05 |        none |        |               |
| ramp_entry_v | ff_hot  |  1.04165 |  1.04184 |  +0.00019 |        none |        |               |
| rst_low_v    | tt      |  1.79999 |  1.79999 |         0 |        none |        |               |
| rst_low_v    | ss_cold |  1.69999 |  1.69999 |         0 |        none |        |               |
| rst_low_v    | ff_hot  |  1.89999 |  1.89999 |         0 |        none |        |               |

Those runs took 575, 541, 539 CPU seconds before the change and 154, 146, 152 after it, at tt,
ss_cold and ff_hot.

### 3.4 Other settings tried

Other settings were tried at tt first, each in a copy of the testbench run through
/tmp/citime/pair.toml on the schematic. Netlist A is commit 9db2d74 with the widened reset
switch and its estimated wire loads, and netlist B is commit 60da782. The runs are listed below.

| Run                        | Netlist | Integration | trtol | chgtol | Largest step | CPU (s) | Time points | Figures                          |
|----------------------------|---------|-------------|------:|-------:|-------------:|--------:|------------:|----------------------------------|
| /tmp/citime/adc_ttr_tt     | A       | trapezoidal |     1 |  1e-13 |         5 ns |     142 |       53413 | codes 56, 113, 169, 0, 42.347 uW |
| /tmp/citime/adc_gx7_tt     | A       | gear        |     7 |  1e-13 |         5 ns |     108 |       39775 | codes 56, 113, 169, 0, 42.267 uW |
| /tmp/citime/adc_gx15_tt    | A       | gear        |    15 |  1e-13 |         5 ns |      89 |       35014 | codes 56, 113, 169, 0, 42.570 uW |
| /tmp/citime/adc_gx15m20_tt | B       | gear        |    15 |  1e-13 |        20 ns |      76 |       27924 | codes 56, 113, 169, 0, 42.587 uW |
| /tmp/citime/pd_gtr_tt      | A       | gear        |     1 |  1e-13 |        10 ns |     327 |      133814 | 0.15192 nA, ramp peak 1.1992 V   |
| /tmp/citime/pd_ttr_tt      | A       | trapezoidal |     1 |  1e-13 |        10 ns |     259 |       92520 | 0.15192 nA, ramp peak 1.1992 V   |
| /tmp/citime/pd_gx15_tt     | B       | gear        |    15 |  1e-13 |        10 ns |     144 |       56058 | 0.14973 nA, ramp peak 1.9579 V   |
| /tmp/citime/pd_tx15_tt     | B       | trapezoidal |    15 |  1e-13 |        10 ns |      92 |       47390 | 0.14975 nA, ramp peak 1.9570 V   |

Trapezoidal integration at trtol 1 saves less than the factor of 15 does, and at trtol 15 it
leaves the supply current ringing (section 4). A factor of 7 saves less than 15 with the same
codes. The largest step of `adc_convert` was then raised to 20 ns. That run saw netlist B, so
its figures are judged by the pairs of section 3.2 rather than against the rows above it.

## 4. Power-down current over its averaging window

`pd_current` keeps gear integration. With trapezoidal integration and the same tolerances
(run /tmp/citime/pd_tx15_tt, schematic, netlist of 60da782) the current has the same mean in
every microsecond, but it rings from point to point around that mean and the ringing does not
die out. With gear (run /tmp/citime/pd_gx15_tt, the settings of this change with the trace
written out) the current only settles, and its spread within each microsecond is its own
slope. The current of both runs over the averaging window is given below.

| Window (us) | Gear mean (nA) | Gear range (nA) | Trapezoidal mean (nA) | Trapezoidal range (nA) |
|-------------|---------------:|----------------:|----------------------:|-----------------------:|
| 132 to 133  |         0.1547 |  0.154 to 0.156 |                0.1547 |        -0.171 to 0.480 |
| 133 to 134  |         0.1531 |  0.152 to 0.154 |                0.1531 |         0.014 to 0.293 |
| 134 to 135  |         0.1518 |  0.151 to 0.152 |                0.1518 |         0.103 to 0.202 |
| 135 to 136  |         0.1506 |  0.150 to 0.151 |                0.1506 |         0.130 to 0.170 |
| 136 to 137  |         0.1497 |  0.149 to 0.150 |                0.1497 |         0.116 to 0.183 |
| 137 to 138  |         0.1488 |  0.148 to 0.149 |                0.1488 |         0.108 to 0.189 |
| 138 to 139  |         0.1481 |  0.148 to 0.148 |                0.1481 |         0.103 to 0.192 |
| 139 to 140  |         0.1474 |  0.147 to 0.148 |                0.1474 |         0.100 to 0.194 |
| 140 to 141  |         0.1469 |  0.147 to 0.147 |                0.1469 |         0.098 to 0.195 |
| 141 to 142  |         0.1463 |  0.146 to 0.147 |                0.1464 |         0.097 to 0.195 |

The gear trace at ss_cold and ff_hot (runs /tmp/citime/pd_gx15_ss_cold and
/tmp/citime/pd_gx15_ff_hot, netlist of 8e1e85e) falls in the same way, from 0.136 to 0.126 nA
and from 0.337 to 0.323 nA over the window, without ringing.

## 5. Open item found

On the schematic of commit 60da782 and later, the ramp rises to 1.95 to 1.98 V after
power-down is entered from the overrange conversion, against the 1.7 V of `pd_ramp_peak`, at
every corner and with either setting. With the five estimated wire loads put back it peaks at
1.199 to 1.200 V at every corner, and CCRB (3.6 pF from VLOW to VSS) alone gives 1.1995 V at tt
(run /tmp/citime/ccrb_pd_current_after_tt, schematic, settings of this change). The likely
mechanism is that VLOW keeps no capacitance to ground once the ladder is shut down, so RAMP,
held to it by C_R, is carried up with it. The row must be judged with the extracted layout of
the ramp generator, which has to supply that load, or with CCRB kept in the schematic until
then.

The layout of the ramp generator (commit 8dd4020) supplies that load. Its extraction gives
VLOW 2.1 pF to VSS, most of it from a met2 plane under the C_R array, and with it `pd_current`
on the extracted ramp generator reads a ramp peak of 1.203, 1.222 and 1.200 V at tt, ss_cold
and ff_hot, and 0.099, 0.089 and 0.528 nA (`signoff sim signoff/adc.toml pd_current
--samples 0`, 2026-12-25). Each of those runs took about 210 s, against 140 to 176 s on the
schematic.

## 6. Ramp testbench on the extracted block

The ramp testbench is the largest share of a sign-off run, with 123 runs for its corner and
mismatch rows. Its settings were checked on the extracted ramp generator of commit 8dd4020
against the default tolerances at ss_cold and ff_hot, and KLU was tried beside them. Every
run below is `signoff sim signoff/adc.toml ramp_inl --corner C --samples 0` (or `--samples 4`
for the mismatch column) from a copy of the tree with only the lines named changed, on
2026-12-25, with four to twenty runs on the machine at once, so the CPU seconds are only
comparable within a group of rows run together.

| Settings                    | Solver | Corner  | inl_mv | high_count | Samples 1 to 4, largest inl_mv | CPU (s) |
|-----------------------------|--------|---------|-------:|-----------:|-------------------------------:|--------:|
| trtol=15 chgtol=1e-13       | sparse | tt      | 0.2756 |     896.52 |                                |     107 |
| trtol=15 chgtol=1e-13       | KLU    | tt      | 0.2756 |     896.52 |                                |      88 |
| trtol=15 chgtol=1e-13       | KLU    | ss_cold | 0.4532 |     934.53 | 1.5407 (sample 4)              |      92 |
| trtol=15 chgtol=1e-13       | KLU    | ff_hot  | 0.2456 |     841.52 |                                |      97 |
| default tolerances          | KLU    | ss_cold | 0.2755 |     934.53 |                                |     175 |
| default tolerances          | KLU    | ff_hot  | 0.2338 |     840.52 |                                |     173 |
| trtol=15                    | KLU    | ss_cold | 0.2645 |     933.53 | 0.3012 (sample 3)              |     107 |
| chgtol=1e-13                | KLU    | ss_cold | 0.2798 |     934.53 |                                |     104 |
| chgtol=1e-13                | KLU    | tt      | 0.2577 |     894.52 |                                |     110 |

KLU gives the same figures to the last digit and saves a fifth of the time, so the testbench
uses it (it stays out of the noise testbench, where it fails). The two relaxed tolerances
together, which the schematic had taken without harm, do not hold on the extracted block.
The first clean-clone sign-off run with them (commit 59ac4d6) failed `ramp_inl_mismatch` with
1.54 mV at ss_cold sample 4 and eleven of the 120 samples above 0.8 mV, all at ss_cold. A
rerun of that sample with the inner nodes written out showed the leg's charge per cycle
changing for some 10 us at a time: between 15 and 25 us after the start S rose by 0.4 mV, the
mirror gate y by 2 mV, and the ramp's slope fell by 2.5 % while every node had been steady
to a microvolt before and after. Each tolerance alone reads the INL within 0.011 mV of the
default tolerances, so the testbench keeps the truncation factor of 15 and drops the charge
tolerance. `high_count` moves by one count between settings, because the ramp's clock
ripple decides in which period it first crosses VHIGH.

Three faster settings were tried on the same runs and refused, because each changed the
figures:

| Change                                           | Corner  | Figures                                    |
|--------------------------------------------------|---------|--------------------------------------------|
| Clock as a 10 MHz sine into the buffer, no breakpoints | ss_cold | inl_mv 2.6 to 5.3 mV, tcross not found in one run |
| `bypass=1`                                        | ss_cold | inl_mv 2.94 mV, high_count 1001.5          |
| `wakeup`: chgtol=1e-13 and a 20 ns largest step   | ff_hot  | settle_us 4.11 against 2.78 us             |

KLU alone in `wakeup` gives 2.7768 us at ff_hot as before and saves about a fifth. One run
with `rusage all` (tt, KLU, both relaxed tolerances) spent 75 s in the transient, 56 s of it
in device evaluation, over 38,498 time points and 204,370 iterations. The extracted block
has 102 transistors against 83 in the schematic, because the layout's dummy devices are
simulated too.

## 7. Whole sign-off runs

Both runs below are `bash .ci/run` on a clean clone with the shared folder beside it, on this
8-core machine with nothing else running, 2026-12-25. The CPU time is what `.ci/run` prints
for all that it ran, and the seconds by bench are the sums of each run folder's time from
deck to log, so they include the waiting of a run for a core.

| Commit  | Wall (s) | User CPU (min) | ramp_inl (s, 123 runs) | pd_current | wakeup | adc_convert | the rest | Verdict |
|---------|---------:|---------------:|-----------------------:|-----------:|-------:|------------:|---------:|---------|
| 59ac4d6 |     1673 |            201 |                  10380 |        658 |    553 |         403 |       92 | adc FAIL: `ramp_inl_mismatch` 1.54 mV at ss_cold sample 4 (section 6) |
| f8b2998 |     1813 |            224 |                  12154 |        545 |    385 |         305 |       73 | adc OPEN, ramp_gen PASS |
| 494cd27 |     1929 |            238 |                  12816 |        574 |    460 |         347 |       62 | adc OPEN, ramp_gen PASS, the same table as f8b2998 |

With tolerances that hold on the extracted ramp generator, the 123 ramp runs alone take
some 200 to 214 CPU-minutes, so the run misses both its budget of 200 CPU-minutes and its 30
minutes on 8 cores. The last two commits differ in documents and in the order of the
`[[bench]]` entries only, so the 6 % between them is the spread of the machine. signoff starts the benches in the order of the rows, so the ramp runs
come first and `pd_current` runs last. On a machine with 2 cores the same run would take
about 113 minutes of simulation, near the 120-minute limit of CI.

## 8. Clock source edges in the ramp and wake-up benches

At each corner of a PULSE source ngspice cuts its step to a tenth of the time to the next
corner, so a 1.5 ns edge costs some ten short steps on each side of the clock. The buffer
that takes the clock into the ramp generator is a kit cell, which squares a slower edge
again. The runs below repeat decks of the 494cd27 sign-off run from their own folders with
signoff's start-up file (`ngbehavior=hsa`, one thread), on the extracted ramp generator,
with four to six runs sharing the machine. Without that start-up file a mismatch sample
draws other values, so a sample run repeated by hand must use it. Run a repeats the sign-off
run exactly (ss_cold sample 11: 984.536 counts, 0.276138 mV).

| Run | Clock source edges | trtol | Iterations (ss_cold sample 11) |
|-----|--------------------|------:|-------------------------------:|
| a   | 1.5 ns             |    15 |                         272,365 |
| d   | 5 ns               |    15 |                         228,025 |
| h   | 10 ns              |    15 |             212,242 (ss_cold)  |
| i   | 5 ns               |    20 |              201,347 (ff_hot)  |
| g   | 5 ns               |    25 |                         197,115 |
| r   | 1.5 ns             |     7 |              reference only    |

INL in mV, and the high end point in counts, by run:

| Case              | a (sign-off)    | d               | g               | h               | r      |
|-------------------|-----------------|-----------------|-----------------|-----------------|--------|
| tt                | 0.2685 / 894.5  | 0.2717 / 893.5  |                 |                 |        |
| ss_cold           | 0.2645 / 933.5  | 0.2419 / 934.5  | 0.2459 / 934.5  | 0.2703 / 935.6  | 0.2754 / 934.5 |
| ff_hot            | 0.2368 / 840.5  | 0.2347 / 843.5  | 0.1659 / 841.5  | 0.2122 / 841.6  | 0.2338 / 840.5 |
| ss_cold sample 4  | 0.2718 / 927.5  | 0.2434 / 927.5  | 0.2708 / 927.5  | 0.2837 / 928.6  |        |
| ss_cold sample 11 | 0.2761 / 984.5  | 0.2622 / 985.5  | 0.2716 / 985.5  |                 |        |
| tt sample 30      | 0.3123 / 889.5  | 0.3030 / 890.5  | 0.2839 / 890.5  | 0.2714 / 891.6  |        |

Run d's tt line came from a repeat without the start-up file, which draws no mismatch at a
nominal corner. A truncation factor of 25 (run g) put ff_hot 0.07 mV under the reference run
r, more than a tenth of the margin, so it was refused, and 10 ns edges (run h) saved little
more than 5 ns. The ramp and wake-up benches take run d's setting: 5 ns source edges with
the truncation factor of 15, for a sixth fewer iterations. Every INL moved by 0.034 mV or
less (a tenth of the margin is 0.049 mV at the worst sample) and every high end point by one
count or less in the mismatch samples and three at ff_hot. The wake-up bench with 5 ns edges
read 8.726 us at ss_cold (8.690 before) and 2.786 us at ff_hot (2.777 before).

## 9. Whole sign-off run with the model, logic and flow benches

The run below is `bash .ci/run` on a clean clone of commit bb1192b with the shared folder
beside it, on this 8-core machine, 2026-12-25. Both configurations end in SIGNOFF PASS. The
seconds by bench are the sums of each run folder's time from deck to last file.

| Bench            | Runs | Seconds | Each (s) |
|------------------|-----:|--------:|---------:|
| ramp_inl         |  123 |    9525 |       77 |
| pd_current       |    3 |     545 |      182 |
| model_agreement  |    3 |     446 |      149 |
| model_linearity  |    3 |     321 |      107 |
| adc_convert      |    3 |     291 |       97 |
| model_sndr       |    3 |     286 |       95 |
| wakeup           |    3 |     230 |       77 |
| logic_flow       |    1 |      83 |       83 |
| the rest         |   26 |      75 |          |

The run took 1810 s of wall time and 203 CPU-minutes of user time (1.2 of system time). The
specification's benches took 1500 s with all eight cores busy, the planted faults 294 s and
`signoff/ramp_gen.toml` about 20 s. signoff gives each planted fault its share of the jobs,
8 // 3 = 2, so the model fault's three runs of `model_agreement` (about 147 s each) ran in
two waves.

The run of commit 4b3e22e asked signoff for one job more than the cores, nine, which gave
each fault three. The table of figures was the same as in the run of bb1192b, value for
value. The faults took 154 s, but the specification's benches took 1614 s, and the run took
1786 s of wall time and 217 CPU-minutes of user time, 14 more than with eight jobs. Nine
runs sharing eight cores cost about 7 % more CPU time each, so the ninth job was dropped.
Three changes took its place:

- The agreement bench starts its whole-circuit run beside its block runs, so that it takes
  as long as the longer of the two. At tt it read the same codes in 104 s of wall time
  instead of about 150 s, with 152 CPU-seconds.
- `make signoff` runs the two configurations side by side, so that `ramp_gen.toml` runs
  while `adc.toml` is busy, and prints their logs in turn when both have ended.
- Each NumPy post step runs on one thread (`OPENBLAS_NUM_THREADS=1` in `.ci/run`). Before,
  `ramp_fit.py` took 1.0 s of user time in 0.39 s of wall time.

The run of commit 014bbe6, with these three changes and eight jobs, gave the same table and
the same values as the run of bb1192b, and both configurations ended in SIGNOFF PASS. The
specification's benches took 1543 s and the planted faults 202 s, and the whole run took
1753 s of wall time and 206 CPU-minutes of user time (1.3 of system time), against 30
minutes and 220 CPU-minutes.

The run of commit 66a8cab, in which the three copies of the ramp's grid fit became one
(`tools/ramp_fit.py`), gave the same table and values again, with both configurations in
SIGNOFF PASS, in 1708 s of wall time and 201 CPU-minutes of user time.

## 10. Time found for the auto-mode and power benches

### 10.1 Changes

The second pass adds two benches: `auto_convert`, a whole-circuit run of 119 us at every
corner, and `macro_power`, a whole-circuit run of 150 us with the controller's flow, a
gate-level simulation and OpenSTA at tt. Every model bench now takes the ramp from a block run
over the whole span, which made the agreement bench's block run twice as long. The time for
these was found as follows, keeping every case and every row.

- Each mismatch run of `ramp_inl` stops once the ramp has passed both 0.905 V and VHIGH
  (`stop when` in the deck, on the kit's mismatch switch `MC_MM_SWITCH`). Its rows read only the
  span and the crossing, so the overrange end of the ramp, the reset and the second release are
  simulated only in the nominal run of each corner, which the row `ramp_restart` reads. The
  mismatch figures at tt were the same to the last digit with and without the stop
  (`/tmp/me/rs`, `/tmp/me/stop`), and so were the mismatch rows of the whole sign-off run of
  commit 51c2c18 against those of commit 66a8cab.
- Every ramp run releases the ramp at 3 us instead of 6 us. The start then lay within 1 uV of
  its start with the release at 6 us, and the nominal INL within 0.0011 mV, at tt, ss_cold and
  ff_hot (`/tmp/me/t7_ramp3` against the runs of commit 51c2c18). In the mismatch sets the
  samples moved by up to 0.007 mV (section 10.3). A release at 2 us left the start
  5.4 uV off at ss_cold (`/tmp/me/r2`) and was not taken.
- The wake-up bench ends 18 us after the release instead of 23 us. The settling time moved by
  0.008 us or less and the final current by less than 0.01 nA at ss_cold and ff_hot
  (`/tmp/me/w20`).
- The three model benches of a corner share one block run (`tools/model_params.py`). The first
  bench of a corner runs the two block decks under a lock and publishes their outputs in
  `build/model_runs/KEY`, and the other two wait on the lock and link those outputs into their
  own run folders, with a note naming the source (`shared_run.txt`). KEY is a hash of the deck
  bodies and their parameters, the corner's header and netlist without comment lines, the size
  and time of each kit file that the header includes, and ngspice's version and start-up file,
  so a changed netlist or corner is never served an old run. Outputs are published only after
  every deck has run without an error and written its files, so a bench that waited on a failed
  run runs the decks itself and fails on its own run. The agreement bench still runs its whole
  circuit beside the block run.
- The planted fault that reran the agreement bench at three corners is replaced by a fault in
  the comparator's tail (`tests/faults/comparator_tail_off.patch`), caught by the `.noise`
  bench `comparator_noise`, which sets the model's noise (`runs/model_fault.md`).
- `auto_convert` converts 0.2 V and 0.15 V, and takes its clock with 5 ns source edges, as the
  ramp bench does.
- CI checks the README's first command on a fresh clone with `make --dry-run convert`: the
  controller and the layout must be built before the simulation, which is the `adc_convert`
  run at tt of the sign-off. The whole command on a fresh clone, run beside the tests in the CI
  run of commit 51c2c18, printed the codes 56, 112, 169 and 0, at a cost of some 2 CPU-minutes
  and one more process beside the eight of the sign-off.

### 10.2 Runs

The runs below were made on 2026-12-26 with other simulations sharing the machine, so their CPU
times are a guide only. CPU time is the user time of the whole `signoff sim` command, from
`/usr/bin/time -f "%U %e"`. Time points are ngspice's count of accepted points.

| Run | Folder | Figures | CPU (s) | Time points |
|-----|--------|---------|--------:|------------:|
| `ramp_inl` tt, samples 1 and 2, to the end | /tmp/me/rs | INL 0.27527 to 0.31135 mV, 897.54 to 916.54 counts | | 40808, 39809 |
| the same, stopped past 0.92 V | /tmp/me/stop | the same | | 37104, 35498 |
| `ramp_inl` ff_hot, samples 1 and 2, stopped past 0.905 V and VHIGH | /tmp/me/rsf | INL 0.24053 to 0.29668 mV, 846.54 to 862.54 counts | | 34512, 34719 (nominal run to the end: 43148) |
| three model benches at tt, one shared block run, `-j 3` | /tmp/me/models | code error 0, DNL 0.24759, SNDR 59.546 dB | 269 | |
| the same before the sharing, agreement on its 0.4 V run | /tmp/h2/before_tt | code error 1, DNL 0.24759, SNDR 59.546 dB | 357 | |
| `auto_convert` at 0.5 V, 199 us, 2 ns edges | /tmp/h1/auto_convert | codes 450, 450, 112 | 293 | |
| `auto_convert` at 0.3 V, 149 us, 2 ns edges, tt | /tmp/me/a2 | codes 225, 225, 112 | 225 | 63691 |
| the same with 5 ns edges | /tmp/me/a5 | the same | 208 | 54081 |
| `auto_convert` at 0.2 V, 119 us, 5 ns edges, ss_cold | /tmp/me/a6 | codes 117, 117, 58 | 190 | |
| `macro_power` at tt | /tmp/me/mp | 65.431 uW | 370 | |
| `wakeup` to 20 us, ss_cold and ff_hot | /tmp/me/w20 | 8.7265 us, 2.7948 us | | |
| `adc_convert` tt, the tree of commit c19f5ec, machine idle | /tmp/me/conv_c19 | codes 56, 112, 169, 0 | 113 | 31298 |

The last run repeats a bench of the first pass on its own tree. It took 113 CPU-s here against
85 to 97 s in the records above, so this machine ran some 15 % to 30 % slower on 2026-12-26.

### 10.3 Whole sign-off runs

The runs below are `bash .ci/run` on a clean clone with the shared folder beside it, on this
8-core machine with nothing else running. The seconds by bench are the sums of each run folder's
time from its deck to its last file, so they include the waiting of a run for a core and, for
the model benches, for the shared block run.

| Bench            | Runs | Seconds, 51c2c18 | Seconds, 5f27c2a | Each, 5f27c2a (s) |
|------------------|-----:|-----------------:|-----------------:|------------------:|
| ramp_inl         |  123 |             9342 |             8340 |                68 |
| pd_current       |    3 |              727 |              705 |               235 |
| auto_convert     |    3 |              727 |              531 |               177 |
| adc_convert      |    3 |              434 |              404 |               135 |
| model_agreement  |    3 |              417 |              402 |               134 |
| macro_power      |    1 |              243 |              234 |               234 |
| wakeup           |    3 |              253 |              179 |                60 |
| model_linearity  |    3 |              196 |              165 |                55 |
| logic_flow       |    1 |              107 |               97 |                97 |
| model_sndr       |    3 |               63 |               79 |                26 |
| the rest         |   22 |               75 |               75 |                   |

The run of commit 51c2c18 took 1700 s of wall time and 210 CPU-minutes of user time, and
`signoff/adc.toml` ended in SIGNOFF FAIL: every row was met, but its planted model fault was
aimed at `model_sndr`, a stretch row, and a fault on a row that gates nothing judges nothing.
It also ran the whole of `make convert` on a fresh clone beside the sign-off.

The run of commit 5f27c2a, with the cuts of section 10.1 and the comparator tail fault, took
1555 s of wall time and 187 CPU-minutes of user time (1.4 of system time), and both
configurations ended in SIGNOFF PASS, with every planted fault caught. Against the run of
51c2c18 every row gave the same figure except those that the release at 3 us and the shorter
wake-up run move: the nominal ramp INL at tt 0.27067 mV (0.27174), the worst mismatch INL
0.33052 mV at ff_hot sample 26 (0.32335), the restart error at ss_cold 0.00145 counts
(0.00031) and the wake-up at ss_cold 8.7265 us (8.7315). The `macro_power` figures equal those
of `/tmp/me/mp` to every digit. The spec benches took 1540 s with all eight cores busy and the
planted faults 8 s. On a machine with 2 cores the whole run would take about 95 minutes.

The run of commit 77bc47b, which differs from 5f27c2a in the controller testbench's wait task,
the power curves' use of the bench's own auto-mode formula and records, took 1600 s of wall
time and 193 CPU-minutes of user time, and both configurations ended in SIGNOFF PASS with every
planted fault caught. `make convert` on a fresh clone of commit 505efa6 printed the codes 56,
112, 169 and 0.

## 11. The power cut, the model benches' own block runs and the machine's speed

### 11.1 Changes

Each model bench now runs its own two block decks (`model/ramp_params.sp` and
`model/comparator_params.sp`) in its own run folder, so the three model benches of a corner
simulate their block runs three times where one shared run served them before. The run
folders of a model bench at tt on the final tree (`/tmp/pwr/models`, 2026-12-26) each hold
`ramp_params.log` and `comparator_params.log` of their own, and the three benches gave the
figures of the shared run to every digit (code error 0, DNL 0.24759, SNDR 59.546 dB).

The power cut changed the blocks that the ramp bench simulates 123 times. The ramp bench's
nominal run at tt was timed on three trees side by side, each with one ngspice thread and
nothing else running, as

    /usr/bin/time -f "%U %e" signoff sim signoff/adc.toml ramp_inl --corner tt --samples 0 --out /tmp/pwr/speed_TREE

| Tree                                                       | CPU (s) | Time points |
|------------------------------------------------------------|--------:|------------:|
| commit 9c52024, before the power cut                       | 130.6   | 40828       |
| the ramp generator's new leg and output stage alone        | 104.2   | 34428       |
| the new bias and ladder alone                              | 135.6   | 40828       |

The ramp generator's compact phase generator takes a fifth off each ramp run, and the bias
and ladder add 4 %.

### 11.2 The machine's speed

The same deck on the same tree runs at different speeds on different days here. The
`adc_convert` run at tt of the first pass's tree, repeated alone on an idle machine, is the
yardstick of section 10.2.

| Date and time (UTC)  | Tree    | CPU (s) | Time points | Folder                 |
|----------------------|---------|--------:|------------:|------------------------|
| 2026-12-25           | 60da782 | 85      | 27924       | section 3.1            |
| 2026-12-26, morning  | c19f5ec | 113     | 31298       | /tmp/me/conv_c19       |
| 2026-12-26, 09:40    | 9c52024 | 177     | 31310       | /tmp/pwr/calib_conv   |

The last two runs take the same number of time points, so the machine did 1.57 times less
work in a CPU-second at 09:40 than when the clean-clone run of commit 5f27c2a was timed.

### 11.3 Whole sign-off run

The run below is `bash .ci/run` on a clean clone of commit df4535c with the shared folder
beside it, started at 09:42 on 2026-12-26 with nothing else running. Both configurations ended
in SIGNOFF PASS with every planted fault caught. The run took 4008 s of wall time and
499 CPU-minutes of user time (2.6 of system time), against 30 minutes and 200 CPU-minutes. The
seconds by bench are the sums of each run folder's time from its netlist to its last file, as
in section 10.3.

| Bench            | Runs | Seconds, 5f27c2a | Seconds, df4535c | Each, df4535c (s) |
|------------------|-----:|-----------------:|-----------------:|------------------:|
| ramp_inl         |  123 |             8340 |            21273 |               173 |
| pd_current       |    3 |              705 |             2018 |               673 |
| adc_convert      |    3 |              404 |             1176 |               392 |
| model_agreement  |    3 |              402 |             1123 |               374 |
| auto_convert     |    3 |              531 |             1056 |               352 |
| model_linearity  |    3 |              165 |             1024 |               341 |
| model_sndr       |    3 |               79 |              781 |               260 |
| wakeup           |    3 |              179 |              494 |               165 |
| macro_power      |    1 |              234 |              475 |               475 |
| logic_flow       |    1 |               97 |              204 |               204 |

Every bench took 2 to 3 times its time of the run of commit 5f27c2a, the ramp bench 2.5
times, although a nominal ramp run on the new blocks takes a fifth fewer time points and a
fifth less CPU time than one on the old blocks at the same moment (section 11.1). A lone run
of the yardstick deck was 1.57 times slower than on the morning of the same day (section
11.2), and the eight runs at once of the sign-off slowed each other further. The run
therefore shows no more than that the CI budget is not met on the machine as it ran then.

The model benches' own block runs show in `model_linearity` and `model_sndr`, which took
1024 s and 781 s against 165 s and 79 s with the shared run. At the speed of the rest of the
run, about 2.6 times slower, the shared run's benches would have taken about 640 s, so the
own block runs cost some 1170 s, about 20 CPU-minutes here and 7.5 at the speed of the run
of commit 5f27c2a, against the 4.4 CPU-minutes estimated at review.

## 12. Every analog block drawn

### 12.1 Whole sign-off run before the four layouts

The run below is `bash .ci/run` on a clean clone of commit aa3cd1b with the shared folder beside
it and an empty home, started at 12:15 on 2026-12-26. Three layout jobs ran beside it at
`nice -n 19`, with at most two processes each, and the yardstick deck of section 11.2 took
123 CPU-s alone at 12:12 (`/tmp/pwr/yard_1212`, 31,310 time points), against 113 s and 177 s
before. Both configurations ended in SIGNOFF PASS with every planted fault caught, in 2009 s of
wall time and 234 CPU-minutes of user time (1.9 of system time).

| Bench            | Runs | Seconds | Each (s) |
|------------------|-----:|--------:|---------:|
| ramp_inl         |  123 |    9842 |       80 |
| pd_current       |    3 |    1075 |      358 |
| auto_convert     |    3 |     661 |      220 |
| model_linearity  |    3 |     641 |      214 |
| adc_convert      |    3 |     590 |      197 |
| model_agreement  |    3 |     588 |      196 |
| model_sndr       |    3 |     533 |      178 |
| macro_power      |    1 |     295 |      295 |
| wakeup           |    3 |     266 |       89 |
| logic_flow       |    1 |     156 |      156 |

The seconds are each run folder's time from its netlist to its last file. A model bench runs
its block decks, and `model_agreement` also its whole-circuit conversion, at once, so their CPU
time is up to twice the folder time: `model_agreement` at tt simulated 235 s of conversion and
172 s of ramp beside each other (`/tmp/pwr/int5_tt`). The ramp bench's 120 mismatch runs alone
take some 160 CPU-minutes at this speed, four fifths of the budget.

### 12.2 The ramp bench on extracted neighbours

A nominal ramp run at tt with all five blocks extracted took 96.9 CPU-s alone (`signoff sim
signoff/adc.toml ramp_inl --corner tt --samples 0 --out /tmp/pwr/ramp_all_tt`, 34,432 time
points), against 89 s of folder time for the same run in the sign-off run of section 12.1 with
the ramp generator alone extracted (34,427 time points). The share of each block was not
measured.

### 12.3 Solver settings tried on the ramp bench

The nominal tt ramp run of section 12.1 was repeated from its own folder (`/tmp/pwr/prof`) with
one change each. The repeats shared the machine, so only their time points and figures are
compared. The baseline read 0.27957 mV and 888.054 counts in 34,427 time points.

| Change                                   | Time points | INL (mV) | High count | Kept |
|------------------------------------------|------------:|---------:|-----------:|------|
| `chgtol=1e-13`                           |      29,974 |  0.30192 |    888.054 | no   |
| `method=gear`                            |      56,034 |  0.29212 |    888.052 | no   |
| `method=gear chgtol=1e-13`               |      33,314 |  0.26935 |    888.043 | no   |
| `bypass=1`                               |      34,427 |  3.07405 |    838.056 | no   |
| sine clock source, no edge breakpoints   |       1,242 |     none |       none | no   |
| no comparator on RAMP                    |      34,427 |  0.21513 |    887.071 | no   |

On the all-extracted run of section 12.2 (`/tmp/pwr/prof2`, 34,432 points, 0.28175 mV,
887.068 counts) a truncation factor of 25 took 32,170 points (0.27507 mV), 40 took 29,979
(0.27608 mV), and 25 with `chgtol=1e-13` 28,954 (0.27886 mV, 888.057 counts).

A coarser charge tolerance moves the INL by 0.022 mV for a tenth fewer points, device bypass
breaks the ramp, and a sine clock lets the step grow past the clock edges so that the leg
never switches. The comparator adds 0.065 mV of INL and a count to the high end point, through
its kick on RAMP when it trips, so it stays as the ramp's load. The truncation factors were
refused in section 8 for moving the ff_hot INL by a tenth of its margin. None of these was
kept.

### 12.4 The model's block run

The model's ramp deck (`model/ramp_params.sp`) now stops once the ramp passes 0.905 V after the
reset's release, at 103.5 us in place of 110 us at tt. Every parameter, the INL profile and
the DNL of `model_linearity` at tt are the same to every digit (`/tmp/pwr/int5_tt` against
`/tmp/pwr/ml_stop`), and the nine block runs of a sign-off run take some 90 CPU-s less.

### 12.5 Whole sign-off run with every block drawn

The run below is `bash .ci/run` on a clean clone of commit 5665604 with the shared folder beside
it and an empty home, started at 14:17 on 2026-12-26 with nothing else running. All six
configurations ended in SIGNOFF PASS with every planted fault caught (`signoff/adc.toml`: 28 of 28
spec items and 3 of 3 faults; each block's own configuration: drc, lvs, pex, its row at every
corner and its layout fault). The run took 2504 s of wall time and 300 CPU-minutes of user time
(2.3 of system time), against 30 minutes and 200 CPU-minutes. The yardstick deck of section 11.2
took 143.6 CPU-s alone right after it (`/tmp/pwr/yard_1502`, 31,310 time points), against 123 s
at 12:12 and 113 s when the run of commit 5f27c2a met the budget.

| Bench            | Runs | Seconds, aa3cd1b | Seconds, 5665604 | Each, 5665604 (s) |
|------------------|-----:|-----------------:|-----------------:|------------------:|
| ramp_inl         |  123 |             9842 |            12561 |               102 |
| pd_current       |    3 |             1075 |             1178 |               393 |
| auto_convert     |    3 |              661 |              753 |               251 |
| adc_convert      |    3 |              590 |              671 |               224 |
| model_agreement  |    3 |              588 |              657 |               219 |
| model_linearity  |    3 |              641 |              570 |               190 |
| model_sndr       |    3 |              533 |              473 |               158 |
| macro_power      |    1 |              295 |              397 |               397 |
| wakeup           |    3 |              266 |              272 |                91 |
| logic_flow       |    1 |              156 |              143 |               143 |

The four block configurations took 176 s for the ladder's three ramp runs and under a minute
each for the others. Scaled by the yardstick to the speed at which the budget was last met,
the run would take some 237 CPU-minutes, so the budget is not met on this tree at either speed.
The ramp bench grew by 28 % per run, of which the extracted neighbours account for about 9 %
(section 12.2) and the machine's speed for the rest. Its 120 mismatch runs alone take about
200 CPU-minutes here, and every setting of section 12.3 that would cut them moved a figure. On
a machine with 2 cores at this speed the run would take some 150 minutes, over the 120 minutes
at which CI is cut.

### 12.6 Whole sign-off run after the comparator's input shielding

The comparator's INP and INN were then parted by VSS shields (`runs/comparator_layout.md`,
section 9), and `bash .ci/run` was made again on a clean clone of commit fdee952, started at
15:27 on 2026-12-26 with nothing else running. All six configurations ended in SIGNOFF PASS with
every planted fault caught. The run took 2620 s of wall time and 318 CPU-minutes of user time
(2.4 of system time), and the yardstick deck took 154.5 CPU-s alone right after it
(`/tmp/pwr/yard_1613`, 31,310 time points), so the machine was slower again. Scaled to the speed
at which the budget was last met, the run would take some 233 CPU-minutes.

| Bench            | Runs | Seconds | Each (s) |
|------------------|-----:|--------:|---------:|
| ramp_inl         |  123 |   13514 |      110 |
| pd_current       |    3 |    1184 |      395 |
| auto_convert     |    3 |     771 |      257 |
| adc_convert      |    3 |     732 |      244 |
| model_agreement  |    3 |     655 |      218 |
| model_linearity  |    3 |     576 |      192 |
| model_sndr       |    3 |     516 |      172 |
| macro_power      |    1 |     376 |      376 |
| wakeup           |    3 |     302 |      101 |
| logic_flow       |    1 |     159 |      159 |

The CI budget is not met by this run either.

# Ramp restart after an overrange conversion

## 1. Case

The controller ends an overrange conversion at the clock on which its count reaches 1025,
1026 clocks after the release, and takes the next `start` 17 clocks later. The reset switch
must bring C_R from about 1 V above VLOW back to its reset level in those 1.7 us. The
`ramp_inl` testbench now runs that sequence with fixed clock times. The reset is released at
6 us, taken again at 108.6 us and released again at 110.3 us. The figure `restart_counts` is
the difference of the two reset levels (RAMP - VLOW, 50 ns before each release) in counts of
the measured slope, and the project row `ramp_restart` holds it to a quarter count.

## 2. Runs

Both runs are `signoff sim signoff/adc.toml ramp_inl --corner C --samples 0` on the
schematic, 2026-12-25. The first uses the ramp generator of commit 9db2d74 with the new
testbench, and the second uses the reset switch XMR widened from w = 0.42 um to 1.68 um
(l = 1 um), with its two dummies at w = 0.84 um, l = 1 um so that each keeps half its gate
area.

The table below gives both.

| Corner  | XMR w (um) | start_mv | restart_mv | restart_counts | inl_mv | high_count | slope (mV/us) | CPU (s) |
|---------|-----------:|---------:|-----------:|---------------:|-------:|-----------:|--------------:|--------:|
| ss_cold | 0.42       | 2.458    | 6.003      | 7.06           | 0.0967 | 937.07     | 8.503         | 71      |
| ss_cold | 1.68       | 0.507    | 0.0002     | 0.0003         | 0.0987 | 939.12     | 8.501         | 66      |
| tt      | 1.68       | 0.466    | -0.0002    | 0.0002         | 0.1049 | 899.05     | 8.888         | 67      |
| ff_hot  | 1.68       | 0.463    | 0.0001     | 0.0001         | 0.1461 | 844.05     | 9.470         | 73      |

## 3. Result

The narrow switch leaves 7 counts at ss_cold, so a conversion after a full-scale one would
read about 7 counts low. The reset switch saturates for the first part of the discharge and
then settles with a time constant of start_mv / slope (0.29 us at ss_cold), which leaves
e^-5 and more of the swing at the release. Four times the width cuts both the saturated
phase and the time constant by four, and the restart error falls below 0.001 count at
every corner. The reset level (start_mv) drops with the on-resistance from 2.46 mV to
0.51 mV at ss_cold, so the span count rises by 2 counts and the typical codes by about 2.

A longer reset window in the controller would also have cleared the error, at the cost of
a longer shortest conversion cycle and longer whole-circuit testbenches. The switch was
widened because it costs neither, and its off leakage and channel charge stay small
against the ramp current and C_R (inl_mv at ff_hot 0.146 mV against 0.148 mV before).

The testbench no longer ends with `stop when`. The message "Too many iterations without
convergence" that followed every stop was the interrupted analysis reporting a stale error
text, left by the first Newton attempt of the operating point, which ngspice then solved
by stepping. Without the stop the run ends cleanly, so a real convergence failure will
show.

# Ramp high count, attempt 2

## 1. Design

A switched-capacitor leg is placed in parallel with R_VI, so that about 70 % of the
V-to-I current is set by a capacitor ratio and the clock. C_S (one cap_mim_m3_1 of
7.8 um x 7.8 um, 126 fF) is switched between node S and VSS at 10 MHz and moves
about 100 fC a cycle. R_VI is now thirty res_high_po_0p35 segments of l = 60.67 um
(1.83 MOhm at tt) and carries the other 30 %. Because C_S and C_R are both MIM, the
leg's share of the slope follows C_S/C_R and the MIM corner cancels, and only the
resistor's share keeps the RC spread. The two phases are generated inside the block
from CLK by a NAND, two cross-coupled NORs and delay inverters, and PD holds p1 low
and p2 high. About 10 pF of lvt MOS capacitance on S keeps the charge steps near
10 mV, and the Miller zero (200 kOhm in series with 1.94 pF) is placed against the
pole that it adds to the loop.

## 2. Result

The figures below were taken on 2026-12-25 with the `ramp_inl` testbench (schematic,
no mismatch samples). The INL is the largest deviation from a least-squares line
between 0.1 V and 0.9 V.

| Corner  | high_count | slope (mV/us) | start (mV) | INL (mV) |
|---------|-----------:|--------------:|-----------:|---------:|
| tt      |     896.05 |         8.880 |       2.05 |    0.076 |
| ss_cold |     935.07 |         8.498 |       2.46 |    0.091 |
| ff_hot  |     842.0  |         9.448 |       1.86 |    0.081 |

The ss_cold span now takes 935.1 counts, 88 counts inside the limit of 1023, and the
tt span is centred at 896.05 counts. Three mismatch samples at tt gave 887.0 to
894.0 counts (sigma 3.6 counts) and an INL of 0.076 to 0.080 mV. Three samples at
ss_cold gave 925.1 to 934.1 counts and an INL of 0.083 to 0.096 mV.

The loop stays stable with the leg. For the AC analysis the clock is held high, so
p1 keeps C_S on S, and the leg's average conductance f C_S is represented by a
791 kOhm resistor from S to ground in the testbench. The phase margin is 89.5, 94.5
and 82.3 degrees at tt, ss_cold and ff_hot.

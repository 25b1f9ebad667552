# Supply power by block at the typical corner

## 1. Run

The testbench `runs/power/adc_power.sp` repeats the stimulus, the integration settings and
the measurement window of `adc_convert`: wake-up, then four conversions of 150, 200, 250
and 100 mV, with the power averaged from the first `start` at 22 us to 50 ns after the
fourth end of conversion. Its top level is that of `spice/adc_core.spice` (the same
blocks, boundary buffers, bridges, controller and wire loads) with the supply pins split,
so that each analog block's VDD and each boundary buffer's VDDD pass through their own
0 V sense source. The ladder is the only load on VREF, so the reference's power is that of
the VREF source.

The run was made outside CI on 2026-12-25 as

```
make rtl gds
signoff sim runs/power/power.toml adc_power --corner tt --samples 0 --out /tmp/power_c/x
```

where `runs/power/power.toml` includes `signoff/adc.toml` and adds the testbench. It ran at
tt (1.8 V, 27 C, VREF 1.2 V) in 99 s of CPU time on one core. A first run, before the four
samples of the ramp generator's current between clock edges were added, printed the same
figures to every digit. The ramp generator was simulated from its extracted layout (Magic,
capacitance only) and the other blocks from their schematics, as in every whole-circuit
testbench. The work tree stood at commit bb2cc72, whose `spice/`, `layout/` and extracted
ramp generator are those of commit 494cd27, the last whole sign-off run. The controller was
compiled from the work tree's `rtl/adc_ctrl.sv`, which held an uncommitted change that
takes `start` on its synchronised rising edge. With this stimulus it releases the ramp on
the same clocks as the committed controller: the four codes (56, 112, 169 and 0) and the
four end-of-conversion times (28.152, 43.752, 63.452 and 66.352 us) equal those of
`adc_convert` at tt in the 494cd27 run.

## 2. Results

The table below gives the average power of each supply branch over the 44.40 us window.

| Branch                          | Supply | Power (uW) | Current (uA) |
|---------------------------------|--------|-----------:|-------------:|
| Bias (`bias`)                   | VDD    |    7.161   |      3.978   |
| Ramp generator (`ramp_gen`)     | VDD    |   20.104   |     11.169   |
| Track-and-hold (`track_hold`)   | VDD    |    0.0072  |      0.0040  |
| Comparator (`comparator`)       | VDD    |   17.184   |      9.547   |
| Reference, ladder (`ladder`)    | VREF   |    5.999   |      4.999   |
| Buffer of CLK                   | VDDD   |    2.014   |      1.119   |
| Buffer of PD                    | VDDD   |    0.00005 |      0.00003 |
| Buffer of START                 | VDDD   |    0.0025  |      0.0014  |
| Buffer of the comparator output | VDDD   |    0.0021  |      0.0011  |
| Buffer of TRACK                 | VDDD   |    0.0099  |      0.0055  |
| Buffer of the ramp reset        | VDDD   |    0.0214  |      0.0119  |
| Boundary buffers together       | VDDD   |    2.049   |      1.139   |
| Total                           |        |   52.504   |              |

The total, 52.5044 uW, equals the sum of the three supply sources in the same run and
differs from `adc_convert`'s `power_uw` at tt in the 494cd27 run (52.5045 uW) by 0.0001 uW,
or 0.0002 %. The sense sources therefore neither lose current nor change the solution.
The controller draws nothing in this figure, because d_cosim has no supply.

## 3. Notes

The bias branch holds its own two 1 uA core branches and the two 1 uA outputs (IB_RAMP and
IB_COMP), which are sunk in the diodes of the ramp generator and the comparator, so the
bias block draws 4 uA where the architecture's budget listed 2 uA.

The ramp generator draws 8.12 uA from VDD 25 ns after the clock's rising edge and
9.23 uA 25 ns after its falling edge, in conversion 3 (`ramp_gen_quiet_uw` gives 15.62 uW
for their mean). The rest of its 20.1 uW average, some 4.5 uW, is drawn near the clock
edges, where the leg's phase generator switches. Between the edges it draws nearly twice
the 4.6 uA of the architecture's budget (op-amp 3 uA, V-to-I branch and ramp current
1.6 uA). The difference has not been analysed.

The analog blocks, the reference and the buffers draw 52.5 uW against the architecture's
budget of 34 uW and the limit of 80 uW. The controller's own power will come from the flow.

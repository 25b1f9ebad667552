# denslope ADC10SS: 10-bit single-slope ADC macro on SKY130A

ADC10SS is a 10-bit single-slope analog-to-digital converter hard macro for SKY130A. It
converts one input between 0.1 V and 0.9 V at up to 8 kS/s from a 10 MHz clock and a 1.2 V
reference, runs from 1.7 V to 1.9 V over 0 C to 70 C, and has a power-down pin. A linear
ramp starts at the low end point, and the controller counts clock periods until a
continuous-time comparator sees the ramp cross the held input.

## 1 Block diagram

The diagram below shows the five analog blocks, the controller and the signals between them.

```
   VREF 1.2 V                                               VDD
      |                                                      |
 +----------+ VSPAN 0.8 V      +-------------------------------------+
 |  ladder  |----------------->| ramp_gen                            |
 | res_high |                  |  op-amp -> OA ==== FG -> follower   |
 |  _po     | VLOW 0.1 V       |  R_VI || switched-C leg (CLK)       |  RAMP
 |          |----------------->|  8:1 cascoded lvt PMOS mirror      |--------+
 +----------+                  |  C_R on VLOW, reset switch across   |        |
      ^ PD                     +-------------------------------------+        |
 +----------+ IB_RAMP                  ^ RST          ^ CLK                    |
 |   bias   |------------------------>-+              |               +-------v------+
 | const-gm |  IB_COMP -------------------------------------------->  |  comparator  |
 +----------+                                                         | folded lvt   |--+
                                                                      +-------^------+  |
  VIN --1k--> track_hold (lvt T-switch gate, 8 pF MIM) ------ HOLD ----------+        |
                    ^ TRACK                                                             |
                    |                                                                   |
   CLK, PD, START -->  adc_ctrl (SystemVerilog) <---- cmp (kit buffer) -----------------+
                       TRACK, RST (kit buffers), CODE[9:0], EOC, READY
```

The ramp capacitor's bottom plate sits on VLOW and its reset switch lies across its two
plates, so a reset returns no charge to the ladder and the ramp starts exactly at the low
end point. This charge-neutral ramp reset sets the design apart. A switched-capacitor leg
clocked at 10 MHz carries most of the V-to-I current beside the res_high_po resistor, so
most of the slope follows a ratio of MIM capacitors and the clock rather than R x C.

## 2 Results

The table below is the `spec/table.md` of the whole sign-off run, `signoff run
signoff/adc.toml`, as `.ci/run` makes it on a clean clone (2026-12-25; 21 to 23 minutes
on 8 cores in two such runs). Every figure comes from the schematic: the blocks are
simulated from their SPICE netlists, and no layout is drawn or extracted yet. The run ends in SIGNOFF OPEN, not SIGNOFF
PASS: the rows of the real-number model and of the controller's logic flow are not built
yet, and they and every other open item stand in `signoff/pending`. Where a corner is named,
the figure is the worst over tt, ss_cold and ff_hot; the mismatch rows take 40 samples at
each corner. The last four rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ramp INL against a best-fit line over 0.1 to 0.9 V | at most 0.8 | 0.14788 | mV | ff_hot | 0.096697 | 0.14788 | met on the schematic |
| Count at which the ramp crosses the high end point | at most 1023 | 937.07 |  | ss_cold | 842.06 | 937.07 | met on the schematic |
| Ramp INL, every sample of a 40-run mismatch set | at most 0.8 | 0.24005 | mV | ss_cold sample 4 | 0.06661 | 0.24005 | met on the schematic |
| High end point count, every sample of a 40-run mismatch set | at most 1023 | 974.07 |  | ss_cold sample 26 | 806.06 | 974.07 | met on the schematic |
| Power-down release to ramp current within 0.1 % of final | at most 20 | 8.5245 | us | ss_cold | 2.4529 | 8.5245 | met on the schematic |
| Phase margin of the V-to-I converter loop | at least 60 | 84.731 | deg | ff_hot | 84.731 | 96.566 | met on the schematic |
| Supply ramp to bias current within 1 % of final | at most 20 | 2.9747 | us | ss_cold | 2.2905 | 2.9747 | met on the schematic |
| Held input change over one conversion, in nominal counts | at most 0.5 | 0.12062 |  | ff_hot | 0.006832 | 0.12062 | met on the schematic |
| Highest input at which the comparator trips within one count | at least 0.9 | 1 | V | tt | 1 | 1 | met on the schematic |
| Comparator input noise, 1 kHz to 10 MHz, at its trip point | at most 0.25 | 0.14576 | mV | ff_hot | 0.14167 | 0.14576 | met on the schematic |
| Codes for 50, 100 and 150 mV against the nominal-slope codes | at most 8 | 1 |  | tt | 1 | 1 | met on the schematic |
| Difference of the two code steps, scaled by the measured slope | at most 3 | 1.0596 |  | ff_hot | 2.7046e-14 | 1.0596 | met on the schematic |
| Active power with the reference current | at most 80 | 42.344 | uW | tt | 42.344 | 42.344 | met on the schematic |
| Power-down current of the analog blocks | at most 200 | 0.42026 | nA | ff_hot | 0.1309 | 0.42026 | met on the schematic |
| Model codes against whole-circuit codes | at most 2 |  |  |  |  |  | not measured |
| Model DNL at the worst corner | at most 0.5 |  |  |  |  |  | not measured (stretch) |
| Model missing codes at the worst corner | at most 0 |  |  |  |  |  | not measured (stretch) |
| Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included | at least 56 |  | dB |  |  |  | not measured (stretch) |
| Failures of the self-checking controller bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Gain error, untrimmed | no limit | 0 | % | tt | -6.25 | 5.3571 | measured on the schematic (stretch) |
| Offset at the low end point, untrimmed | no limit | -1 |  | tt | -3 | -0.5 | measured on the schematic (stretch) |
| Ramp generator area | no limit |  | um2 |  |  |  | not measured (stretch) |
| Lowest input at which the comparator trips within one count | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic |
| Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts | at most 0.5 | 0.18861 |  | ss_cold | 0 | 0.18861 | met on the schematic |
| Code of an input at the low end point, which must not read full scale | at most 8 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply | at most 1.7 | 1.5829 | V | ss_cold | 1.2639 | 1.5829 | met on the schematic |

## 3 Use

The project needs the `signoff` sign-off tool, ngspice 45 with d_cosim, Icarus Verilog 13,
Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with NumPy and the
SKY130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every miss stands on the pending list in
`signoff/pending`, which CI prints.

Two commands do all the work on a fresh machine. The first runs a whole-circuit conversion at
the typical corner and prints its codes, and the second installs the packages and passes the
tests.

```
make convert
bash .ci/run
```

`make test` runs the tests without the installs, and `make sim BENCH=ramp_inl CORNER=ss_cold`
runs one bench at one corner. `make gds` draws the ramp generator into
`build/gds/ramp_gen.gds`, and `make png` renders `doc/img/ramp_gen_layout.png` from it.
`make crossings` runs each block's shortest bench at the five process and supply crossings
outside CI, recorded in `runs/crossings.md`.

## 4 Contents

The files are laid out as follows.

| Path | Contents |
|------|----------|
| `spice/` | the five blocks, one hand-written subcircuit a file, and the top level `adc_core.spice` |
| `layout/` | the ramp generator's klayout.db script and the script that renders its picture |
| `rtl/adc_ctrl.sv` | the controller |
| `benches/` | one ngspice deck a bench, and the controller's d_cosim wrapper |
| `tools/` | measurement post steps (ramp INL fit, settling search, noise integral) |
| `tests/` | tests of the tools, and planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`adc.toml`, `ramp_gen.toml`), the locked limits and the pending list |
| `doc/` | design review table, design notes and the layout picture |
| `runs/` | records of design attempts, the crossings and the CPU time of the benches |

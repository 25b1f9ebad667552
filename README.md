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

The table below is the `spec/table.md` of `signoff run signoff/adc.toml` in the run that
`.ci/run` made on a clean clone of commit 494cd27 (2026-12-25, 32 min 9 s on 8 cores,
238 CPU-minutes of user time). The run of commit f8b2998, whose benches and circuits are
the same, gave the same table in 30 min 13 s and 224 CPU-minutes. The ramp generator is simulated from its drawn layout,
extracted by Magic with capacitance only, in every bench that holds it. The bias, ladder,
track-and-hold and comparator are simulated from their schematics with estimated wire
loads. The Source column gives what each row's bench simulated, because signoff calls every
row "on the schematic" whose bench holds any block without a layout. The run ends in SIGNOFF
OPEN, not SIGNOFF PASS, because the model, the controller's bench and reset test and its
flow are not built yet. They stand in `signoff/pending` with every other open item. Where a
corner is named, the figure is the worst over tt, ss_cold and ff_hot, and the mismatch rows
take 40 samples at each corner. The last six rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Ramp INL against a best-fit line over 0.1 to 0.9 V | at most 0.8 | 0.26849 | mV | tt | 0.23676 | 0.26849 | met on the schematic | extracted ramp generator |
| Count at which the ramp crosses the high end point | at most 1023 | 933.53 |  | ss_cold | 840.52 | 933.53 | met on the schematic | extracted ramp generator |
| Ramp INL, every sample of a 40-run mismatch set | at most 0.8 | 0.31235 | mV | tt sample 30 | 0.21909 | 0.31235 | met on the schematic | extracted ramp generator |
| High end point count, every sample of a 40-run mismatch set | at most 1023 | 984.54 |  | ss_cold sample 11 | 814.52 | 984.54 | met on the schematic | extracted ramp generator |
| Power-down release to ramp current within 0.1 % of final | at most 20 | 8.6905 | us | ss_cold | 2.7768 | 8.6905 | met on the schematic | extracted ramp generator |
| Phase margin of the V-to-I converter loop | at least 60 | 87.526 | deg | ff_hot | 87.526 | 98.718 | met on the schematic | extracted ramp generator |
| Supply ramp to bias current within 1 % of final | at most 20 | 2.9747 | us | ss_cold | 2.2905 | 2.9747 | met on the schematic | schematic |
| Held input change over one conversion, in nominal counts | at most 0.5 | 0.01232 |  | ff_hot | 0.00448 | 0.01232 | met on the schematic | schematic |
| Highest input at which the comparator trips within one count | at least 0.9 | 1 | V | tt | 1 | 1 | met on the schematic | schematic |
| Comparator input noise, 1 kHz to 10 MHz, at its trip point | at most 0.25 | 0.14576 | mV | ff_hot | 0.14167 | 0.14576 | met on the schematic | schematic |
| Codes for 50, 100 and 150 mV against the nominal-slope codes | at most 8 | 1 |  | tt | 1 | 1 | met on the schematic | extracted ramp generator |
| Difference of the two code steps, scaled by the measured slope | at most 3 | 0.99512 |  | tt | 0 | 0.99512 | met on the schematic | extracted ramp generator |
| Active power with the reference current | at most 80 | 52.505 | uW | tt | 52.505 | 52.505 | met on the schematic | extracted ramp generator |
| Power-down current of the analog blocks | at most 200 | 0.5276 | nA | ff_hot | 0.08865 | 0.5276 | met on the schematic | extracted ramp generator |
| Model codes against whole-circuit codes | at most 2 |  |  |  |  |  | not measured | not built |
| Model DNL at the worst corner | at most 0.5 |  |  |  |  |  | not measured (stretch) | not built |
| Model missing codes at the worst corner | at most 0 |  |  |  |  |  | not measured (stretch) | not built |
| Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included | at least 56 |  | dB |  |  |  | not measured (stretch) | not built |
| Failures of the self-checking controller bench | at most 0 |  |  |  |  |  | not measured | not built |
| Unknown outputs after reset | at most 0 |  |  |  |  |  | not measured | not built |
| Worst setup slack, slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack, slow and fast, 5 % derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured | not built |
| Gain error, untrimmed | no limit | 0.89286 | % | tt | -5.3571 | 4.4643 | measured on the schematic (stretch) | extracted ramp generator |
| Offset at the low end point, untrimmed | no limit | -0.5 |  | tt | -0.5 | 0 | measured on the schematic (stretch) | extracted ramp generator |
| Ramp generator area | no limit | 74382 | um2 | the bounding box of ramp_gen | 74382 | 74382 | measured (stretch) | layout |
| Lowest input at which the comparator trips within one count | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic | schematic |
| Held input change over one conversion at 1.7 V and 70 C, in nominal counts | at most 0.5 | 0.01008 |  | ff_hot temp=70 vdd=1.7 | 0.005824 | 0.01008 | met on the schematic | schematic |
| Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts | at most 0.5 | 0.051296 |  | ss_cold | 0 | 0.051296 | met on the schematic | schematic |
| Code of an input at the low end point, which must not read full scale | at most 8 | 0 |  | tt | 0 | 0 | met on the schematic | extracted ramp generator |
| Second ramp start against the first, after an overrange ramp and the shortest reset window, in counts | at most 0.25 | 0.00035667 |  | ff_hot | 1.3845e-05 | 0.00035667 | met on the schematic | extracted ramp generator |
| Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply | at most 1.7 | 1.2224 | V | ss_cold | 1.2001 | 1.2224 | met on the schematic | extracted ramp generator |

The drawn ramp generator is signed off alone by `signoff run signoff/ramp_gen.toml` in the
same CI run, which ends in SIGNOFF PASS. Its results are listed below.

| Check or row | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no error |
| LVS (Magic and Netgen) | match |
| Extraction (capacitance only) | 4.63 pF of wiring |
| Phase margin of the V-to-I loop on the extracted block, at least 60 deg | 93.6 deg at tt, 98.7 deg at ss_cold, 87.5 deg at ff_hot |
| Planted layout fault (`tests/faults/ramp_gen_ramp_via_open.patch`, the via3 under C_R's RAMP strap left out) | caught by LVS |
| Size | 201.12 um x 369.84 um, 74,382 um2 |

The layout is drawn by `layout/ramp_gen.py` and shown below (`make png`). The 7 x 7 MIM array
at the top holds C_R's 25 units inside a ring of dummies on VLOW, with C_S beside it. The
transistor rows below hold the mirror in common centroid (three unit rows and three cascode
rows, output unit at the centre, dummies at each end), the op-amp with its ABBA input and
load pairs, the follower, the smoothing capacitance and the leg's clock logic. R_VI's strips
and the Miller capacitor sit beside the rows. Each net is wired by one met2 track in the
channel below each row and, where it spans rows, one met3 spine on the left.

![Ramp generator layout](doc/img/ramp_gen_layout.png)

Two of the CI budgets were missed in both runs. They took 30 min 13 s and 32 min 9 s on 8
cores against 30 minutes, and 224 and 238 CPU-minutes of user time against 200, of which the
123 ramp runs took 203 and 214 (99 s and 104 s each) on the extracted block. The faster tolerances that had fitted the budget on
the schematic read up to 1.5 mV of false INL on the extracted block (`runs/ci_time.md`). On
a machine with 2 cores the run would take close to the 120-minute limit.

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

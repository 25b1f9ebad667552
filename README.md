# denslope ADC10SS: 10-bit single-slope ADC macro on SKY130A

ADC10SS is a 10-bit single-slope analog-to-digital converter hard macro for SKY130A. It
converts one input between 0.1 V and 0.9 V at up to 8 kS/s from a 10 MHz clock and a 1.2 V
reference, runs from 1.7 V to 1.9 V over 0 C to 70 C, and has a power-down pin. A linear
ramp starts at the low end point, and the controller counts clock periods until a
continuous-time comparator sees the ramp cross the held input. In auto power-down mode
(pin AUTO_PD) the analog blocks sleep between conversions and wake for each one, so that
the power falls with the sample rate.

The datasheet, `doc/datasheet.rst`, gives the pins, the conversion sequence, every figure
with its source and run, the power and area budgets and the typical curves.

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
      ^ pd_analog              +-------------------------------------+        |
 +----------+ IB_RAMP                  ^ RST          ^ CLK                    |
 |   bias   |------------------------>-+              |               +-------v------+
 | const-gm |  IB_COMP -------------------------------------------->  |  comparator  |
 +----------+                                                         | folded lvt   |--+
                                                                      +-------^------+  |
  VIN --1k--> track_hold (lvt T-switch gate, 8 pF MIM) ------ HOLD ----------+        |
                    ^ TRACK                                                             |
   CLK, PD,         |                                                                   |
   AUTO_PD, START -->  adc_ctrl (SystemVerilog) <---- cmp (kit buffer) -----------------+
                       pd_analog, TRACK, RST (kit buffers), CODE[9:0], EOC, READY
```

The ramp capacitor's bottom plate sits on VLOW and its reset switch lies across its two
plates, so a reset returns no charge to the ladder and the ramp starts exactly at the low
end point. This charge-neutral ramp reset sets the design apart. A switched-capacitor leg
clocked at 10 MHz carries most of the V-to-I current beside the res_high_po resistor, so
most of the slope follows a ratio of MIM capacitors and the clock rather than R x C. The
leg's clock passes a kit gate that holds it low while the analog blocks sleep.

## 2 Results

The table below is the `spec/table.md` of `signoff run signoff/adc.toml` in the run that
`.ci/run` made on a clean clone of commit 5f27c2a (2026-12-26, 25 min 55 s on 8 cores,
187 CPU-minutes of user time). The run ends in SIGNOFF PASS, with the three planted faults
of `signoff/adc.toml` caught. The ramp generator is simulated from its drawn layout,
extracted by Magic with capacitance only, in every bench that holds it. The bias, ladder,
track-and-hold and comparator are simulated from their schematics with estimated wire
loads. The Source column gives what each row's bench simulated, because signoff calls every
row "on the schematic" whose bench holds any block without a layout. The model rows come
from the real-number model, whose parameters the same bench takes from block runs at the
same corner, and the agreement row also runs the whole circuit. Where a corner is named,
the figure is the worst over tt, ss_cold and ff_hot, and the mismatch rows take 40 samples
at each corner. The controller's rows run once, with no analog corner, and signoff lists
them under tt. The last eight rows are the project's own.

The active-power row judges the analog blocks and the boundary buffers, because d_cosim draws
no current. The project row `macro_power` adds the controller, measured by OpenSTA on its
routed netlist under the activity of the same conversion sequence, and holds the whole macro
at 65.4 uW against the specification's 80 uW. The split by block is given below from the same
run (`macro_power` at tt, datasheet section 4).

| Block | Power at tt (uW) | Source |
|---|---:|---|
| Bias | 7.16 | schematic |
| Ramp generator | 20.10 | extracted layout |
| Track-and-hold | 0.007 | schematic |
| Comparator | 17.18 | schematic |
| Reference into the ladder | 6.00 | schematic |
| Boundary buffers | 2.05 | kit cells |
| Controller, routed, under recorded activity | 12.92 | OpenSTA on the routed netlist |
| Whole macro, continuous mode | 65.43 | sum |
| Auto power-down mode, 1 kS/s | 9.73 | computed from the bench's measured energy and sleep power |
| Auto power-down mode, 100 S/s | 6.26 | computed from the bench's measured energy and sleep power |

The controller's budget of 11 uW while converting is not met: it draws 13.3 uW converting, and
the attempts toward the budget are recorded in `runs/controller_power.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Ramp INL against a best-fit line over 0.1 to 0.9 V | at most 0.8 | 0.27067 | mV | tt | 0.23516 | 0.27067 | met on the schematic | extracted ramp generator |
| Count at which the ramp crosses the high end point | at most 1023 | 934.54 |  | ss_cold | 843.53 | 934.54 | met on the schematic | extracted ramp generator |
| Ramp INL, every sample of a 40-run mismatch set | at most 0.8 | 0.33052 | mV | ff_hot sample 26 | 0.1518 | 0.33052 | met on the schematic | extracted ramp generator |
| High end point count, every sample of a 40-run mismatch set | at most 1023 | 985.55 |  | ss_cold sample 11 | 816.54 | 985.55 | met on the schematic | extracted ramp generator |
| Power-down release to ramp current within 0.1 % of final | at most 20 | 8.7265 | us | ss_cold | 2.7948 | 8.7265 | met on the schematic | extracted ramp generator |
| Phase margin of the V-to-I converter loop | at least 60 | 87.526 | deg | ff_hot | 87.526 | 98.718 | met on the schematic | extracted ramp generator |
| Supply ramp to bias current within 1 % of final | at most 20 | 2.9747 | us | ss_cold | 2.2905 | 2.9747 | met on the schematic | schematic |
| Held input change over one conversion, in nominal counts | at most 0.5 | 0.01232 |  | ff_hot | 0.00448 | 0.01232 | met on the schematic | schematic |
| Highest input at which the comparator trips within one count | at least 0.9 | 1 | V | tt | 1 | 1 | met on the schematic | schematic |
| Comparator input noise, 1 kHz to 10 MHz, at its trip point | at most 0.25 | 0.14576 | mV | ff_hot | 0.14167 | 0.14576 | met on the schematic | schematic |
| Codes for 50, 100 and 150 mV against the nominal-slope codes | at most 8 | 1 |  | tt | 1 | 1 | met on the schematic | extracted ramp generator |
| Difference of the two code steps, scaled by the measured slope | at most 3 | 0.99512 |  | tt | 0 | 0.99512 | met on the schematic | extracted ramp generator |
| Active power with the reference current | at most 80 | 52.507 | uW | tt | 52.507 | 52.507 | met on the schematic | extracted ramp generator |
| Power-down current of the analog blocks | at most 200 | 0.52763 | nA | ff_hot | 0.08861 | 0.52763 | met on the schematic | extracted ramp generator |
| Model codes against whole-circuit codes | at most 2 | 1 |  | ss_cold | 0 | 1 | met on the schematic | model, block runs on the extracted ramp generator, and the whole circuit |
| Model DNL at the worst corner | at most 0.5 | 0.34382 |  | ss_cold | 0.17227 | 0.34382 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Model missing codes at the worst corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included | at least 56 | 58.613 | dB | ff_hot | 58.613 | 60.552 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Failures of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 58.185 | ns | tt | 58.185 | 58.185 | met | controller's routed layout |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.2064 | ns | tt | 0.2064 | 0.2064 | met | controller's routed layout |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | controller's routed layout |
| Gain error, untrimmed | no limit | 0.89286 | % | tt | -5.3571 | 4.4643 | measured on the schematic (stretch) | extracted ramp generator |
| Offset at the low end point, untrimmed | no limit | -0.5 |  | tt | -0.5 | 0 | measured on the schematic (stretch) | extracted ramp generator |
| Ramp generator area | no limit | 74382 | um2 | the bounding box of ramp_gen | 74382 | 74382 | measured (stretch) | layout |
| Lowest input at which the comparator trips within one count | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic | schematic |
| Held input change over one conversion at 1.7 V and 70 C, in nominal counts | at most 0.5 | 0.01008 |  | ff_hot temp=70 vdd=1.7 | 0.005824 | 0.01008 | met on the schematic | schematic |
| Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts | at most 0.5 | 0.051296 |  | ss_cold | 0 | 0.051296 | met on the schematic | schematic |
| Code of an input at the low end point, which must not read full scale | at most 8 | 0 |  | tt | 0 | 0 | met on the schematic | extracted ramp generator |
| Second ramp start against the first, after an overrange ramp and the shortest reset window, in counts | at most 0.25 | 0.0014544 |  | ss_cold | 0.00010054 | 0.0014544 | met on the schematic | extracted ramp generator |
| Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply | at most 1.7 | 1.2213 | V | ss_cold | 1.2001 | 1.2213 | met on the schematic | extracted ramp generator |
| Code of an input converted from sleep in auto power-down mode against the same input converted awake | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic | extracted ramp generator |
| Whole-macro power converting continuously: analog blocks, reference, boundary buffers and the routed controller under recorded activity | at most 80 | 65.431 | uW | tt | 65.431 | 65.431 | met on the schematic | extracted ramp generator, and the routed controller under recorded activity |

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

The run of commit 5f27c2a took 187 CPU-minutes of user time against 200, and 25 min 55 s
of wall time against 30 minutes. The 123 ramp runs took 68 s each on average. The time for the
second pass's benches was found in the ramp bench's mismatch runs, which stop once the ramp
has passed the span, in one block run shared by the three model benches of a corner, and in a
planted fault on a short bench (`runs/ci_time.md`, section 10). On a machine with 2 cores the
whole run would take about 95 minutes, inside the 120-minute limit of CI.

## 3 Use

The project needs the `signoff` sign-off tool, ngspice 45 with d_cosim, Icarus Verilog 13,
Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and the SKY130A PDK under
`$PDK_ROOT`. The plots of `doc/img` also need matplotlib, which CI does not install. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss stands on the pending list in `signoff/pending`, which CI prints.

Two commands do all the work on a fresh machine. The first runs a whole-circuit conversion at
the typical corner and prints its codes, and the second installs the packages and passes the
tests. `.ci/run` also checks on a fresh clone of its own that the first builds the controller
and the ramp generator's layout before it simulates.

```
make convert
bash .ci/run
```

The datasheet is `doc/datasheet.rst`. Other targets are listed below.

| Command | Action |
|---|---|
| `make test` | the tests and both sign-off runs, without the installs |
| `make sim BENCH=ramp_inl CORNER=ss_cold` | one bench at one corner |
| `make model_benches CORNER=tt` | the three model benches at one corner |
| `make logic_bench`, `make logic_reset` | the controller's testbench and reset test in Icarus |
| `make flow` | the controller through the OpenROAD flow into `build/flow`, with its slack, routing and power |
| `make macro_power` | the whole macro's power at tt by block, state and mode |
| `make gds`, `make png` | the ramp generator's GDS in `build/gds`, and its picture |
| `make plots SPEC=build/signoff/adc/spec` | the typical curves of `doc/img` from a sign-off run's folders |
| `make crossings` | each block's shortest bench at the five process and supply crossings, recorded in `runs/crossings.md` |

## 4 Contents

The files are laid out as follows.

| Path | Contents |
|------|----------|
| `spice/` | the five blocks, one hand-written subcircuit a file, and the top level `adc_core.spice` |
| `layout/` | the ramp generator's klayout.db script and the script that renders its picture |
| `rtl/adc_ctrl.sv` | the controller |
| `model/` | the real-number model, its testbench, and the block decks that set its parameters |
| `tb/` | the controller's self-checking testbench, its reset test and the routed controller's gate-level testbench |
| `flow/` | the OpenROAD flow settings, constraints and scripts of the controller, and its power script |
| `benches/` | one ngspice deck a bench, and the controller's d_cosim wrapper |
| `tools/` | measurement post steps, the model benches, the macro's power, the flow's figures, the device-area estimate and the plots |
| `tests/` | tests of the tools and the model, their input files in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`adc.toml`, `ramp_gen.toml`), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes and the pictures |
| `runs/` | records of design attempts, the crossings, the macro's power and its check on transistors, the power cuts of each analog block with their own testbenches (`runs/power/ramp_supply.sp`, `runs/comparator_supply.sp`), the controller's power attempts, the area estimate, the planted model fault and the CPU time of the benches |

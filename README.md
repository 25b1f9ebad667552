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
`.ci/run` made on a clean clone of commit df4535c (2026-12-26, 66 min 48 s on 8 cores,
499 CPU-minutes of user time, on a machine that ran the same deck 1.57 times slower than
when the clean-clone run of commit 5f27c2a took 25 min 55 s and 187 CPU-minutes, as told below the layout picture).
The run ends in SIGNOFF PASS, with the three planted faults of `signoff/adc.toml` caught. The
ramp generator is simulated from its drawn layout, extracted by Magic with capacitance only,
in every bench that holds it. The bias, ladder, track-and-hold and comparator are simulated
from their schematics with estimated wire loads. The Source column gives what each row's
bench simulated, because signoff calls every row "on the schematic" whose bench holds any
block without a layout. The model rows come from the real-number model, whose parameters
the same bench takes from block runs at the same corner, and the agreement row also runs the
whole circuit. Where a corner is named, the figure is the worst over tt, ss_cold and ff_hot,
and the mismatch rows take 40 samples at each corner. The controller's rows run once, with
no analog corner, and signoff lists them under tt. The last eight rows are the project's own.

The active-power row judges the analog blocks and the boundary buffers, because d_cosim draws
no current. The project row `macro_power` adds the controller, measured by OpenSTA on its
routed netlist under the activity of the same conversion sequence, and holds the whole macro
at 43.8 uW against the specification's 80 uW. The split by block is given below from the same
run (`macro_power` at tt, datasheet section 4, `runs/power.md`).

| Block | Power at tt (uW) | Source |
|---|---:|---|
| Bias | 4.48 | schematic |
| Ramp generator | 9.96 | extracted layout |
| Track-and-hold | 0.008 | schematic |
| Comparator | 11.95 | schematic |
| Reference into the ladder | 2.40 | schematic |
| Boundary buffers | 2.07 | kit cells |
| Controller, routed, under recorded activity | 12.88 | OpenSTA on the routed netlist |
| Whole macro, continuous mode | 43.75 | sum |
| Asleep in auto power-down mode | 4.39 | measured |
| Auto power-down mode, 1 kS/s | 6.95 | computed from the bench's measured energy and sleep power |
| Auto power-down mode, 100 S/s | 4.64 | computed from the bench's measured energy and sleep power |

The whole macro stays 1.0 uW above the 42.7 uW budget of the second pass, because the ladder
draws 2.0 uA rather than 1.25 uA and the comparator 6.64 uA rather than 6.5 uA, each to keep a
row or the one-count offset rule. `runs/power.md` lists why each block stays where it is.
The controller draws 13.3 uW converting, above its earlier budget of 11 uW
(`runs/controller_power.md`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Ramp INL against a best-fit line over 0.1 to 0.9 V | at most 0.8 | 0.31784 | mV | ss_cold | 0.21702 | 0.31784 | met on the schematic | extracted ramp generator |
| Count at which the ramp crosses the high end point | at most 1023 | 925.07 |  | ss_cold | 836.05 | 925.07 | met on the schematic | extracted ramp generator |
| Ramp INL, every sample of a 40-run mismatch set | at most 0.8 | 0.33991 | mV | ss_cold sample 9 | 0.19399 | 0.33991 | met on the schematic | extracted ramp generator |
| High end point count, every sample of a 40-run mismatch set | at most 1023 | 977.06 |  | ss_cold sample 1 | 806.04 | 977.06 | met on the schematic | extracted ramp generator |
| Power-down release to ramp current within 0.1 % of final | at most 20 | 7.3105 | us | ss_cold | 3.3298 | 7.3105 | met on the schematic | extracted ramp generator |
| Phase margin of the V-to-I converter loop | at least 60 | 84.064 | deg | ff_hot | 84.064 | 95.881 | met on the schematic | extracted ramp generator |
| Supply ramp to bias current within 1 % of final | at most 20 | 4.0981 | us | ss_cold | 3.3035 | 4.0981 | met on the schematic | schematic |
| Held input change over one conversion, in nominal counts | at most 0.5 | 0.009968 |  | ff_hot | 0.003808 | 0.009968 | met on the schematic | schematic |
| Highest input at which the comparator trips within one count | at least 0.9 | 1 | V | tt | 1 | 1 | met on the schematic | schematic |
| Comparator input noise, 1 kHz to 10 MHz, at its trip point | at most 0.25 | 0.15415 | mV | ff_hot | 0.14682 | 0.15415 | met on the schematic | schematic |
| Codes for 50, 100 and 150 mV against the nominal-slope codes | at most 8 | 1 |  | tt | 1 | 1 | met on the schematic | extracted ramp generator |
| Difference of the two code steps, scaled by the measured slope | at most 3 | 1.0696 |  | ff_hot | 0.96438 | 1.0696 | met on the schematic | extracted ramp generator |
| Active power with the reference current | at most 80 | 30.876 | uW | tt | 30.876 | 30.876 | met on the schematic | extracted ramp generator |
| Power-down current of the analog blocks | at most 200 | 0.57177 | nA | ff_hot | 0.23602 | 0.57177 | met on the schematic | extracted ramp generator |
| Model codes against whole-circuit codes | at most 2 | 1 |  | ss_cold | 0 | 1 | met on the schematic | model, block runs on the extracted ramp generator, and the whole circuit |
| Model DNL at the worst corner | at most 0.5 | 0.25472 |  | tt | 0.065066 | 0.25472 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Model missing codes at the worst corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included | at least 56 | 58.063 | dB | ss_cold | 58.063 | 59.433 | met on the schematic (stretch) | model, block runs on the extracted ramp generator |
| Failures of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 58.185 | ns | tt | 58.185 | 58.185 | met | controller's routed layout |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.2064 | ns | tt | 0.2064 | 0.2064 | met | controller's routed layout |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | controller's routed layout |
| Gain error, untrimmed | no limit | -0.89286 | % | tt | -6.25 | 4.4643 | measured on the schematic (stretch) | extracted ramp generator |
| Offset at the low end point, untrimmed | no limit | 0.5 |  | tt | -2.5 | 0.5 | measured on the schematic (stretch) | extracted ramp generator |
| Ramp generator area | no limit | 68075 | um2 | the bounding box of ramp_gen | 68075 | 68075 | measured (stretch) | layout |
| Lowest input at which the comparator trips within one count | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic | schematic |
| Held input change over one conversion at 1.7 V and 70 C, in nominal counts | at most 0.5 | 0.009408 |  | ff_hot temp=70 vdd=1.7 | 0.004256 | 0.009408 | met on the schematic | schematic |
| Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts | at most 0.5 | 0.051408 |  | ss_cold | 0 | 0.051408 | met on the schematic | schematic |
| Code of an input at the low end point, which must not read full scale | at most 8 | 1 |  | ff_hot | 0 | 1 | met on the schematic | extracted ramp generator |
| Second ramp start against the first, after an overrange ramp and the shortest reset window, in counts | at most 0.25 | 0.0022889 |  | ss_cold | 7.3192e-07 | 0.0022889 | met on the schematic | extracted ramp generator |
| Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply | at most 1.7 | 1.2001 | V | ff_hot | 1.1986 | 1.2001 | met on the schematic | extracted ramp generator |
| Code of an input converted from sleep in auto power-down mode against the same input converted awake | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic | extracted ramp generator |
| Whole-macro power converting continuously: analog blocks, reference, boundary buffers and the routed controller under recorded activity | at most 80 | 43.751 | uW | tt | 43.751 | 43.751 | met on the schematic | extracted ramp generator, and the routed controller under recorded activity |

The drawn ramp generator is signed off alone by `signoff run signoff/ramp_gen.toml` in the
same CI run, which ends in SIGNOFF PASS. Its results are listed below.

| Check or row | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no error |
| LVS (Magic and Netgen) | match |
| Extraction (capacitance only) | 4.37 pF of wiring |
| Phase margin of the V-to-I loop on the extracted block, at least 60 deg | 90.3 deg at tt, 95.9 deg at ss_cold, 84.1 deg at ff_hot |
| Planted layout fault (`tests/faults/ramp_gen_ramp_via_open.patch`, the via3 under C_R's RAMP strap left out) | caught by LVS |
| Size | 193.12 um x 352.50 um, 68,075 um2 |

The layout is drawn by `layout/ramp_gen.py` and shown below (`make png`). The 7 x 7 MIM array
at the top holds C_R's 25 units inside a ring of dummies on VLOW, with C_S beside it. The
transistor rows below hold the mirror in common centroid (three unit rows and three cascode
rows, output unit at the centre, dummies at each end), the op-amp with its ABBA input and
load pairs, the follower and the smoothing capacitance. The leg's phase generator is one
small cell of shared poly columns beside the leg switches under C_S, wired in li and met1.
R_VI's strips and the Miller capacitor sit beside the rows. Each other net is wired by one
met2 track in the channel below each row and, where it spans rows, one met3 spine on the
left, with CLK outermost.

![Ramp generator layout](doc/img/ramp_gen_layout.png)

The run of commit df4535c took 4008 s of wall time and 499 CPU-minutes of user time, against
30 minutes and 200 CPU-minutes, so the CI budget is not shown met by this run. The 123 ramp
runs took 173 s each on average, against 68 s in the run of commit 5f27c2a. On the same
machine at the same hour, a nominal ramp run of the commit before the power cut took 131 s
and one of the new ramp generator 104 s, and the first pass's `adc_convert` deck took 177 s
against 113 s on the morning of that day with the same number of time points. The machine
therefore ran 1.57 times slower than when the budget was last met, and more slowly still
with eight runs at once, while the design's own work in the ramp runs fell by a fifth. Each
model bench now simulates its own block runs, which costs about 20 CPU-minutes at this speed
(`runs/ci_time.md`, section 11). On a machine with 2 cores at this speed the whole run would
pass the 120-minute limit of CI, and at the speed of the run of commit 5f27c2a it would take
about 90 minutes.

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
| `signoff/` | the two sign-off configurations (`adc.toml`, `ramp_gen.toml`), the locked limits, among them those of the blocks and the top level that are not drawn yet, and the pending list |
| `doc/` | the datasheet, the design review table, the design notes and the pictures |
| `runs/` | records of design attempts, the crossings, the macro's power and its check on transistors, the power cuts of each analog block with their own testbenches (`runs/power/ramp_supply.sp`, `runs/comparator_supply.sp`), the controller's power attempts, the area estimate, the planted model fault and the CPU time of the benches |

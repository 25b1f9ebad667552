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
`.ci/run` made on a clean clone of commit fdee952 (2026-12-26, 43 min 40 s on 8 cores and
318 CPU-minutes of user time). The run ends in SIGNOFF PASS, with the three planted faults of
`signoff/adc.toml` caught. All five analog blocks are simulated from their drawn layouts,
extracted by Magic with capacitance only, in every bench that holds them, and the estimated
wire loads between the blocks stay in `spice/adc_core.spice` and the model's block run until a
top level is drawn. The boundary buffers are the kit's standard cells, which have no layout of
the project's, so signoff calls every row "on the schematic" whose bench holds one of them. The
Source column gives what each row's bench simulated. The model rows come from the real-number
model, whose parameters the same bench takes from block runs at the same corner, and the
agreement row also runs the whole circuit. Where a corner is named, the figure is the worst
over tt, ss_cold and ff_hot, and the mismatch rows take 40 samples at each corner. The
controller's rows run once, with no analog corner, and signoff lists them under tt. The last
eight rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Ramp INL against a best-fit line over 0.1 to 0.9 V | at most 0.8 | 0.31991 | mV | ss_cold | 0.22111 | 0.31991 | met on the schematic | extracted blocks |
| Count at which the ramp crosses the high end point | at most 1023 | 925.06 |  | ss_cold | 836.05 | 925.06 | met on the schematic | extracted blocks |
| Ramp INL, every sample of a 40-run mismatch set | at most 0.8 | 0.34288 | mV | ss_cold sample 35 | 0.20181 | 0.34288 | met on the schematic | extracted blocks |
| High end point count, every sample of a 40-run mismatch set | at most 1023 | 953.08 |  | ss_cold sample 28 | 797.04 | 953.08 | met on the schematic | extracted blocks |
| Power-down release to ramp current within 0.1 % of final | at most 20 | 8.1895 | us | ss_cold | 3.6038 | 8.1895 | met on the schematic | extracted blocks |
| Phase margin of the V-to-I converter loop | at least 60 | 84.034 | deg | ff_hot | 84.034 | 95.836 | met on the schematic | extracted blocks |
| Supply ramp to bias current within 1 % of final | at most 20 | 5.6504 | us | ss_cold | 3.8379 | 5.6504 | met | extracted blocks |
| Held input change over one conversion, in nominal counts | at most 0.5 | 0.082768 |  | ff_hot | 0.059808 | 0.082768 | met on the schematic | extracted blocks |
| Highest input at which the comparator trips within one count | at least 0.9 | 1 | V | tt | 1 | 1 | met on the schematic | extracted blocks |
| Comparator input noise, 1 kHz to 10 MHz, at its trip point | at most 0.25 | 0.15636 | mV | ff_hot | 0.15128 | 0.15636 | met on the schematic | extracted blocks |
| Codes for 50, 100 and 150 mV against the nominal-slope codes | at most 8 | 1 |  | tt | 1 | 1 | met on the schematic | extracted blocks |
| Difference of the two code steps, scaled by the measured slope | at most 3 | 1.0692 |  | ff_hot | 2.7401e-14 | 1.0692 | met on the schematic | extracted blocks |
| Active power with the reference current | at most 80 | 31.608 | uW | tt | 31.608 | 31.608 | met on the schematic | extracted blocks |
| Power-down current of the analog blocks | at most 200 | 0.58815 | nA | ff_hot | 0.25553 | 0.58815 | met on the schematic | extracted blocks |
| Model codes against whole-circuit codes | at most 2 | 1 |  | tt | 0 | 1 | met on the schematic | model, block runs on the extracted blocks, and the whole circuit |
| Model DNL at the worst corner | at most 0.5 | 0.4813 |  | ss_cold | 0.064674 | 0.4813 | met on the schematic (stretch) | model, block runs on the extracted blocks |
| Model missing codes at the worst corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) | model, block runs on the extracted blocks |
| Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included | at least 56 | 57.774 | dB | ss_cold | 57.774 | 58.894 | met on the schematic (stretch) | model, block runs on the extracted blocks |
| Failures of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | controller in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 58.185 | ns | tt | 58.185 | 58.185 | met | controller's routed layout |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.2064 | ns | tt | 0.2064 | 0.2064 | met | controller's routed layout |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | controller's routed layout |
| Gain error, untrimmed | no limit | 0 | % | tt | -6.25 | 3.5714 | measured on the schematic (stretch) | extracted blocks |
| Offset at the low end point, untrimmed | no limit | -1 |  | tt | -2 | 0.5 | measured on the schematic (stretch) | extracted blocks |
| Ramp generator area | no limit | 68075 | um2 | the bounding box of ramp_gen | 68075 | 68075 | measured (stretch) | layout |
| Lowest input at which the comparator trips within one count | at most 0.1 | 0 | V | tt | 0 | 0 | met on the schematic | extracted blocks |
| Held input change over one conversion at 1.7 V and 70 C, in nominal counts | at most 0.5 | 0.08008 |  | ff_hot temp=70 vdd=1.7 | 0.061824 | 0.08008 | met on the schematic | extracted blocks |
| Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts | at most 0.5 | 0.030352 |  | ss_cold | 0 | 0.030352 | met on the schematic | extracted blocks |
| Code of an input at the low end point, which must not read full scale | at most 8 | 1 |  | ff_hot | 0 | 1 | met on the schematic | extracted blocks |
| Second ramp start against the first, after an overrange ramp and the shortest reset window, in counts | at most 0.25 | 0.0023366 |  | ss_cold | 1.8304e-05 | 0.0023366 | met on the schematic | extracted blocks |
| Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply | at most 1.7 | 1.2 | V | ff_hot | 1.1985 | 1.2 | met on the schematic | extracted blocks |
| Code of an input converted from sleep in auto power-down mode against the same input converted awake | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic | extracted blocks |
| Whole-macro power converting continuously: analog blocks, reference, boundary buffers and the routed controller under recorded activity | at most 80 | 44.465 | uW | tt | 44.465 | 44.465 | met on the schematic | extracted blocks, and the routed controller under recorded activity |

The active-power row judges the analog blocks and the boundary buffers, because d_cosim draws
no current. The project row `macro_power` adds the controller, measured by OpenSTA on its
routed netlist under the activity of the same conversion sequence, and holds the whole macro
at 44.5 uW against the specification's 80 uW. The split by block is given below from the same
run (`macro_power` at tt, datasheet section 4, `runs/power.md`, section 3).

| Block | Power at tt (uW) | Source |
|---|---:|---|
| Bias | 4.48 | extracted layout |
| Ramp generator | 9.99 | extracted layout |
| Track-and-hold | 0.013 | extracted layout |
| Comparator | 12.52 | extracted layout |
| Reference into the ladder | 2.37 | extracted layout |
| Boundary buffers | 2.24 | kit cells |
| Controller, routed, under recorded activity | 12.86 | OpenSTA on the routed netlist |
| Whole macro, continuous mode | 44.47 | sum |
| Asleep in auto power-down mode | 4.39 | measured |
| Auto power-down mode, 1 kS/s | 7.00 | computed from the bench's measured energy and sleep power |
| Auto power-down mode, 100 S/s | 4.65 | computed from the bench's measured energy and sleep power |

The whole macro stays 1.8 uW above the 42.7 uW budget of the second pass. The ladder draws
2.0 uA rather than 1.25 uA and the comparator 6.64 uA rather than 6.5 uA on its schematic, each
to keep a row or the one-count offset rule, and the drawn comparator's gain stage takes a fourth
sink unit so that its trip delay leaves code 1 its width (`runs/comparator_layout.md`,
section 8). `runs/power.md` lists why each block stays where it is. The controller draws
13.3 uW converting, above its earlier budget of 11 uW (`runs/controller_power.md`).

The held input change is 0.083 count at ff_hot with the comparator extracted, against 0.010
on its schematic and the limit of 0.5. The ramp on INP couples into HOLD through the 0.22 fF
that the drawn comparator leaves between INP and INN, where its first layout held 1.96 fF
(design note 2.62).

Each drawn block is signed off alone by its own configuration in the same CI run, and each ends
in SIGNOFF PASS: DRC with no error in the KLayout deck and Magic's full rules, an LVS match by
Magic and Netgen, extraction with capacitance only, the block's locked row at every corner on
its extracted netlist, and a planted layout fault that LVS catches. The other blocks that a
block's bench holds are their schematics, which the bench brings in itself, except that the
ladder's ramp bench runs on the drawn ramp generator, whose VLOW takes 2 pF from C_R's screen
plane (design note 2.58). The results are listed below.

| Block | Configuration | Locked row | tt | ss_cold | ff_hot | Wiring (fF) | Size (um) | Area (um2) |
|---|---|---|---:|---:|---:|---:|---|---:|
| Ramp generator | `signoff/ramp_gen.toml` | V-to-I phase margin, at least 60 deg | 90.2 | 95.8 | 84.0 | 4,375 | 193.12 x 352.50 | 68,075 |
| Comparator | `signoff/comparator.toml` | top of the range, at least 0.9 V | 1.0 | 1.0 | 1.0 | 421 | 110.69 x 116.15 | 12,856 |
| Track-and-hold | `signoff/track_hold.toml` | held input change, at most 0.5 count | 0.040 | 0.033 | 0.047 | 795 | 86.67 x 73.07 | 6,333 |
| Ladder | `signoff/ladder.toml` | high end point count, at most 1023 | 887.1 | 924.1 | 836.0 | 89 | 36.86 x 80.41 | 2,964 |
| Bias | `signoff/bias.toml` | start-up time, at most 20 us | 4.40 | 5.65 | 3.84 | 250 | 75.77 x 98.17 | 7,438 |

The planted layout faults in `tests/faults/` leave out the via3 under C_R's RAMP strap (ramp
generator), the met1 strap from the cascode replica's drain to its gate and R1 (comparator),
the via1 under the switch's HOLD straps to the C_H plate (track-and-hold), the via1 at the end
of the bottom segment (ladder) and the li strap from R1's foot to its tap ring (bias).

The layouts are drawn by one short klayout.db script a block in `layout/`, from the kit devices
of `layout/kit.py` (MOS strip, tap ring, via stack, MIM unit and poly resistor strip), and shown
below (`make png`). Each block script places and wires its own devices, with met2 tracks in the
channel below each row and met3 spines where a net spans rows.

- Ramp generator: the 7 x 7 MIM array holds C_R's 25 units inside a ring of dummies on VLOW,
  with C_S beside it and a met2 screen on VSS under the plate. The mirror is in common centroid
  (three unit rows and three cascode rows, output unit at the centre, dummies at each end), the
  op-amp has ABBA input and load pairs, and the leg's phase generator is one small cell of shared
  poly columns beside the leg switches, wired in li and met1, with CLK outermost.
- Comparator: the input pair is ABBA with end dummies, the folding sinks, diode and gain-stage
  units of W/L = 0.67/8 are interdigitated in one group, the tail units hold XM5 and XM6 in
  their middle, and the cascode bias with R1's strips stands apart. A and O1 close in met1 bars
  above the load, so that the trip delay stays short (design note 2.61).
- Track-and-hold: C_H is a 2 x 2 MIM array on one plate, screened by a met2 plane on VSS, with
  the switch and its T-switch clamp beside HOLD and the clock inverters to the left.
- Ladder: every segment is two half strips in series, placed as a mirror pair about the row's
  centre with a dummy at each end, so that every tap sits on the row's centroid. The
  power-down switch is at the bottom.
- Bias: the core's 8 + 1 units are a 3 x 3 common centroid around XM1, the mirror's outputs
  share its centroid in three rows, R1 is four strips between dummies, and the start-up rows
  stand apart.

![Ramp generator layout](doc/img/ramp_gen_layout.png)
![Comparator layout](doc/img/comparator_layout.png)
![Track-and-hold layout](doc/img/track_hold_layout.png)
![Ladder layout](doc/img/ladder_layout.png)
![Bias layout](doc/img/bias_layout.png)

The run took 2620 s of wall time and 318 CPU-minutes of user time, against 30 minutes and
200 CPU-minutes, so the CI budget is not met. The 123 ramp runs took 110 s each on average,
against 80 s before the four blocks were drawn, of which the extracted neighbours account for
about 9 % and a slower machine for the rest: the first pass's `adc_convert` deck took 154.5
CPU-s right after the run, against 123 s at noon and 113 s when the budget was last met. Scaled
to that speed the run would take some 233 CPU-minutes. The ramp bench's 120 mismatch runs alone
take about 200 CPU-minutes here, and the solver settings that would shorten them moved a figure
(`runs/ci_time.md`, section 12). On a machine with 2 cores at this speed the whole run would pass
the 120-minute limit of CI.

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
and the layouts before it simulates.

```
make convert
bash .ci/run
```

The datasheet is `doc/datasheet.rst`. Other targets are listed below.

| Command | Action |
|---|---|
| `make test` | the tests and the six sign-off runs, without the installs |
| `make sim BENCH=ramp_inl CORNER=ss_cold` | one bench at one corner |
| `make model_benches CORNER=tt` | the three model benches at one corner |
| `make logic_bench`, `make logic_reset` | the controller's testbench and reset test in Icarus |
| `make flow` | the controller through the OpenROAD flow into `build/flow`, with its slack, routing and power |
| `make macro_power` | the whole macro's power at tt by block, state and mode |
| `make gds`, `make png` | the five blocks' GDS in `build/gds`, and their pictures |
| `make plots SPEC=build/signoff/adc/spec` | the typical curves of `doc/img` from a sign-off run's folders |
| `make crossings` | each block's shortest bench at the five process and supply crossings, recorded in `runs/crossings.md` |

## 4 Contents

The files are laid out as follows.

| Path | Contents |
|------|----------|
| `spice/` | the five blocks, one hand-written subcircuit a file, and the top level `adc_core.spice` |
| `layout/` | one klayout.db script a block, the kit devices that they draw (`kit.py`) and the script that renders their pictures |
| `rtl/adc_ctrl.sv` | the controller |
| `model/` | the real-number model, its testbench, and the block decks that set its parameters |
| `tb/` | the controller's self-checking testbench, its reset test and the routed controller's gate-level testbench |
| `flow/` | the OpenROAD flow settings, constraints and scripts of the controller, and its power script |
| `benches/` | one ngspice deck a bench, and the controller's d_cosim wrapper |
| `tools/` | measurement post steps, the model benches, the macro's power, the flow's figures, the device-area estimate and the plots |
| `tests/` | tests of the tools and the model, their input files in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`adc.toml` and one for each drawn block), the locked limits, among them those of the top level that is not drawn yet, and the pending list |
| `doc/` | the datasheet, the design review table, the design notes and the pictures |
| `runs/` | records of design attempts, the crossings, the macro's power and its check on transistors, the power cuts of each analog block with their own testbenches (`runs/power/ramp_supply.sp`, `runs/comparator_supply.sp`), the controller's power attempts, each block's layout and its own sign-off (`runs/*_layout.md`), the areas, the planted model fault and the CPU time of the benches |

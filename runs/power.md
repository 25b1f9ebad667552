# Macro power at the typical corner

## 1. Bench

The command bench `macro_power` (`tools/macro_power.py`) gives the power of the whole macro in
continuous mode, the energy of one conversion in auto power-down mode, and the power asleep. It
combines two measurements of one conversion sequence.

The analog blocks, the reference and the boundary buffers are measured in a whole-circuit ngspice
run at tt (`benches/macro_power.sp`), with the controller in d_cosim. Up to 69 us the run repeats
the sequence of `adc_convert`: wake-up, then conversions of 150, 200, 250 and 100 mV. AUTO_PD then
rises at 67 us, the input moves to 0.5 V while the blocks sleep, and a START edge at 80 us wakes
them for one auto-mode conversion. The run ends at 150 us. Each analog block's power is its sense
source current times VDD (the ladder's times VREF), and the boundary buffers are read from VDDD.

The controller is taken through the flow (`flow/run.sh`) into the run folder. Its routed netlist
(`6_final.v`) is simulated in Icarus with the kit's functional cell models
(`tb/adc_ctrl_gate_tb.sv`). The testbench replays the controller inputs of the whole-circuit run,
taken where the bridges read them (CLK, PD, AUTO_PD, START and the comparator output after their
kit buffers, at half of VDDD), so the comparator trips on the same clock in both. The bench fails
unless the gate-level codes equal the whole-circuit codes. The VCD is cut at every state boundary,
and OpenSTA (`flow/power.tcl`) reports each piece on the routed netlist with its SPEF on the kit's
tt Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib`).

OpenSTA gives every pin of a clock network the clock's own activity and ignores the VCD there, so
a gated or stopped clock would be charged at the full 10 MHz. `flow/power.tcl` therefore replaces
the clock by a virtual one of the same period. With the clock running, both ways give the same
total to 1 part in 10^7. With the clock stopped, only leakage remains.

The states are read from the whole-circuit run. The blocks sleep while `pd_analog` is high, convert
while the ramp reset is low, and wake from a fall of `pd_analog` until READY rises or the ramp is
released. The remaining time is idle, including the track window.

The terms are combined as follows.

| Figure | Combination |
|---|---|
| `macro_power_uw` | energy of every term from the first START edge to 50 ns after the fourth end of conversion (the window of `adc_convert`), divided by its length |
| `controller_power_uw` | the controller's share of the same |
| `auto_energy_nj` | energy of every term from the fifth START edge to 4 us after the blocks sleep again |
| `sleep_power_uw` | energy of every term from 4 us after the blocks first sleep to the fifth START edge, divided by its length |
| `auto_power_1ks_uw`, `auto_power_100s_uw` | (E + P_sleep (T - T_auto)) / T, with E the auto energy, T_auto its window and T the sample period |

The 4 us after each entry into sleep holds the charging of VLOW and the ramp to VREF, which is
charged to the conversion and kept out of the sleep power.

## 2. Results

The figures below come from the `macro_power` run of the sign-off that `.ci/run` made on a
clean clone of commit df4535c on 2026-12-26 (`build/signoff/adc/spec/macro_power/tt` of that
clone), after the power cut of the ramp generator, comparator, bias and ladder and with the
ramp generator's clock stopped asleep. The ramp generator was simulated from its extracted
layout (Magic, capacitance only) and the other analog blocks from their schematics. The
controller figures come from the routed netlist and its SPEF, at 10 MHz. The whole-circuit
codes were 56, 113, 169, 0 and 445 (auto conversion at 0.5 V), and the gate-level run gave the
same codes.

The following table gives each term in continuous mode, asleep, and over one auto conversion
(a window of 69.05 us), beside the figures of commit 5f27c2a before the cut.

| Term                          | Supply | Continuous (uW) | Before  | Asleep (uW) | Before | Auto conversion (nJ) | Before |
|-------------------------------|--------|----------------:|--------:|------------:|-------:|---------------------:|-------:|
| Bias                          | VDD    |  4.478          |  7.161  |  0.0001     | 0.0001 | 0.297                | 0.468  |
| Reference, ladder             | VREF   |  2.400          |  5.999  |  0.016      | 0.0000 | 0.158                | 0.395  |
| Ramp generator                | VDD    |  9.963          | 20.104  |  0.0000     | -0.085 | 0.661                | 1.322  |
| Track-and-hold                | VDD    |  0.008          |  0.007  |  0.0000     | 0.0000 | 0.0001               | 0.0001 |
| Comparator                    | VDD    | 11.954          | 17.185  |  0.0001     | 0.0001 | 0.734                | 1.052  |
| Boundary buffers              | VDDD   |  2.074          |  2.052  |  0.175      | 1.789  | 0.135                | 0.141  |
| Controller                    | OpenSTA| 12.875          | 12.924  |  4.199      | 4.175  | 0.875                | 0.882  |
| Whole macro                   |        | 43.751          | 65.431  |  4.389      | 5.879  | 2.860                | 4.259  |

The analog and buffer terms in continuous mode add up to 30.876 uW, the `power_uw` of
`adc_convert` in the same run. The auto conversion's 2.860 nJ splits by state into 0.881 nJ
of wake-up, 1.951 nJ of conversion and 0.028 nJ of the sleep tail. The controller draws on
average 13.20 uW waking, 13.30 uW converting, 10.99 uW idle and 4.50 uW asleep.

The average power in auto mode follows from these figures.

| Sample rate | Power (uW) | Before (uW) |
|-------------|-----------:|------------:|
| 1 kS/s      | 6.946      | 9.730       |
| 100 S/s     | 4.645      | 6.264       |

The ramp generator's supply current at tt with the reset held and the clock running is given
below on its schematic and extracted, from `runs/power/ramp_supply.sp` (`signoff sim
runs/power/ramp_supply.toml ramp_supply --corner tt --samples 0`, with `--schematic` for the
schematic). The runs are those of `runs/ramp_gen_leg.md` and `runs/ramp_gen_output_stage.md`.

| Tree                                         | Schematic (uA) | Extracted (uA) | Run folders |
|----------------------------------------------|---------------:|---------------:|-------------|
| commit 9c52024, before the cut               | 6.198          | 11.503         | build/sim/leg_before_sch_tt, build/sim/leg_before_ext_tt |
| compact phase generator, shorter chains      | 5.315          | 6.116          | build/sim/leg_after_sch_tt, build/sim/leg_after_ext_tt |
| the same with the output stage at 1.0 uA     |                | 5.604          | build/sim/stage_supply_tt |

The wiring capacitance of the nine nets of the leg's phase generator, each net's capacitors to
every other net in the extracted netlist, is given below (`runs/ramp_gen_leg.md`, section 4).

| Net   | Before (fF) | After (fF) |
|-------|------------:|-----------:|
| CLK   | 18.97       | 28.54      |
| clkb  | 28.02       | 4.52       |
| clka  | 26.58       | 2.51       |
| p1    | 45.73       | 7.02       |
| p2    | 46.26       | 8.43       |
| p1x   | 26.69       | 3.34       |
| p2x   | 28.40       | 3.14       |
| p1d   | 27.34       | 3.65       |
| p2d   | 27.74       | 3.84       |
| Sum   | 275.72      | 64.98      |

## 3. Check of the controller figure on transistors

`runs/power/gate_spice.py` types out the routed netlist of a `macro_power` run as the kit's cell
subcircuits (`libs.ref/sky130_fd_sc_hd/spice`), with each net's SPEF capacitance lumped to ground
and 10 fF on each output. It drives the inputs from the same gate-level events, and starts at a
clock-low instant inside the third conversion. Every net starts at its gate-level value, and each
flip-flop's internal nodes are set from a run of that cell on its own, so that its slave latch
holds the stored bit. After the window every flip-flop output is compared with the gate-level run.
OpenSTA reports the same window of the VCD with `flow/power.tcl`.

```
python3 runs/power/gate_spice.py /tmp/me/mp/spec/macro_power/tt /tmp/me/gs --start-us 50.02 --length-us 1.5
python3 runs/power/gate_spice.py /tmp/h3/run4/spec/macro_power/tt /tmp/h3/check2 --start-us 50.02 --length-us 1.5
```

The first was run on the routed netlist of section 2, the second on that of commit 52e8bb6. In
both, all 35 flip-flop outputs matched the gate-level run at the end of the window. The
following table gives both figures over 50.02 us to 51.52 us of the converting state.

| Routed netlist | OpenSTA, tt Liberty, recorded activity (uW) | ngspice, kit cell subcircuits, tt models (uW) | ngspice CPU time |
|----------------|--------------------------------------------:|----------------------------------------------:|-----------------:|
| section 2      | 12.891                                      | 8.741                                         | 262 s            |
| 52e8bb6        | 16.754 (11.274 internal, 5.479 switching)   | 10.627                                        | 262 s            |

The transistor-level run reads 32 % and 37 % lower. On the 52e8bb6 netlist, if the switching
power of the nets is taken as the same in both, the cells' own power is 5.15 uW on transistors
against 11.27 uW in the Liberty. A lone `dfrtp_1` clocked at 10 MHz with 100 ps edges, D held
and 2 fF on Q draws 0.171 uW in ngspice (`runs/power/one_flop.sp`) and 0.412 uW in OpenSTA on the
tt Liberty (`runs/power/one_flop.tcl`). The kit's cell subcircuits give each transistor only its
width and length, with no drain and source areas and no wiring inside the cell, so the
transistor-level run leaves out the junction and cell wiring capacitance. That is the likely cause
of the difference, and it was not traced further. The bench keeps the OpenSTA figure, which is the
larger. The zero-delay gate-level run records no glitches, which the transistor-level run includes,
so glitches do not explain the lower figure.

## 4. Notes

The macro draws 43.75 uW in continuous mode, against the specification's 80 uW and the 42.7 uW
of the second pass's budget. Each block's attempts toward its budget are recorded with the
block, and the blocks that stay above it are listed below.

| Block             | Measured (uW) | Budget (uW) | Why it stays there |
|-------------------|--------------:|------------:|--------------------|
| Ramp generator    | 9.96          | 10          | met, with the output stage at 1.0 uA, the lever below the budget (`runs/ramp_gen_output_stage.md`) |
| Comparator        | 11.95         | 11.7        | a 6.20 uA version put the model's DNL at 0.62 LSB, over its row (`runs/comparator_power.md`) |
| Bias              | 4.48          | 4.5         | met (`runs/bias_ladder_power.md`) |
| Ladder            | 2.40          | 1.5         | at 1.25 uA the ramp current's return through VLOW moved codes by up to three counts; 2.0 uA is the lowest current that holds the offset and span within a count (`runs/bias_ladder_power.md`) |
| Boundary buffers  | 2.07          | 2.1         | met |
| Controller        | 12.88         | 12.9        | met, the levers spent (`runs/controller_power.md`) |

The controller's 13.3 uW while converting is still above the 11 uW of its own earlier budget.

Asleep, the controller draws 4.20 uW and the boundary buffers 0.17 uW, almost all of it in the
CLK buffer that clocks the controller's synchronisers. The ramp generator's clock is held low
by a kit and2b at the boundary while the analog blocks sleep, so its phase generator and
wiring stand still. The 0.016 uW of the ladder asleep is the tail of VLOW charging to VREF
through the higher-resistance ladder, which outlasts the 4 us after the entry into sleep that
is charged to the conversion. At 100 S/s the sleep power is 94 % of the total.

## 3. Every block drawn

The figures below come from the `macro_power` run of the sign-off that `.ci/run` made on a clean
clone of commit 5665604 on 2026-12-26 (`build/signoff/adc/spec/macro_power/tt` of that clone),
with all five analog blocks simulated from their extracted layouts (Magic, capacitance only) and
the controller from its routed netlist and SPEF at 10 MHz. The comparator's gain stage has four
sink units (`runs/comparator_layout.md`, section 8). The whole-circuit codes were 55, 111, 167
and 0.

| Term                          | Supply | Continuous (uW) | Section 2 | Asleep (uW) | Auto conversion (nJ) |
|-------------------------------|--------|----------------:|----------:|------------:|---------------------:|
| Bias                          | VDD    |  4.478          |  4.478    |  0.0001     | 0.298                |
| Reference, ladder             | VREF   |  2.374          |  2.400    |  0.016      | 0.156                |
| Ramp generator                | VDD    |  9.988          |  9.963    |  0.0000     | 0.664                |
| Track-and-hold                | VDD    |  0.013          |  0.008    |  0.0000     | 0.0001               |
| Comparator                    | VDD    | 12.516          | 11.954    |  0.0001     | 0.773                |
| Boundary buffers              | VDDD   |  2.243          |  2.074    |  0.175      | 0.146                |
| Controller                    | OpenSTA| 12.858          | 12.875    |  4.199      | 0.875                |
| Whole macro                   |        | 44.468          | 43.751    |  4.389      | 2.912                |

The analog and buffer terms add up to 31.611 uW, the `power_uw` of `adc_convert` in the same
run. The comparator draws 0.56 uW more than in section 2, with its fourth gain-stage unit and
its extracted wiring, and the buffers 0.17 uW more. In auto power-down mode the macro draws 7.00 uW at 1 kS/s and
4.65 uW at 100 S/s.

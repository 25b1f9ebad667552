.. ===========================================================================
.. datasheet.rst   datasheet of the ADC10SS macro
.. ===========================================================================

ADC10SS datasheet
=================

1. Description
--------------

ADC10SS is a 10-bit single-slope analog-to-digital converter hard macro for SKY130A. It
converts one input between 0.1 V and 0.9 V at up to 8 kS/s from a 10 MHz clock and a
1.2 V reference, and runs from 1.7 V to 1.9 V over 0 C to 70 C. A linear ramp starts at
the low end point, and the controller counts clock periods until a continuous-time
comparator sees the ramp cross the held input. In auto power-down mode the analog blocks
sleep between conversions and wake for each one, so that the power falls with the sample
rate.

Both end points come from one res_high_po ladder on the reference. The ramp capacitor's
bottom plate sits on VLOW and its reset switch lies across its two plates, so a reset
returns no charge to the ladder and the ramp starts at the low end point. A
switched-capacitor leg clocked at 10 MHz carries about 70 % of the V-to-I current beside
the res_high_po resistor, so most of the slope follows a ratio of MIM capacitors and the
clock. The ramp crosses the 0.8 V span in 888.1 counts at tt.

The block diagram below shows the five analog blocks, the controller and the signals
between them.

::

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
      CLK, PD,         |                                                                   |
      AUTO_PD, START -->  adc_ctrl (SystemVerilog) <---- cmp (kit buffer) -----------------+
                          pd_analog, TRACK, RST (kit buffers), CODE[9:0], EOC, READY

Every analog block is drawn, signed off alone on its extracted netlist, and simulated from its
extraction in every testbench. The controller has been taken through the OpenROAD flow, but no
top-level layout joins it to the analog blocks yet.

Every row of the specification is met in one whole sign-off run, stretch rows included.
The whole macro draws 44.5 uW at tt in continuous mode, the controller's share measured on
its routed netlist under the activity of a conversion sequence, and in auto power-down mode
7.0 uW at 1 kS/s and 4.7 uW at 100 S/s (section 4). Every analog block is drawn and simulated from its extracted layout.

2. Pins and operation
---------------------

2.1 Pins
~~~~~~~~

The pins of the macro are listed in the table below. Digital pins swing from VSS to VDDD.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 62

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.7 V to 1.9 V
     - Supply of the five analog blocks.
   * - VDDD
     - supply
     - equal to VDD
     - Supply of the boundary buffers and the controller.
   * - VSS
     - ground
     - 0 V
     - Ground of every block.
   * - VREF
     - input
     - 1.2 V
     - Reference. The ladder draws 2.0 uA from it at tt (section 4, extracted blocks) and
       opens in power-down.
   * - VIN
     - input
     - 0.1 V to 0.9 V
     - Analog input, tracked on 8 pF while TRACK is high.
   * - CLK
     - input
     - digital
     - 10 MHz conversion clock. It must run whenever PD is low (section 2.3).
   * - PD
     - input
     - digital
     - Power-down when high, and the controller's asynchronous reset (section 2.3).
   * - AUTO_PD
     - input
     - digital
     - Auto power-down mode when high: the analog blocks sleep between conversions
       (section 2.4).
   * - START
     - input
     - digital
     - Conversion request, taken on its synchronised rising edge (section 2.2).
   * - D9 to D0
     - output
     - digital
     - Code of the last conversion, held until the next end of conversion. PD clears it
       to 0.
   * - EOC
     - output
     - digital
     - End of conversion. It rises with a new code and falls on the clock edge that
       takes the next START edge.
   * - READY
     - output
     - digital
     - A rising START edge will be taken. High while asleep in auto power-down mode,
       and while idle once the track window has passed. Low in power-down, during the
       wake-up, during a conversion and in the track window.

2.2 Conversion
~~~~~~~~~~~~~~

A conversion is requested by a rising edge of START. START passes three synchroniser
flip-flops, and the controller acts on the next rising edge after the second of them has
taken the new level while the third still holds the old one
(``start_sync[1] & ~start_sync[2]``). That edge is the taken edge, and EOC falls on it. In
continuous mode (AUTO_PD low) TRACK falls on the same edge, so the input is held on the
8 pF capacitor, and the ramp reset is released. The counter starts at 0.

The comparator output passes two synchroniser flip-flops. On the first rising edge at
which the synchronised output is high, the count less 2 is written to D9 to D0, EOC rises,
TRACK rises and the ramp is reset. The code is taken from the level of the synchronised
output rather than from its edge, so an input at or below the start of the ramp reads 0
and not full scale. If the comparator never trips, the code is 1023.

The timing is listed in the table below in rising edges of CLK, which are 100 ns apart.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Interval
     - Rising CLK edges
   * - START rising to hold and ramp release
     - 3, counting the edge that first samples START high
   * - Release to the first edge that samples the comparator high
     - code + 1
   * - Release to EOC rising with D9 to D0 updated
     - code + 3, or 2 with code 0 if the comparator is high at the release, or 1026 with
       code 1023 if the comparator never trips
   * - EOC rising to the earliest next release (track window)
     - 17
   * - PD falling to READY rising
     - 200

A full-scale conversion therefore takes at most 1029 clock periods (102.9 us) from START,
or 1046 clock periods (104.6 us) with the track window. This allows 9.56 kS/s against the
8 kS/s of the specification.

START must stay high through at least one rising edge of CLK, and it must be low at a
rising edge at least once between two requests. A START edge is taken whenever READY is
high. One START edge that arrives during a wake-up is kept, and its conversion follows the
wake-up at once, so a request made together with a PD release or a change of mode is not
lost. A START edge that arrives while a conversion runs or inside the track window, with
READY low, is ignored and is not queued. A START held high converts once. A START that is
already high when PD falls counts as an edge during the wake-up, so one conversion follows
the wake-up.

2.3 Power-on and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller has no power-on reset, and its flip-flops can start in any state. PD must
therefore be high while the supplies ramp. CLK must run whenever PD is low, because the
controller counts the wake-up time in clocks and the ramp generator's switched-capacitor
leg stops with the clock, and the slope of the ramp with it.

PD can be asserted at any time, and a PD pulse returns the controller to its wake-up state
from any state. A conversion in progress is abandoned. EOC, READY and D9 to D0 are cleared,
the track-and-hold tracks the input and the ramp is held in reset. The bias, the ladder,
the ramp generator and the comparator are powered down.

The falling edge of PD is not synchronised, so PD must fall away from the rising edge of
CLK. The flow times it as an input that changes 20 ns after the rising edge.

2.4 Auto power-down mode
~~~~~~~~~~~~~~~~~~~~~~~~

With AUTO_PD high the analog blocks sleep between conversions, so that below about 4 kS/s
the power falls with the sample rate (section 4). Asleep, the controller's ``pd_analog``
output holds the bias, the ladder, the ramp generator and the comparator in power-down
through a kit buffer, exactly as PD does, the ramp is held in reset, the track-and-hold
tracks the input and D9 to D0 keep the last code. READY is high. Only the five flip-flops
that synchronise START and AUTO_PD are clocked. The ramp generator's clock passes a kit gate
(``sky130_fd_sc_hd__and2b_1``) whose inverted input is the analog power-down, so it is held
low asleep and the switched-capacitor leg stands still until the wake-up.

A rising START edge wakes the blocks. The 200-clock wake-up runs, and the conversion
follows it without a second edge: TRACK falls and the ramp is released on the 200th clock
after the taken edge. EOC falls on the taken edge and rises with the new code, as in
continuous mode, and the blocks go back to sleep on the same clock edge. The timing is
listed in the table below in rising edges of CLK.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Interval
     - Rising CLK edges
   * - START rising to the taken edge, EOC falling
     - 3, counting the edge that first samples START high
   * - Taken edge to hold and ramp release
     - 200
   * - Release to EOC rising with D9 to D0 updated, blocks asleep
     - code + 3, or 2 with code 0 if the comparator is high at the release, or 1026 with
       code 1023 if the comparator never trips
   * - START rising to the next START edge that can be taken
     - at most 3 + 200 + 1026 = 1229, 122.9 us

Two conversions 125 us apart (8 kS/s) therefore fit in auto mode at every code. AUTO_PD
passes two synchroniser flip-flops, and a change of mode is taken only while no wake-up
and no conversion runs. The rules are listed below.

* Raised while idle, the blocks go to sleep once the synchronised level arrives, within
  three clock edges. Raised during a wake-up or
  a conversion, the mode is taken when it ends, and the blocks sleep after the capture.
* Lowered while asleep, a wake-up starts at once and the macro then stays awake in
  continuous mode. A START edge on the same clock as the change is kept and converted
  at the end of that wake-up.
* Lowered during an auto-mode wake-up or conversion, that conversion runs to its end and
  the blocks stay awake.
* PD overrides the mode. After PD falls with AUTO_PD high the wake-up runs and the blocks
  then sleep, unless a START edge arrived during it.

A conversion from sleep reads as one made awake: in the whole-circuit bench
``auto_convert`` the same input converted awake and from sleep after 20 us of sleep gave
the same code at tt, ss_cold and ff_hot (section 3, row ``auto_code_change``).

3. Electrical characteristics
-----------------------------

The analog corners are listed in the table below. Every corner has VREF at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - Supply
     - Temperature
     - res_high_po and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 70 C
     - low

The PDK has no Liberty view of the standard cells at 1.7 V, 0 C or 70 C. The controller's
flow therefore times it at the nearest views outside the macro's range, slow (ss, 1.60 V,
100 C) and fast (ff, 1.95 V, -40 C), with a 5 % derate and 0.25 ns of clock uncertainty.
Its power estimate uses the typical view (tt, 1.80 V, 25 C).

The source of each figure is one of the following.

* Extracted blocks: every analog block in the testbench is simulated from its layout,
  extracted by Magic with capacitance only, the boundary buffers are the kit's standard
  cells, and the wiring between the blocks keeps its estimated loads.
* Model: the real-number model of section 7, whose parameters come from block runs on the
  extracted blocks at the same corner.
* Logic: the controller's own Icarus testbenches.
* Flow: the controller's OpenROAD flow.

Every figure below comes from the whole sign-off run that CI made on a clean clone of
commit fdee952 on 2026-12-26, which ended in SIGNOFF PASS.

The specification's rows are listed in the table below with the worst figure over tt,
ss_cold and ff_hot, or over the 40 samples of each corner for the mismatch rows. Stretch
rows gate nothing, and rows marked as reported have no limit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 16 10

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Ramp INL against a best-fit line over 0.1 to 0.9 V
     - at most 0.8 mV
     - 0.320 mV
     - ss_cold
     - extracted blocks
     - fdee952
   * - Count at which the ramp crosses the high end point
     - at most 1023
     - 925.1
     - ss_cold
     - extracted blocks
     - fdee952
   * - Ramp INL, every sample of a 40-run mismatch set
     - at most 0.8 mV
     - 0.343 mV
     - ss_cold, sample 35
     - extracted blocks
     - fdee952
   * - High end point count, every sample of a 40-run mismatch set
     - at most 1023
     - 953.1
     - ss_cold, sample 28
     - extracted blocks
     - fdee952
   * - Power-down release to ramp current within 0.1 % of final
     - at most 20 us
     - 8.19 us
     - ss_cold
     - extracted blocks
     - fdee952
   * - Phase margin of the V-to-I converter loop
     - at least 60 deg
     - 84.0 deg
     - ff_hot
     - extracted blocks
     - fdee952
   * - Supply ramp to bias current within 1 % of final
     - at most 20 us
     - 5.65 us
     - ss_cold
     - extracted blocks
     - fdee952
   * - Held input change over one conversion, in nominal counts
     - at most 0.5
     - 0.0828
     - ff_hot
     - extracted blocks
     - fdee952
   * - Highest input at which the comparator trips within one count
     - at least 0.9 V
     - 1.0 V, the highest level tested
     - every corner
     - extracted blocks
     - fdee952
   * - Comparator input noise, 1 kHz to 10 MHz, at its trip point
     - at most 0.25 mV
     - 0.156 mV
     - ff_hot
     - extracted blocks
     - fdee952
   * - Codes for 50, 100 and 150 mV against the nominal-slope codes
     - at most 8
     - 1
     - tt
     - extracted blocks
     - fdee952
   * - Difference of the two code steps, scaled by the measured slope
     - at most 3
     - 1.07
     - ff_hot
     - extracted blocks
     - fdee952
   * - Active power with the reference current
     - at most 80 uW
     - 31.6 uW
     - tt
     - extracted blocks
     - fdee952
   * - Power-down current of the analog blocks
     - at most 200 nA
     - 0.588 nA
     - ff_hot
     - extracted blocks
     - fdee952
   * - Model codes against whole-circuit codes
     - at most 2
     - 1
     - tt
     - model and whole circuit
     - fdee952
   * - Model DNL at the worst corner (stretch)
     - at most 0.5
     - 0.481
     - ss_cold
     - model
     - fdee952
   * - Model missing codes at the worst corner (stretch)
     - at most 0
     - 0
     - every corner
     - model
     - fdee952
   * - Model SNDR, 100 Hz full-span sine at 4 kS/s, comparator noise included (stretch)
     - at least 56 dB
     - 57.8 dB
     - ss_cold
     - model
     - fdee952
   * - Failures of the self-checking controller bench
     - at most 0
     - 0
     - no analog corner
     - logic
     - fdee952
   * - Unknown outputs after reset
     - at most 0
     - 0
     - no analog corner
     - logic
     - fdee952
   * - Worst setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 58.2 ns
     - no analog corner
     - flow
     - fdee952
   * - Worst hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.206 ns
     - no analog corner
     - flow
     - fdee952
   * - Violations after detailed routing
     - at most 0
     - 0
     - no analog corner
     - flow
     - fdee952
   * - Gain error, untrimmed (reported)
     - no limit
     - -6.25 to 3.57 %
     - every corner
     - extracted blocks
     - fdee952
   * - Offset at the low end point, untrimmed (reported)
     - no limit
     - -2 to 0.5
     - every corner
     - extracted blocks
     - fdee952
   * - Ramp generator area (reported)
     - no limit
     - 68,075 um2
     - layout
     - drawn layout
     - fdee952

The model's codes and the circuit's are listed in the table below for each corner of the
agreement bench.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 14

   * - Corner
     - Circuit (150, 200, 250 mV)
     - Model (150, 200, 250 mV)
     - code_error
   * - tt
     - 55, 111, 167
     - 56, 111, 167
     - 1
   * - ss_cold
     - 56, 114, 172
     - 56, 114, 172
     - 0
   * - ff_hot
     - 53, 106, 158
     - 54, 106, 158
     - 1

The model's DNL is 0.379, 0.481 and 0.065 LSB and its SNDR 58.8, 57.8 and 58.9 dB at tt,
ss_cold and ff_hot. The DNL is resolved to an eighth of an LSB, the step of the input
sweep. The controller's testbench and reset test run once with no analog corner, and the
testbench runs the model with its tt defaults and no comparator noise.

The project's own rows, which hold figures that no row of the specification judges, are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 16 10

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Lowest input at which the comparator trips within one count
     - at most 0.1 V
     - 0 V, the lowest level tested
     - every corner
     - extracted blocks
     - fdee952
   * - Held input change over one conversion at 1.7 V and 70 C, in nominal counts
     - at most 0.5
     - 0.0801
     - ff, 1.7 V, 70 C
     - extracted blocks
     - fdee952
   * - Error of a 0.1 V to 0.9 V step after the 16-clock track window, in nominal counts
     - at most 0.5
     - 0.0304
     - ss_cold
     - extracted blocks
     - fdee952
   * - Code of an input at the low end point, which must not read full scale
     - at most 8
     - 1
     - ff_hot
     - extracted blocks
     - fdee952
   * - Second ramp start against the first, after an overrange ramp and the shortest reset window, in counts
     - at most 0.25
     - 0.00234
     - ss_cold
     - extracted blocks
     - fdee952
   * - Highest ramp voltage after power-down is entered from an overrange conversion, below the lowest supply
     - at most 1.7 V
     - 1.20 V
     - ff_hot
     - extracted blocks
     - fdee952
   * - Code of an input converted from sleep in auto power-down mode against the same input converted awake
     - at most 1
     - 0
     - every corner
     - extracted blocks
     - fdee952
   * - Whole-macro power converting continuously, with the routed controller under recorded activity
     - at most 80 uW
     - 44.5 uW
     - tt
     - extracted blocks, routed controller
     - fdee952

4. Power
--------

The power of each block at tt in continuous mode is listed in the table below. Every figure
comes from the ``macro_power`` bench in the sign-off run of commit fdee952. The bench runs the
whole circuit at tt through the ``adc_convert`` sequence (wake-up, then conversions of 150,
200, 250 and 100 mV), then one auto-mode conversion of 0.5 V from sleep, with a 0 V sense
source in each block's supply. Each block's power is its supply energy over the window of
``adc_convert``'s active-power row, divided by its length. Every analog block is extracted
from its layout. The controller's power comes from OpenSTA
on the flow's routed netlist, with its clock tree, gating cells and extracted parasitics, on
the kit's tt Liberty, under the switching activity of the same sequence recorded by a
gate-level simulation of that netlist, state by state.

.. list-table::
   :header-rows: 1
   :widths: 44 16 40

   * - Block
     - Power (uW)
     - Basis
   * - Bias, two 0.25 uA branches and two 1 uA outputs
     - 4.48
     - measured, extracted
   * - Ramp generator
     - 9.99
     - measured, extracted
   * - Track-and-hold
     - 0.013
     - measured, extracted
   * - Comparator
     - 12.52
     - measured, extracted
   * - Reference, 2.00 uA into the ladder
     - 2.37
     - measured, extracted
   * - Boundary buffers, the ramp clock gate included
     - 2.24
     - measured, kit cells
   * - Controller, routed, under recorded activity
     - 12.86
     - OpenSTA, routed netlist
   * - Whole macro (row ``macro_power``)
     - 44.47
     -
   * - Limit of the specification
     - 80
     -

The analog blocks, reference and buffers add up to 31.61 uW, the figure of the active-power
row of section 3, which leaves the controller out because it runs in d_cosim and draws no
current there. The project row ``macro_power`` holds the sum at 80 uW or less at tt.

The controller draws 13.20 uW waking, 13.30 uW converting, 10.93 uW idle in the sequence
(track windows and the short gaps between its conversions) and 4.50 uW asleep. While
converting, 11 of its 35 flip-flops are clocked on every edge and seven more once in sixteen
edges, through three of the kit's gating cells (``sky130_fd_sc_hd__dlclkp_1``), and only the
free-running clock has a clock tree. Its budget of 11 uW while converting is not met; the
attempts are recorded in ``runs/controller_power.md``. A transistor-level run of the same
routed netlist over 1.5 us of a conversion, made once outside CI, read 8.74 uW against
OpenSTA's 12.89 uW for the same window (``runs/power.md``). The bench keeps the OpenSTA
figure, the larger.

In auto power-down mode one conversion of 0.5 V, with its wake-up, takes 2.91 nJ (0.90 nJ
waking, 1.99 nJ converting), and the macro draws 4.39 uW asleep with the clock running, of
which 4.20 uW is the controller and 0.17 uW the CLK buffer. The ramp generator's clock is
stopped asleep. The average power at a sample rate f is E f + P_sleep (1 - f T), with E the
energy of one conversion, T its window of 69.05 us and P_sleep the sleep power, which gives
the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Mode and sample rate
     - Power (uW)
     - Basis
   * - Continuous, the ``adc_convert`` sequence
     - 44.47
     - measured
   * - Asleep in auto power-down mode
     - 4.39
     - measured
   * - Auto power-down, 1 kS/s
     - 7.00
     - computed from the measured terms
   * - Auto power-down, 100 S/s
     - 4.65
     - computed from the measured terms

.. figure:: img/power_rate_tt.png

   Macro power against sample rate at tt in both modes, computed from the ``macro_power``
   figures of the same run (``make plots``). In continuous mode the analog blocks draw
   their measured mean and the controller its converting power for one mid-scale conversion
   a sample and its idle power for the rest. In auto mode each sample costs the measured
   auto-mode conversion and the rest of the period the measured sleep power.

In power-down the analog blocks and the reference draw 0.59 nA at ff_hot. The
controller's leakage is not part of that row. OpenSTA gives 0.066 uW of leakage at the
typical view, about 37 nA, and its leakage at ff_hot has not been estimated.

5. Area
-------

Every analog block is drawn, and its area is the bounding box of its layout, as the block's
own sign-off reports it (``runs/area.md``, section 5). The layouts are shown in
``doc/img/*_layout.png``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Source
   * - Ramp generator, 193.12 um x 352.50 um
     - 68,075
     - layout, ``signoff/ramp_gen.toml``
   * - Bias, 75.77 um x 98.17 um
     - 7,438
     - layout, ``signoff/bias.toml``
   * - Ladder, 36.86 um x 80.41 um
     - 2,964
     - layout, ``signoff/ladder.toml``
   * - Track-and-hold, 86.67 um x 73.07 um
     - 6,333
     - layout, ``signoff/track_hold.toml``
   * - Comparator, 110.69 um x 116.15 um
     - 12,856
     - layout, ``signoff/comparator.toml``
   * - Controller core, 74.98 um x 73.44 um
     - 5,507
     - placed and routed, flow run fdee952
   * - Blocks together
     - 103,173
     -

The controller's core is placed at 40 % utilisation, and the flow adds a 2 um margin around
it. The sum holds no top-level routing, because the analog blocks are not yet joined in a
drawn top level.

6. Typical curves
-----------------

The curves below were plotted by ``tools/plot_curves.py`` (``make plots``) from the tt
runs of the sign-off run named in section 3. Each plot's title names the bench and the
conditions of its run.

.. figure:: img/ramp_deviation_tt.png

   Ramp deviation from its best-fit line at tt, from ``ramp_inl`` on the extracted
   blocks. The pale trace is the 10 ns grid on which the INL is taken, and the dark
   trace its mean over each clock period. The dashed lines are the 0.8 mV limit.

.. figure:: img/wakeup_current_tt.png

   Ramp current after PD falls at tt, averaged over each clock period, from ``wakeup`` on
   the extracted blocks. The green band is 0.1 % of the
   final current, and the dashed line marks the settling time. The peak at release is
   clipped.

.. figure:: img/model_transfer_tt.png

   Transfer curve of the real-number model at tt, from ``model_linearity``. The input
   rises in steps of an eighth of a nominal count, one conversion a step, without
   comparator noise.

.. figure:: img/model_dnl_tt.png

   DNL of each inner code of the real-number model at tt, from the same run. A missing
   code would show as -1 LSB. The dashed lines are the 0.5 LSB limit.

.. figure:: img/model_spectrum_tt.png

   Spectrum of the real-number model's codes for a 100 Hz full-span sine sampled at
   4 kS/s at tt, from ``model_sndr``, relative to the signal. Comparator noise is
   included.

.. figure:: img/ramp_gen_layout.png

   Layout of the ramp generator (``make png``), 193.12 um x 352.50 um.

.. figure:: img/comparator_layout.png

   Layout of the comparator, 110.69 um x 116.15 um.

.. figure:: img/track_hold_layout.png

   Layout of the track-and-hold, 86.67 um x 73.07 um.

.. figure:: img/ladder_layout.png

   Layout of the reference ladder, 36.86 um x 80.41 um.

.. figure:: img/bias_layout.png

   Layout of the bias, 75.77 um x 98.17 um.

7. Real-number model
--------------------

The real-number model (``model/adc_model.sv``) serves the chip's simulations. It holds
the controller ``rtl/adc_ctrl.sv`` itself and replaces the five analog blocks by the
equations below, in which t_R is the ramp release, t_H the hold edge, t_PD the fall of the
controller's ``pd_analog`` (PD, or the end of sleep in auto power-down mode) and n a draw
from a unit normal distribution, taken once a conversion.

::

   t_0      = max(t_R, t_PD + wake_us)
   line(t)  = vlow_v + start_v + slope_v_per_us * (t - t_0)       for t > t_0
   ramp(t)  = line(t) + inl(line(t))
   held(t)  = vin(t_H) + pedestal_v + droop_v_per_us * (t - t_H)
   trip     : ramp(t) - held(t) >= offset_v + noise_v * n
   cmp      = trip, delayed by delay_ns

Before t_0 the line rests at vlow_v + start_v. The INL profile inl() is interpolated
linearly and held at its end values outside its table. While the ramp is in reset the
comparator output is high for an input below the start of the ramp, so such an input
reads 0 as it does on the circuit.

The parameters are listed in the table below with the figure that sets each of them.
Every model bench first runs two block testbenches at its own corner in the same run, and
``tools/model_params.py`` reads the parameters from them. The ramp testbench holds the
extracted bias, ladder, ramp generator, track-and-hold and comparator, the kit's buffers and
the estimated wire loads between the blocks. It releases PD at 1 us and the hold and ramp together at 14 us, on a
rising clock edge. The comparator testbench holds the extracted comparator and bias.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Parameter
     - Unit
     - Set by
   * - vlow_v
     - V
     - VLOW 20 ns before the ramp release.
   * - start_v
     - V
     - The ramp's best-fit line at the release, less vlow_v.
   * - slope_v_per_us
     - V/us
     - Slope of the least-squares line through the ramp's mean over each clock period.
   * - wake_us
     - us
     - PD falling to the ramp current within 1 % of its value before the release,
       averaged over each clock period. The ramp testbench's tolerances leave about
       0.1 % of integration noise on the current, so the 0.1 % band of the specification
       is judged by ``wakeup`` alone.
   * - pedestal_v
     - V
     - Held value 20 ns after the hold edge, less the input 20 ns before it.
   * - droop_v_per_us
     - V/us
     - Change of the held value from 20 ns after the hold edge until the ramp comes
       within 0.1 V of it, where the comparator's input pair starts to draw charge.
   * - offset_v
     - V
     - DC input at which the comparator's first stage balances, less its other input
       (``.dc``).
   * - delay_ns
     - ns
     - Time at which the buffered comparator output crosses half its high level, less
       the time at which the ramp meets the held value, less offset_v over the slope.
   * - noise_v
     - V rms
     - Comparator input noise from 1 kHz to 10 MHz at its trip point (``.noise``).
   * - seed
     -
     - Seed of the noise draws, fixed at 1.
   * - INL profile
     - V
     - Deviation of the ramp's mean over each clock period from the best-fit line, at
       the line's level.

In every model bench the ramp testbench holds 0.5 V, fits the ramp from 0.1 V to 0.9 V
and runs until the ramp passes 0.905 V, at most 110 us, so that the model's ramp is measured
over the whole span and never extrapolated. The agreement bench also runs ``adc_convert`` on the circuit at the same
corner and the model on the same PD, START and VIN waveforms, and compares the codes of the
three inputs 50, 100 and 150 mV above the low end point.

The model takes AUTO_PD as the controller does, so in auto power-down mode every
conversion pays the wake-up time wake_us again.

The DNL bench converts inputs from 0.1 V to 0.9 V in steps of an eighth of a nominal
count (0.8 V / 896), so each code width is known to an eighth of a count. The comparator
noise is set to zero, because one draw a conversion would scatter the code widths. The
DNL is taken from the number of inputs that give each code. The first and last codes are
cut short by the ends of the sweep and are left out, and the LSB is the mean width of the
inner codes.

The SNDR bench converts a 100 Hz sine over the full span at exactly 4 kS/s, 1,280 samples
or 32 whole periods. The record is coherent and needs no window. The input is set 10 us
before each START, which is the same as sampling a continuous sine at the hold edges,
because the model keeps nothing from one conversion to the next. The comparator noise is
drawn anew for every sample. Every bin but DC and the signal counts against the signal.
The quantization error repeats with the phase of the sine every 40 samples, so it falls on
the harmonics of 100 Hz and is counted as distortion.

ngspice's transient analysis is noiseless, so noise_v is an estimate from ``.noise`` at
the trip point. The model applies it as one static shift of the threshold a conversion.
The parameters are nominal and carry no mismatch. The offset is read where the first
stage balances, which with no mismatch is at equal inputs, so offset_v
is 0 at every corner and the second stage's share of the trip error shows in delay_ns.

.. ===========================================================================
.. design_review.rst   faults found in the plan and their fixes
.. ===========================================================================

Design review
=============

1. Result
---------

The plan was reviewed before design work from the specification and the plan alone, by
reviewers who worked concrete cases at the worst corner without simulation. A second
reading of the plan followed and added case SR-1. A review of the first cut, with its
whole sign-off run, added cases CR-1 to CR-5, and the runs at the process and supply
crossings (``runs/crossings.md``) added case XR-1. A review of the controller and of the power figure added cases LR-1 to
LR-3. A review of the signed-off macro and of the second-pass plan added cases TR-1 to TR-8.
A review of the auto power-down mode and of the top-level plan added cases TR-9, TR-10 and
RR-1 to RR-5, of which RR-1, RR-2, RR-4 and RR-5 concern the drawn analog top level and are
not listed yet, because no configuration holds it. The table below lists each fault with its
failing case, its severity, the fix or the reason there is none, and the bench or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - res_high_po and MIM both high at ss_cold stretch R_VI x C_R by 1.21 to 1.26, so a
       pure RC span of 896 counts at tt takes 1086 to 1129 counts and misses 1023.
     - high
     - A switched-capacitor leg beside R_VI, clocked at 10 MHz, carries most of the V-to-I
       current, so most of the slope scales with a MIM ratio and the clock. No trim and no
       slope servo. The pure RC circuit is kept as the first recorded attempt.
     - ``ramp_inl`` at ss_cold and its 40-sample set; ``runs/``
   * - DR-2
     - A pfet_01v8 mirror diode sits below the 0.8 V span at 1.7 V, ss, 0 C, and an
       nfet_01v8 follower leaves the op-amp output 0.12 V.
     - high
     - pfet_01v8_lvt mirror and cascodes with long channels, nfet_01v8_lvt follower.
     - ``vi_loop`` prints the diode node, follower drain-source voltage and op-amp output
   * - DR-3
     - With 0.100 V in, the ramp starts above the held value, the comparator is high before
       release, and an edge-triggered capture reads 1023.
     - high
     - The controller captures on the synchronised level, less its latency, clamped at 0.
     - ``adc_convert`` at 0.100 V (project row ``convert_low_code``); logic bench not built
   * - DR-4
     - An NMOS mirror load under a pfet_01v8_lvt pair drops the pair out of saturation at
       0.1 to 0.2 V in at ff_hot.
     - high
     - Folded-cascode first stage with NMOS sinks near 0.2 V.
     - ``comparator_range`` top and bottom (project row ``comparator_bottom``)
   * - DR-5
     - The HOLD-side input device draws its channel charge from HOLD as the ramp arrives:
       1 to 2 counts on 2 pF against half a count.
     - high
     - C_H of 8 pF sized with the pair area; the droop window ends at the trip.
     - ``th_droop`` change at the trip (judged) and after it (printed)
   * - DR-6
     - A pfet_01v8 half never conducts at 0.9 V at ss_cold, and the NMOS half alone takes 2 to
       8 us against a 1.6 us track window.
     - high
     - pfet_01v8_lvt PMOS half, switches sized for acquisition and charge injection.
     - ``th_droop`` acquisition case (project row ``th_acquisition``)
   * - DR-7
     - A power-down pull-down on the reset gate fights the buffer, and a gated-off switch
       lets C_R lift RAMP to about 2.35 V as VLOW rises.
     - medium
     - ``rst_ramp`` is held high in power-down by the controller, so both plates follow VLOW.
     - ``pd_current`` from an overrange conversion (project row ``pd_ramp_peak``)
   * - DR-8
     - The V-to-I loop lies wholly inside ``ramp_gen``, so no bench can break it.
     - medium
     - OA and FG are separate pins, joined in ``spice/adc_core.spice``.
     - ``vi_loop`` with a Tian probe at every corner
   * - DR-9
     - Kit geometry terms put the 150 mV code near 184, and the offsets had no budget.
     - medium
     - R_VI and C_R sized from the kit's own terms, ladder bottom segment sized for both
       currents, signed budget in the design notes, latency constant in the controller.
     - ``ramp_inl.high_count`` at tt; ``adc_convert`` held-value error and ramp start
   * - SR-1
     - The only cure for DR-1 was to follow the V-to-I loop's design, but its smoothing
       capacitance puts a pole inside that loop and it needs a clock port, so adding it
       later reopens compensation, wake-up, ports and benches.
     - high
     - The switched-capacitor leg, its clock pin ``CLK`` and its smoothing are in the first
       ``ramp_gen``, and the compensation and wake-up were designed with them.
     - ``vi_loop``, ``wakeup`` and ``ramp_inl`` at every corner
   * - CR-1
     - A clean-clone CI run took 28 min 18 s and 188 CPU-minutes, most of it in the 123
       ramp runs, ``pd_current`` and ``adc_convert``. Extraction and the drawn block's
       checks, then the model and the flow, would push it past 30 minutes on 8 cores and
       past 120 minutes on 2.
     - medium
     - ngspice had held trtol at 1 in the benches with XSPICE devices. ``set xtrtol=15``
       and a charge tolerance of 0.1 fC cut ``adc_convert`` and ``pd_current`` by 70 %,
       each figure checked before and after, and KLU cuts the ramp and wake-up benches by
       a fifth. CI prints its wall and CPU time. Not fixed in full: on the extracted ramp
       generator the 123 ramp runs take about 200 CPU-minutes with tolerances that hold,
       and the run took 30 to 32 minutes and 224 to 238 CPU-minutes.
     - ``runs/ci_time.md``; the closing lines of ``.ci/run``; project item ``ci_budget`` in
       ``signoff/pending``
   * - CR-2
     - ``vi_loop`` probes the inner nets S and y and hangs its leg resistor on S. An
       extracted netlist need not keep those names, and a layout fault reaches only nets
       labelled in the top cell.
     - medium
     - S, y and vc are labelled on metal in the layout's top cell.
     - ``vi_loop`` on the extracted block (row ``vi_stability_drawn``)
   * - CR-3
     - ``pd_current`` computed two values that it never used.
     - low
     - Removed.
     - ``pd_current``
   * - CR-4
     - After an overrange ramp the reset switch had 1.7 us, about six of its time constants
       at ss_cold, before the next release. The next start was 5.4 mV high there, so a
       conversion after a full-scale one read about 6 counts low. No bench reset after a
       long ramp for the controller's shortest window.
     - high
     - The reset switch is four times wider. The ramp bench now runs an overrange ramp, the
       17-clock reset window and a second release.
     - project row ``ramp_restart`` at every corner; ``runs/ramp_restart.md``
   * - CR-5
     - The ramp bench printed "Too many iterations without convergence" after every run,
       so a real convergence failure there would have looked like the expected message.
     - medium
     - The bench runs to a fixed end instead of stopping at the crossing, and ends without
       an error message.
     - every ``ramp_inl`` run, since any ngspice error voids a run
   * - XR-1
     - At ff, 1.7 V, 70 C an input driven to VDD leaves the hold gate's lvt PMOS half at
       zero gate-source voltage, and 3 nA into HOLD stops the comparator from tripping.
       At ss, 1.7 V, 70 C the droop is 0.62 counts.
     - high
     - The PMOS half is a T-switch, two devices in series with the middle node clamped to
       VSS in hold.
     - project row ``th_droop_low_supply_hot``
   * - LR-1
     - ``start`` was taken as a level, so a ``start`` held high for longer than one
       conversion started a second conversion after the 16-clock track window.
     - medium
     - ``start`` is taken on its synchronised rising edge, one conversion for each edge. An
       edge while waking, converting or inside the track window is ignored.
     - ``logic_bench`` cases ``start_held`` and ``one_clock_start``
   * - LR-2
     - The controller has no power-on reset and sets ``ready`` only in its wake-up state.
       With PD low while the supplies ramp, the flops start anywhere, and ``ready`` may
       never rise or rise before the bias and the ramp current have settled.
     - high
     - The pin table requires PD high while the supplies ramp and a running clock whenever
       PD is low. A PD pulse recovers the controller from any state.
     - ``logic_bench`` case ``recovery_after_garbage``; ``logic_reset``; datasheet section 2
   * - LR-3
     - The active-power row judges the analog blocks and the boundary buffers alone,
       because d_cosim draws no current. The controller's flops draw some 0.04 pJ a cycle
       each at their clock pins, near 18 uW at 10 MHz before the clock tree.
     - medium
     - The flow reports the routed controller's power at 10 MHz, and the datasheet adds
       it to the active power and shows the sum against the 80 uW limit.
     - ``logic_flow`` figure ``power_uw``; datasheet section 4
   * - TR-1
     - The ramp generator drew 6.20 uA at tt with the reset held and the clock running on
       its schematic and 11.50 uA extracted. About 270 fF of wiring on the nine nets of the
       leg's phase generator, routed through the row channels and the spine, took 8.8 uW.
     - high
     - The phase generator is one cell of shared poly columns beside the leg switches,
       wired in li and met1, 65 fF on its nine nets, and only the devices that end a
       non-overlap gap have long channels. The extracted block draws 6.12 uA, and 5.60 uA
       with the output stage of RR-3.
     - ``runs/ramp_gen_leg.md`` (testbench ``runs/power/ramp_supply.sp``, schematic and
       extracted side by side); ``macro_power``; ``runs/power.md``
   * - TR-2
     - The analog blocks and buffers draw 52.5 uW and the flow estimated the controller at
       26.5 uW with every input toggling in 10 % of cycles, 79.0 uW against 80 uW, and no
       row held the sum.
     - high
     - The controller is measured under the activity of a real conversion sequence, and
       the whole macro's power is held by a row at the specification's limit.
     - project row ``macro_power`` at tt; datasheet section 4
   * - TR-3
     - In auto power-down mode EOC and the old code stayed valid through the 20 us
       wake-up, READY was high through a conversion and in the track window where a START
       was dropped, and leaving auto mode with a START on the same write lost the START.
     - medium
     - READY comes from the state, one START edge during a wake-up is kept and converted
       at its end, and EOC falls on the taken edge, in both modes.
     - ``logic_bench`` cases on the mode, the track window, EOC and the same-clock change;
       ``logic_reset``
   * - TR-4
     - At least 18 flops must be clocked while converting, about 10.8 uW with the tree,
       against a budget of 8 uW, and a synthesised netlist has no clock tree, hold buffers
       or wire.
     - medium
     - Budget 11 uW. Clock gating with the kit's gating cell and one shared counter. The
       controller's power comes from OpenSTA on the routed netlist with its parasitics,
       under a gate-level VCD of the same sequence, state by state, and is checked once
       against a transistor-level run of the routed netlist.
     - ``macro_power`` figure ``controller_power_uw``; ``runs/power.md``;
       ``runs/controller_power.md``
   * - TR-5
     - A clean-clone CI run took 1860 s and 216 CPU-minutes against 1800 s and 220, with
       no room for the auto-mode bench, the power bench or more drawn blocks.
     - medium
     - Mismatch runs of the ramp bench stop once the ramp has passed the span, and every
       ramp run releases at 3 us. The planted circuit fault that moves the model is caught
       by the comparator's noise bench, which sets the model's noise and runs no whole
       circuit. The auto-mode case has a bench of its own that the agreement bench does not
       repeat. The block run that the model benches shared for a while is gone (TR-9).
       Every case and row is kept.
     - the time that ``.ci/run`` prints; ``runs/ci_time.md``
   * - TR-6
     - Every comparator branch copied IB_COMP, and halving them all would raise the noise
       to about 0.236 mV at the ff_hot_highrc crossing, against 0.25 mV, and take the sink
       drains' headroom.
     - low
     - IB_COMP feeds three diode units, so the VBP and VCN branches carry a third of it and
       R1 is longer. The tail is 14 units of a third (4.63 uA at tt), the folding sinks
       18 units, and the gain stage keeps a full IB_COMP for its delay. The comparator draws 6.64 uA at tt against 9.55 uA, its noise is at most
       0.154 mV at the corners and 0.180 mV at the crossings.
     - ``comparator_noise`` at every corner; ``runs/crossings.md``, section 6;
       ``runs/comparator_power.md``
   * - TR-7
     - On a fresh clone ``make convert`` stopped at once, because no target had written
       the ramp generator's GDS, and ``make sim`` had the same gap.
     - medium
     - Every target that simulates depends on the GDS and the controller it simulates.
     - ``.ci/run`` checks on a fresh clone of its own that ``make convert`` builds the
       controller and the layout before it simulates; ``runs/ci_time.md``, section 10
   * - TR-8
     - The model's slope, start and INL profile came from a block run that stopped once the
       ramp passed 0.4 V, and a held-out check found the model 2 counts low near the top
       of the span at tt.
     - low
     - Every model bench takes its parameters from the 110 us block run over the whole
       span.
     - ``model_agreement``, ``model_linearity`` and ``model_sndr``
   * - TR-9
     - The three model benches of a corner shared one block run, kept under
       ``build/model_runs`` between sign-off runs. Its key stamped only the files that the
       corner header includes directly, so a changed kit model file would be served an old
       run, and a second sign-off run in the same tree simulated no block run.
     - medium
     - Each model bench runs its own two block decks in its own run folder, and nothing is
       kept between runs.
     - the run folders of ``model_agreement``, ``model_linearity`` and ``model_sndr``, each
       with its own block run logs; ``runs/ci_time.md``, section 11
   * - TR-10
     - Asleep in auto power-down mode the CLK buffer still drove the ramp generator's clock
       pin at 10 MHz, 1.79 uW of the 5.88 uW measured asleep at tt.
     - medium
     - A kit ``and2b_1`` at the boundary holds the ramp generator's clock low while the
       analog power-down is high. The CLK buffer, left with the gate and the controller's
       clock root as its load, is a ``buf_1``.
     - ``macro_power`` figure ``sleep_power_uw``; row ``auto_code_change``, whose
       conversion from sleep starts the leg from a stopped clock; ``runs/power.md``
   * - RR-3
     - The ramp generator's floor of 5.2 uA and the comparator's folding sinks put a 40 uW
       target below the named levers, and gating the ramp clock asleep saves nothing in
       continuous mode.
     - medium
     - Budget 42.7 uW, with the folding sinks among the comparator's levers and one attempt
       at the V-to-I op-amp's output stage, cut from 1.5 to 1.0 uA with its phase margin and
       wake-up shown at every corner. The macro draws 43.75 uW at tt, because the ladder
       keeps 2.0 uA to hold its offset and span within a count and the comparator 6.64 uA to
       keep the model's DNL row.
     - ``macro_power``; ``vi_loop``; ``wakeup``; ``comparator_noise``; ``runs/power.md``,
       section 4

.. ===========================================================================
.. design_notes.rst   design notes, code budget and failures met
.. ===========================================================================

Design notes
============

1. Typical code budget
----------------------

The code of an input is the count from the ramp's release to the first clock edge at
which the synchronised comparator output is high, less the controller's latency constant
of 2. The table below lists each term of the code of a 0.150 V input (50 mV above the low
end point) at tt with its sign, as counts added to the nominal 56. The figures come from the
tt runs of ``ramp_inl``, ``th_droop`` and ``adc_convert`` in the clean-clone sign-off run of
commit f8b2998 (the README's table), with the ramp generator extracted from its layout and
the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Term
     - Counts
     - Source
   * - Ramp start above VLOW (reset switch drop of I_R, 0.50 mV)
     - -0.6
     - ``ramp_inl.start_mv``
   * - VLOW carrying I_R
     - 0
     - absorbed by the ladder's bottom segment
   * - T&H pedestal (HOLD 0.18 mV below VIN)
     - -0.2
     - ``adc_convert.hold_error_mv``
   * - Comparator delay and offset (1.11 mV at the trip)
     - +1.2
     - ``th_droop.trip_down_mv``
   * - Quantisation after the latency constant
     - -1 to 0
     - the code is the whole count before the trip
   * - Kickback charge drawn before the trip
     - 0
     - the HOLD-side device is never off, HOLD moves 7 uV
   * - Span error (894.52 counts against 896)
     - -0.1
     - ``ramp_inl.high_count``, 0.0625 per count of span
   * - Total
     - -0.7 to +0.3
     - code 56 measured in ``adc_convert``

The latency constant is left at the synchroniser's two clocks. The wider reset switch
lowered the ramp's start from 2.04 mV to 0.50 mV, and the code reads 56 where the first
cut read 55. The 8-count row is met with margin.

2. Design failures
------------------

Each failure below was met while the blocks were designed. The cause and the fix are
given for each.

2.1 The kit's ``mult`` does not multiply current
   The sky130 transistor subcircuits take ``mult`` only into their mismatch terms. The
   bias core's 8:1 pair ran 1:1 and the comparator tail gave 1 uA instead of 6 uA. Every
   multiple is now a repeated unit instance.

2.2 Mirror ratios from wide single devices were wrong
   A W = 24 um PMOS against a W = 4 um reference gave 4.7 uA for 6 uA, because the kit's
   models are binned by width. Ratios are now made from identical unit devices.

2.3 Bias start-up was slow at ss_cold
   The start-up pull-up was two minimum PMOS devices, which pass only pA to nA at ss and
   0 C where the pfet_01v8 threshold is near 1.1 V, and the bias took 8.4 us. The pull-up
   devices were widened, the detector shortened, and the injector made an nfet_01v8_lvt;
   start-up is now 3.0 us at ss_cold.

2.4 Source currents drifted under trapezoidal integration
   The branch current of a 0 V sense source drifted by 2.5 % over tens of us while every
   node had settled, which pushed the start-up time past 40 us. Benches that measure
   currents use Gear integration.

2.5 Bias output mismatch
   Output PMOS devices of W/L = 4/2 run near threshold and gave 4 to 7 % sigma. W/L = 4/6
   gives 2 to 3 %, and still leaves 0.37 V on the core's tightest device at ss_cold.

2.6 Floating start-up nodes in power-down
   The inner nodes of the start-up stack rested at leakage-defined voltages with PD high.
   Two long nfet clamps now pull them to VSS.

2.7 Comparator cascode bias in triode
   The cascode-bias resistor of about 100 kOhm left the NMOS sinks at 65 mV. Three times
   the length puts the sink drains at 0.23 to 0.26 V over the corners.

2.8 Comparator noise at ff_hot
   Sinks in weak inversion had 1.9 times the pair's gm, and their thermal noise set a
   77 nV/rtHz floor, for 0.26 mV rms. Sinks of W/L = 1/4 and a wider pair give 0.15 mV.

2.9 Hold switch leakage
   A pfet_01v8_lvt half of L = 0.35 um leaked about 1 nA at ff_hot with VIN 0.2 V below
   VDD. L = 1 um brings this to about 7 pA per um of width.

2.10 Acquisition at ss_cold
   With a 1 um wide PMOS half, a 0.1 V to 0.9 V step settled to -2.85 counts in the track
   window, because the NMOS half is off at 0.9 V at ss_cold. A 4 um PMOS half gives
   -0.19 counts.

2.11 Comparator delay
   The first stage's output swung from its low limit into a large common-source gate, for
   270 to 330 ns of delay. A W/L = 1/0.5 gate gives 140 to 160 ns.

2.12 Comparator pair in triode at the bottom of the range
   With the pair's wells tied to the tail node, Vsg was 0.15 V at ff_hot and the trip point
   moved by up to 0.9 mV below 0.1 V. The wells on VDD raise the tail node, and the trip
   point now moves by 40 uV over 0 to 1 V.

2.13 Comparator power-down leakage
   Inverters of L = 0.15 um leaked 36 nA at ff_hot. L = 0.5 um gives 0.12 nA.

2.14 Noise bench lost its plots
   After two DC sweeps, a fixed plot name pointed at the wrong plot. The bench now reads
   the noise integral from the plot that is current after ``.noise``.

2.15 Noise bench missed the balance point under mismatch
   A +-2 mV sweep could not find offsets of up to 7 mV. A +-30 mV coarse sweep now comes
   before the fine one.

2.16 The pure RC ramp missed 1023 counts at ss_cold
   With the whole V-to-I current in R_VI, the span took 1096.2 counts at ss_cold, because
   res_high_po and MIM both rise there and the kit moves them together
   (``runs/ramp_high_count_attempt1.md``). A switched-capacitor leg of 126 fF, clocked at
   10 MHz, now carries about 70 % of the current, so most of the slope follows C_S/C_R and
   the clock. The span takes 937 counts at ss_cold (``runs/ramp_high_count_attempt2.md``).

2.17 R_VI sized from the wrong resistor model
   R_VI was first sized from the discrete resistor model, and the slope came out 11.6 %
   high. The kit's continuous models, which the benches use, have a narrower effective
   width and a 717 Ohm head an instance. R_VI was sized again from them.

2.18 Miller capacitor slewed at wake-up
   With OA pulled to VSS in power-down, the Miller capacitor woke 2.4 V away from its
   working point and the wake-up took 12.9 us at ss_cold. A PD-gated header on the output
   stage and n2 clamped low let it wake near its working voltage, for 5.1 us.

2.19 Smoothing capacitance cut the phase margin
   The 10 pF on S adds a pole near gm/C, about 700 kHz, and the phase margin fell to
   58.6 degrees at tt. The Miller zero resistor was raised from 80 to 200 kOhm to place
   the zero against that pole, for 82 to 95 degrees over the corners.

2.20 Non-overlap gap too short at ff_hot
   The gap between the leg's phases was 0.4 ns at ff_hot. Delay inverters of L = 2 um
   give about 2 ns.

2.21 Clock logic leaked in power-down
   Minimum-length PMOS devices in the phase generator and the output-stage header leaked
   about 30 nA at ff_hot. L = 0.35 um in the logic and L = 1 um in the header give 0.35 nA.

2.22 Settling figure set by integration error
   At the default relative tolerance a 0.1 % wobble in the ramp current, the size of the
   band, lasted to 27 us. The wake-up bench runs at a relative tolerance of 1e-4.

2.23 Reset switch kicked VLOW at release
   At release the reset switch's channel charge, about 4 fC, moved RAMP and VLOW down
   together by 1.13 mV, through the 3.6 pF of bottom plate and wiring on VLOW, and the
   ladder took some 300 ns to restore it. The ramp's INL read 1.08 mV at tt. Two half-size
   dummy switches on RAMP and VLOW, driven by a local inverse of RST, now take the charge
   back; 0.3 ns of spike remains at the release, and the INL reads 0.12 mV.

2.24 Ramp bench CPU time
   The leg's clock edges held the ramp bench near 120 s a run, and the 123 runs of its
   corner and mismatch rows took 27 minutes of the first whole sign-off run on 8 cores.
   The bench now releases the ramp at 6 us instead of 15 us, stops 50 mV past VHIGH, and
   runs at a truncation-error factor of 15 and a charge tolerance of 0.1 fC. At tt this
   moved the INL from 0.116 to 0.107 mV and high_count by 0.007 counts; a factor of 30, or
   a relative tolerance of 2e-3, was not accurate.

2.25 Power-down current read below zero
   The first whole sign-off run printed -0.51 to -0.22 nA for the power-down current. The
   clock kept running in power-down, and the integration error of its charge into the
   gates of the leg's gating logic, about 0.5 nA either way over 10 us, was larger than
   the leakage being measured. The bench now stops the clock 8 us after power-down is
   entered, before the 10 us window over which the current is averaged.

2.26 Power-down current tail from the V-to-I node
   With the window moved to 10 to 20 us after power-down, the current read 30 nA at tt and
   56 nA at ff_hot, falling by half every 0.9 us. S, with its 10 pF of smoothing, was left
   to discharge through R_VI alone, with a time constant near 13 us, and the op-amp's lvt
   input on S passed current from the n1 pull-up through the tail to the n2 clamp until S
   fell below its threshold. An NMOS clamp on S, gated by PD, now empties it at once.

2.27 Acquisition figure kept its sign
   The acquisition error was printed with its sign, and its row bounds it from above
   only, so an error of any size below 0.9 V would have passed. It read -0.19 counts at
   ss_cold. The bench now prints the size of the error as ``acquisition_counts`` and the
   signed value beside it.

2.28 Ramp restarted high after an overrange conversion
   The controller releases the next ramp 17 clocks after it ends a conversion. After an
   overrange ramp the reset switch of w = 0.42 um left the next start 6.0 mV (7.1 counts)
   above the first at ss_cold, because it spends the first part of the window in
   saturation and then settles with a time constant of 0.29 us. Four times the width
   leaves under 0.001 count at every corner and lowers the reset level from 2.46 mV to
   0.51 mV at ss_cold (``runs/ramp_restart.md``). The ramp bench now runs through an
   overrange ramp and the shortest reset window, and the project row ``ramp_restart``
   holds the second start to a quarter count.

2.29 Error message after every ramp run
   Every ramp run printed "Too many iterations without convergence" after ``stop when``
   ended it. The operating point needs dynamic gmin stepping, and the text left by its
   first failed Newton attempt was printed again when the stop interrupted the transient.
   The bench now runs to a fixed end, through the restart case, and ends without an
   error message.

2.30 Hold leaked with the input at the supply
   At ff, 1.7 V and 70 C the droop bench's up pass drives VIN to 1.7 V, equal to VDD, and
   the single lvt PMOS half of the gate sat at zero gate-source voltage with 0.8 V across
   it. About 3 nA flowed into HOLD, which rose 37 counts, and the comparator never tripped.
   At ss, 1.7 V and 70 C the same path gave 0.62 counts (``runs/crossings.md``). The PMOS
   half is now two devices in series with their middle node clamped to VSS in hold, and
   the droop is 0.010 and 0.006 counts there. The project row
   ``th_droop_low_supply_hot`` keeps both cases.

2.31 Droop bench lost its worse pass
   Vectors made inside the bench's loop belong to the plot of that pass's transient and
   are gone after the next one. The bench stopped with an error whenever the second pass
   did not beat the first, which the T-switch made happen at ss_cold. The worse pass is
   now kept in vectors made before the loop.

2.32 Tap ring corners failed li.5
   The licon cuts at the corners of the first tap rings had li on two adjacent sides only
   0.08 um short of the enclosure rule. Each side's li now runs the full length of the
   ring.

2.33 Extracted ramp 42 % too steep
   The first drawn ramp rose at 12.6 mV/us against 8.9 mV/us. The leg's top-plate node
   ``top`` had picked up 51 fF of wiring, some 40 % of C_S's 127 fF, and the leg carries
   about 70 % of the V-to-I current. The two leg switches are now drawn upside down
   directly under C_S, which leaves ``top`` at 9.8 fF, and the slope reads 8.887 mV/us
   against 8.888 mV/us on the schematic at tt.

2.34 VLOW moved with the clock and the reset
   The extraction gave VLOW 0.38 pF to ground where the schematic had assumed 3.6 pF, so
   clock coupling and the reset switch's charge moved it, and with it the ramp: the ramp
   bench stopped on a 29 mV dip at the release and 0.9 mV of clock ripple. A met2 plane on
   VSS under the C_R array (VLOW now 2.1 pF) screens it from the wiring below, and VLOW runs
   beside RAMP, away from the clock lines. The ripple fell to 0.21 mV and the dip to
   7.6 mV.

2.35 Reset dummies switched late
   RSTB crossed the whole block on 38 fF of wiring, so the dummy switches took back the
   reset switch's charge late. The RSTB inverter now sits at the reset switch (7 fF), and
   the extracted INL at tt fell from 0.45 to 0.28 mV.

2.36 Ramp bench tolerances failed on the extracted block
   The first sign-off run on the extracted ramp generator failed the mismatch INL row with
   1.54 mV at ss_cold, with eleven of the 120 samples over 0.8 mV. The bench's charge
   tolerance of 0.1 fC beside a truncation factor of 15 let the integration of the leg's
   charge per cycle settle into a different error for some 10 us at a time, and the slope
   moved by 2.5 % while it did. With the charge tolerance at its default the same samples
   read 0.26 to 0.30 mV, within 0.011 mV of a run at the default tolerances
   (``runs/ci_time.md``), at about a seventh more CPU time.

2.37 Controller clock tree took a third of the power margin
   Through the stock flow the controller drew 34.8 uW at 10 MHz, 15.7 uW of it in a
   clock tree of clkbuf_16 cells, which put the macro's sum with the analog blocks at
   some 87 uW against 80 uW. The flow now builds the tree from clkbuf_2 cells only, and
   the estimate is 26.5 uW at tt, for a sum of 79.0 uW. The margin of 1 uW rests on an
   estimate, and gating the clock of the code register and the counters would widen it.

2.38 Model trip from an ended conversion
   The model scheduled each comparator trip from a variable shared by every conversion.
   A trip still pending from an overrange conversion, or from one cut off by power-down,
   fired inside the next conversion, and the controller testbench read 264 for 0.35 V
   after a full-scale conversion, against 282. Each release now schedules its trip with
   its own conversion number, and a trip whose number is not the current one is dropped.
   A fork in an automatic task did not keep its own copy of the number in Icarus, so none
   is used.

2.39 Settling after a long sleep
   In auto power-down mode every analog block starts from power-down at each conversion,
   so the node that settles last sets how much of the 200-clock wake-up is margin. In runs
   of ``benches/auto_convert.sp`` with the inner nodes saved (extracted ramp generator,
   other blocks as schematics), after 20 us of sleep, the ramp generator settles last at
   both extremes. At ss_cold its supply current is within 0.1 % of its final value 10.2 us
   after the wake-up starts (100 ns averages), and the op-amp output OA of its V-to-I loop
   within 0.1 mV at 8.5 us, behind VLOW (6.7 us), which the ladder recharges onto its 2 pF
   in the ramp generator, and VSPAN (6.2 us). The bias and the comparator settle within
   4.9 us. At ff_hot the ramp generator's current settles at 2.0 us and VLOW, the last
   node, at 1.8 us. Every node has settled at least 9.8 us before the release, and the
   codes of 0.5 V converted awake and from sleep were equal at tt, ss_cold and ff_hot.

2.40 Clock tree on the gated clocks
   With the controller's flops behind gating cells, the flow's clock-tree step still
   balanced every gated branch against the free-running one. It added 13 delay buffers and
   3 dummy loads that toggled on every clock edge, and the flow's estimate stayed at
   23.7 uW against 29.2 uW before gating. Without insertion delay or dummy loads it fell
   to 15.6 uW, but the step still put a root and two leaf buffers on each gated net, and
   the controller drew 18.5 uW converting. The tree is now built from clkbuf_1 cells on
   the free-running clock alone (``-clk_nets clk``), so each gating cell drives its flops
   directly and hold buffers on the few paths between branches take up the skew, and a
   third gate clocks the counter's upper bits once in sixteen clocks. The controller draws
   13.3 uW converting (``runs/controller_power.md``).

2.41 A gated clock charged at full rate
   OpenSTA gives every pin of a clock network the clock's own activity and ignores the VCD
   there, so the first per-state figures charged a stopped or gated clock at 10 MHz, and a
   sleeping controller read as much as a running one. The power script replaces the clock
   with a virtual clock of the same period before it reads the VCD. With the clock running
   the totals agree to 1 part in 10^7, and with it stopped only leakage remains
   (``runs/power.md``).

2.42 A planted fault on a stretch row
   The planted model fault was first aimed at ``model_sndr`` to save the agreement bench's
   whole-circuit runs, and the sign-off run of commit 51c2c18 ended in SIGNOFF FAIL,
   because that row is a stretch row and a fault on a row that gates nothing judges
   nothing. The fault now turns off most of the comparator's tail units and is caught
   by ``comparator_noise``, a gating row whose block run also sets the model's noise
   (``runs/model_fault.md``).

2.43 Phase generator wiring in the row channels
   The leg's phase generator sat in the two lowest transistor rows, and its nine nets ran
   through the row channels and the met3 spine, with p1 and p2 climbing some 160 um to the
   leg switches. Extraction put 276 fF on them, and the ramp generator drew 11.50 uA at tt
   against 6.20 uA on its schematic. A first compact group of two strip rows with li
   tracks still carried about 10 fF a net, because its long side risers coupled to each
   other. The generator is now one cell of shared poly columns beside the leg switches,
   with its nets on li tracks between the diffusions, 65 fF in all, and the block draws
   5.60 uA (``runs/ramp_gen_leg.md``).

2.44 Clock edges on the ramp current
   Once the CLK spine line ran the whole height of the block to the new cell, the channel
   tracks of y, vc, xd and S crossed it with 0.37 to 0.50 fF each. Every clock edge put a
   spike on the ramp current, the wake-up at ff_hot read 12.85 us against the 12 us held
   for the design, and the INL rose to 0.31 mV. CLK is now the outermost spine line and
   takes the top track of its channel, and the wake-up reads 2.70 us there.

2.45 Non-overlap gap of the shortened delay chains
   Symmetric delay chains of l = 0.5 um left a gap of 0.4 ns between p1 and p2 at tt on
   the schematic. Only the device on each edge that ends a gap is long now (l = 1 um), and
   the others are of minimum length. The gap is 1.2 ns at ff_hot on the extracted block,
   where both phases never rise together above 13 mV. A gap first read with ``meas`` on the
   5 ns step of the supply-current run came out negative. It is now read from a separate
   run with a 50 ps step.

2.46 Layout rule errors after the phase generator moved
   A gate contact pad just below a change of poly width left a notch (poly.2), so each
   poly column is drawn at one width across the li tracks. Taking the phase devices out of
   the two lowest rows shortened them by different amounts, which moved the RSTB
   inverter's PMOS off its NMOS and broke met1 and via1 spacing in the channel between
   them. The offset of the reset group was set again for each row width.

2.47 The reference ladder at a quarter of its current
   At 1.25 uA the ladder's source resistance at VLOW rose from 18 to 64 kOhm, and the ramp
   current of about 190 nA returns through it. The resistance follows the resistor corner
   and the ramp current follows the slope, so VLOW moved 2.0 mV against the 5 uA ladder at
   ss_cold, and codes moved by up to three counts. The ladder runs at 2.0 uA, the lowest
   current at which the offset and the span move by less than a count at every corner
   (``runs/bias_ladder_power.md``). The bottom segment is sized for the 190 nA measured
   through VLOW at tt, because sizing it for the 181 nA of the plan left VLOW 0.47 mV high.

2.48 Bias outputs off their current at a quarter-current core
   Core NMOS units of w = 1 um, l = 4 um put the outputs 3 to 5.5 % high, with a 2.3 %
   spread between corners. Units of w = 4 um, l = 16 um tracked within 0.2 %, but their
   gate area on vng slowed the wake-up to 10.3 us at ss_cold. The units are w = 2 um,
   l = 8 um with R1 trimmed, within 0.9 % of the former outputs at every corner and
   crossing, and the wake-up takes 7.6 us at ss_cold.

2.49 Clock buffer asleep
   With the ramp generator's clock gated, the macro still drew 4.53 uW asleep at tt, over
   the 4.5 uW aimed for. Of the boundary buffers' 0.33 uW, 0.23 uW was the CLK buffer's own
   switching, because a buf_2 sized for the ramp generator's clock wiring toggled with no
   load but the gate's input. The CLK buffer is now a buf_1, and the sleep power is
   4.37 uW (``runs/power.md``).

2.50 Comparator sink noise at a lower current
   The first cut kept the sink unit at w = 2 um, l = 8 um and ran six of them at half
   current in place of four at full current. Their transconductance rose, the sinks made
   67 % of the noise power, and the noise reached 0.190 mV at the ff_hot_highrc crossing
   against the 0.2 mV held for the design. The nfet unit is now w = 0.67 um, l = 8 um,
   which keeps the former current density, and the worst crossing reads 0.180 mV
   (``runs/comparator_power.md``).

2.51 Comparator sink drains with R1 scaled
   With the VCN branch at a third of IB_COMP, a three times longer R1 left the sink drains
   11 to 13 mV low, because the cascode replica XM7 runs at a third of IB_COMP while each
   cascode carries 0.44 to 0.60 uA. R1 is 1000 um long, and the drains sit at 0.219 to
   0.291 V over the corners, as before.

2.52 Comparator delay narrowed the first code
   With the gain stage at a third of IB_COMP, O2 fell slowly, and the model's comparator
   delay reached 182.6 ns at tt. Each 12.5 ns of delay moves the first transition by an
   eighth of a count, so code 1 narrowed and the model's DNL rose to 0.62 LSB at tt, over
   its 0.5 LSB stretch row. The gain stage has its full IB_COMP again, paid for with one
   tail unit, the delay is 156 ns and the DNL 0.37 LSB. The comparator draws 6.64 uA at
   tt, 0.14 uA over its budget, because the 6.20 uA version would have missed that row.

2.53 Contacts off the grid in tap rings
   ``tap_ring`` centres its contacts along each side, so a ring whose side is an odd
   multiple of 5 nm long put contacts half a grid step off, and snapping made them
   0.165 um wide (licon.1, licon.3). ``tap_ring`` now rounds each side up to a whole
   10 nm, and the bias and ladder scripts also put their outer rings on a 0.1 um grid.

2.54 Bias start-up slowed by its wiring
   The first bias layout ran the start-up nets on spine lines with 11 to 14 fF each and vng
   beside vpg (13.6 fF), and the extracted start-up took 7.29 us at ss_cold against 4.07 us
   on the schematic. The start-up rows now face each other across one channel, so kick, su1
   and su2 are short local tracks and vng runs beside VSS, and it takes 5.65 us.

2.55 Minimum metal area at rail contacts
   Tying the source contacts of narrow devices to their tap rings in li left the met1 over
   a w = 0.42 um contact at 0.075 um2, under met1.6. Each such contact keeps a met1 stub of
   0.4 to 0.45 um in the bias, comparator and track-and-hold layouts.

2.56 Track-and-hold droop from the input wiring
   The first track-and-hold layout had 0.49 fF between VIN and HOLD through XM3's adjacent
   contacts and the VIN via stack, and the extracted droop was 0.057 count at tt against
   0.008 on the schematic. The VIN riser now stands left of XM3 and the switch's VIN
   contacts carry li only out to a met1 jog, which leaves 0.32 fF and 0.040 count.

2.57 Ladder cuts on a 2.5 nm grid
   Centring the 47.5 um half strips of the bottom segment and the ring's odd height put
   the head contacts and vias on a 2.5 nm grid, and snapping made them narrow (licon.3,
   ct.1_b, via.1a). The strip offset is rounded to 10 nm and the ring's top to 0.1 um.

2.58 The ramp generator's schematic in the ladder's sign-off
   With the ramp generator as its schematic, the ramp bench of ``signoff/ladder.toml``
   refused every run, because RAMP fell by 0.21 V in one step at the reset release. The
   schematic has no capacitance on VLOW, while the drawn C_R has some 2 pF there from its
   screen plane. The ladder's configuration runs the ramp bench on the drawn ramp generator.

2.59 Blocks without a layout in a block's own sign-off
   With the undrawn blocks of a bench listed as cells without a layout, signoff judged the
   drawn block's row on the schematic and the sign-off failed. The block benches bring in
   those schematics with ``.include`` instead. Where ``signoff/adc.toml`` lists the blocks,
   its netlist comes first and ngspice keeps the first definition of each subcircuit.

2.60 Comparator trip delay from its output wiring
   The first comparator layout ran O1, A and O2 through the spines (O1 10.8 fF, A 15.6 fF,
   O2 19 fF), and the comparator_range trip point moved from 1.32 mV on the schematic to
   2.64 mV, some 148 ns of extra delay. A and O1 now close in one channel between the load
   and the cascodes, the gain stage and its clamps sit beside the load, and the trip point
   is 1.76 mV (O1 3.0 fF, A 5.6 fF, O2 11.8 fF).

2.61 The extracted comparator's delay closed code 1
   With every block extracted, the model's comparator delay was 201.9 ns at tt against
   156 ns on the schematic, and ``model_linearity`` read a DNL of 1 LSB with code 1 missing,
   because code 1 is about (219 ns - delay) / 100 ns of a count wide. Deleting the wiring of
   one net at a time in the extracted netlist showed O1 (3.0 fF), O2 (11.8 fF) and A (5.6 fF)
   as the cause. O1 and A now close in met1 bars above the load, O2 stays out of the bottom
   channel, XM17 is at minimum width, and the gain stage's sink is four units, for 153.9 ns
   and 0.38 LSB at tt (``runs/comparator_layout.md``, sections 7 and 8).

2.62 Held input moved by the ramp through the comparator's wiring
   With the comparator extracted, the held input change rose from 0.010 count to 0.281 count
   at ff_hot. The extraction held 1.96 fF between INP, which carries the ramp, and INN, which
   is HOLD: the INP and INN met3 spines ran side by side for 39 um where the VSS spine ended,
   and the inner gates' stubs of the input pair rose beside the outer ones. The VSS spine now
   runs on between the two, the INN gates rise as one stub between VSS shields, and 0.22 fF is
   left, for 0.083 count at ff_hot (``runs/comparator_layout.md``, section 9).

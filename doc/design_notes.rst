.. ===========================================================================
.. design_notes.rst   design notes, code budget and failures met
.. ===========================================================================

Design notes
============

1. Typical code budget
----------------------

CODE_BUDGET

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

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
  VIN --1k--> track_hold (lvt transmission gate, 8 pF MIM) --- HOLD ----------+        |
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

RESULTS

## 3 Use

The project needs the `signoff` sign-off tool, ngspice 45 with d_cosim, Icarus Verilog 13,
Python 3 with NumPy and the SKY130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on the
pending list in `signoff/pending`, which CI prints.

Two commands do all the work on a fresh machine. The first runs a whole-circuit conversion at
the typical corner and prints its codes, and the second installs the packages and passes the
tests.

```
make convert
bash .ci/run
```

`make test` runs the tests without the installs, and `make sim BENCH=ramp_inl CORNER=ss_cold`
runs one bench at one corner.

## 4 Contents

The files are laid out as follows.

| Path | Contents |
|------|----------|
| `spice/` | the five blocks, one hand-written subcircuit a file, and the top level `adc_core.spice` |
| `rtl/adc_ctrl.sv` | the controller |
| `benches/` | one ngspice deck a bench, and the controller's d_cosim wrapper |
| `tools/` | measurement post steps (ramp INL fit, settling search, noise integral) |
| `tests/` | tests of the tools, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `runs/` | records of design attempts |

# Ramp high count, attempt 1

## 1. Design

The ramp current is set by a pure RC V-to-I converter. The op-amp forces node S of
an nfet_01v8_lvt source follower to VSPAN (0.8 V) across R_VI, nine res_high_po_0p35
segments of l = 60.72 um (552 kOhm at tt). The follower current feeds the diode side
of an 8:1 cascoded pfet_01v8_lvt mirror, whose output charges C_R (25 cap_mim_m3_1
units of 20 um x 20 um, 20.3 pF) from VLOW. The slope is therefore VSPAN/(8 R_VI C_R),
and it moves with the product of the resistor and MIM corners, which the kit moves
together. The netlist is kept as `runs/ramp_gen_rc_only.spice`.

## 2. Result

The figures below were taken on 2026-12-25 with the `ramp_inl` testbench (schematic,
no mismatch samples). The binding row is the ss_cold corner (ss, 1.7 V, 0 C, resistor
and capacitor high).

| Corner  | high_count | slope (mV/us) | start (mV) | INL (mV) |
|---------|-----------:|--------------:|-----------:|---------:|
| tt      |     895.93 |         8.894 |       2.05 |    0.072 |
| ss_cold |    1096.2  |         7.269 |       2.11 |    0.082 |
| ff_hot  |     713.1  |        11.169 |       2.19 |    0.070 |

At ss_cold the span takes 1096.2 counts against the limit of 1023, so the row fails.
The RC product is 22 % above typical at ss_cold (resistor +8.6 %, MIM +12.6 %), which
alone accounts for the miss. No sizing of the RC converter can meet both the tt
centring of 896 +- 2 counts and the ss_cold limit, because the spread is a product
of two kit corners that the circuit cannot observe.

# Ramp generator: phase generator of the switched-capacitor leg

## 1. Design

The leg's phase generator (NAND of CLK and pdb, inverter, cross-coupled NORs and two delay
chains) is drawn in `layout/ramp_gen.py` as one cell, `PhaseCell`, placed in the row of the
two leg switches and directly below C_S. Each gate is one poly column shared by its NMOS and
PMOS. The ten signal nets of the cell run on li tracks between the NMOS and PMOS diffusions,
the drains reach their tracks on short met1 straps, and the sources go to a ptap rail below
and an ntap rail above in li. Six met1 risers on the left edge take VDD, VSS, pdb, CLK, p1
and p2 down into the row channel below. In that channel p1 and p2 run a few micrometres on
met2 to the gates of XMW1 and XMW2, and CLK and pdb join the spine. Before this change the
22 devices sat in the two lowest transistor rows, and every phase net ran through the row
channels and the left-hand met3 spine, and p1 and p2 up to the leg switches some 160 um
higher.

CLK is now the outermost spine line and takes the top track of its channel, so that no
track of an analog net crosses or runs beside it on the way up to the cell. With CLK in its
old spine position, the clock line crossed the tracks of y, vc, xd and S in every channel
and coupled 0.37 to 0.50 fF into each of them, which put a spike on the ramp current at
every clock edge.

The delay chains are long only in the two devices whose edges end a gap. When CLK falls,
p1 falls, p1x rises through XMG15 and p1d falls through XMG18, and only then can p2 rise.
The mirror image holds for p2. The other chain devices are of minimum length. The NOR
PMOS are cut to a quarter of their width and the PMOS of the clka inverter to half, because
each drives a single gate, and p1 and p2 then rise in 1.7 ns (section 5). The schematic changes are
listed in the table below.

| Devices                             | Before (w/l, um) | After (w/l, um) |
|-------------------------------------|------------------|-----------------|
| XMG15, XMG19 (chain in, PMOS)       | 0.42 / 2         | 0.42 / 1        |
| XMG16, XMG20 (chain in, NMOS)       | 0.42 / 2         | 0.42 / 0.15     |
| XMG17, XMG21 (chain out, PMOS)      | 0.42 / 2         | 0.42 / 0.35     |
| XMG18, XMG22 (chain out, NMOS)      | 0.42 / 2         | 0.42 / 1        |
| XMG7, XMG8, XMG11, XMG12 (NOR PMOS) | 1.68 / 0.35      | 0.42 / 0.35     |
| XMG5 (clka inverter PMOS)           | 0.84 / 0.35      | 0.42 / 0.35     |

The gate area on the chains falls from 6.72 um2 to 2.10 um2, and the gate area that the phase
generator's own nets drive, the leg switches aside, from 9.68 um2 to 3.15 um2.

## 2. Testbench

`runs/power/ramp_supply.sp` measures the ramp generator's supply current through a 0 V source
in its VDD pin. Bias, ladder and a comparator load surround it as in `benches/ramp_inl.sp`,
and CLK, PD and RST come through 1 kOhm and a kit sky130_fd_sc_hd__buf_2 each. The reset is
held, and power-down is released at 2 us. The figure `ramp_supply_ua` is the mean from 12 us
to 16 us, 40 whole clock periods, and `ramp_supply_drift_na` compares it with the mean from
8 us to 12 us to show that the block has settled.

A second transient with a 50 ps step runs to 2.4 us and reads the phases p1 and p2 of the
leg inside the block. The gap is the time from one phase falling through 0.3 V to the other
rising through 0.3 V, after the clock edges at 2.2 us and 2.25 us. At 0.3 V neither switch
conducts: XMW2 has its source on VSS, and XMW1 has its source near VSS when p1 rises.
`overlap_v` is the highest voltage that both phases reach at the same time over two clock
periods.

`runs/power/ramp_supply.toml` includes `signoff/adc.toml` and adds this testbench, so it runs
with every corner of the converter and is not part of CI. It is run as

```
signoff sim runs/power/ramp_supply.toml ramp_supply --corner tt --samples 0 --out FOLDER
```

with `--schematic` added for the schematic.

## 3. Supply current

The figures below are the ramp generator's supply current at tt with the reset held and the
clock running. The runs before the change were made on the tree of commit 9c52024 with the
same testbench, and those after on the tree of this change. The extracted block comes from
Magic with capacitance only.

| Tree   | Netlist   | ramp_supply_ua | drift (nA) | Run folder                          |
|--------|-----------|---------------:|-----------:|-------------------------------------|
| before | schematic | 6.198          | -0.4       | build/sim/leg_before_sch_tt         |
| before | extracted | 11.503         | -7.7       | build/sim/leg_before_ext_tt         |
| after  | schematic | 5.315          | -0.6       | build/sim/leg_after_sch_tt          |
| after  | extracted | 6.116          | -1.4       | build/sim/leg_after_ext_tt          |

The extracted block draws 5.39 uA less than before, 9.7 uW at 1.8 V. This change alone
does not reach the ramp generator's budget of 5.5 uA (architecture, section 4 Budgets).
Section 7 gives where the remaining 0.6 uA goes, and the cut of the op-amp's output stage
(`runs/ramp_gen_output_stage.md`) brings the block to 5.60 uA.

## 4. Wiring capacitance

The table below gives, for each of the nine nets, the sum of its capacitors to every other
net in the extracted netlist that

```
signoff extract signoff/ramp_gen.toml ramp_gen
```

writes to `build/extracted/ramp_gen.spice`. A capacitor between two of the nine nets is
counted in both. The sums were taken with

```
awk '$1 ~ /^C/ && $2 != $3 { c[$2] += $4; c[$3] += $4 } END { for (n in c) print n, c[n] * 1e15 }' \
    build/extracted/ramp_gen.spice
```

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

The eight nets inside the cell fall from 256.8 fF to 36.4 fF. p1 and p2 keep the most,
because each also runs down into the row channel and over to its switch. CLK gains 9.6 fF,
because its pin stays on the lower edge with the other ports and its spine line now runs up
to the leg's row. That charge comes from the CLK buffer outside the block, 0.3 uW at
10 MHz, and not from the block's VDD. CLK's coupling to analog nets fell at the same time:
0.08 fF to S and under 0.01 fF to y and vc, against 0.07, 0.06 and 0.12 fF before.

## 5. Non-overlap of the phases

The gap and `overlap_v` of the extracted block after the change are given below. Each gap is
the mean of the gaps after the clock's rising and falling edges, which differ by 0.01 ns
or less.

| Corner  | Gap (ns) | overlap_v (mV) | Run folder                          |
|---------|---------:|---------------:|-------------------------------------|
| tt      | 1.59     | 10.1           | build/sim/leg_after_ext_tt          |
| ss_cold | 2.22     | 7.7            | build/sim/leg_after_ext_ss_cold     |
| ff_hot  | 1.20     | 12.8           | build/sim/leg_after_ext_ff_hot      |

p1 and p2 rise in 1.7 ns and fall in 0.2 ns from 10 to 90 % at tt on the extracted block.
These times were read from the deck of `build/sim/leg_after_ext_tt`, run again with
ngspice alone to 2.32 us with the same 50 ps step and p1 and p2 written out.

The two phases are never above 13 mV together, far below the threshold of either switch, so
the leg never joins S to VSS. Before the change the gap was 12.2 ns on the extracted block
and 3.5 ns on the schematic at tt, so the wiring had made it three and a half times the
schematic's.

## 6. Margins on the extracted block

The figures below were taken on the extracted block of this change with

```
signoff sim signoff/adc.toml ramp_inl --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/sim/leg_after_inl
signoff sim signoff/adc.toml wakeup --corner ff_hot,ss_cold,tt --samples 0 -j 1 --out build/sim/leg_after_wakeup
signoff run signoff/ramp_gen.toml -j 1
```

The phase margin comes from the `vi_loop` testbench of the sign-off run
(`build/signoff/ramp_gen`). The bars in the second column are the design margins kept for
this block, and for INL and wake-up they are tighter than the specification's 0.8 mV and
20 us. The last column gives the worst figure of the converter's sign-off run of commit
5f27c2a.

| Figure                           | Bar      | tt      | ss_cold | ff_hot  | Before, worst          |
|----------------------------------|----------|--------:|--------:|--------:|------------------------|
| ramp_inl.inl_mv (mV)             | 0.4      | 0.272   | 0.280   | 0.228   | 0.271 at tt            |
| ramp_inl.high_count              | 1023     | 888.0   | 926.1   | 835.0   | 934.5 at ss_cold       |
| ramp_inl.restart_counts          | 0.25     | 0.0004  | 0.0023  | 0.0001  | not rerun              |
| wakeup settle_us (us)            | 12       | 3.67    | 8.70    | 2.70    | 8.73 at ss_cold        |
| vi_loop phase margin (deg)       | 60       | 94.5    | 99.7    | 88.4    | 87.5 at ff_hot         |

The sign-off run passes drc, lvs, pex, the `vi_loop` row and the planted fault
`ramp_gen_ramp_via_open`, which lvs still catches. Its lock check failed on
`signoff/adc_analog.limits.toml`, because the tree of that run did not hold the copy of that
locked file yet. With the copy, `signoff run signoff/ramp_gen.toml` on the tree of commit
e869b29, which also has the output stage cut, ended in SIGNOFF PASS.

Four mismatch samples of `ramp_inl` at ff_hot
(`signoff sim signoff/adc.toml ramp_inl --corner ff_hot --samples 4 -j 1 --out build/sim/leg_after_inl_mc`)
gave an INL of 0.206 to 0.241 mV (worst in sample 3) and a span of 838.0 to 868.0 counts,
against 0.331 mV in the worst of the 40 samples at ff_hot of the last sign-off. The same run
repeats the nominal case first.

Every margin holds. The span is 0.9 % shorter at each corner (888.0 counts at tt against
894.5), because the top plate node of C_S gained 1.7 fF of wiring (11.5 fF against 9.8 fF).
The leg's switches now sit in a taller row beside the cell, so their straps up to C_S are
longer, and the leg moves about 1.2 % more charge in each period. The worst nominal INL is
0.280 mV at ss_cold against 0.271 mV at tt before.

## 7. Where the remaining current goes

The schematic now draws 5.32 uA, 0.1 uA above the floor of about 5.2 uA, which assumes
minimum-size delay chains. The longer chain devices are what keeps a gap of 1.2 ns at
ff_hot on the drawn block. The extracted block adds 0.80 uA to the schematic. The eight
nets inside the cell carry 36.4 fF of wiring, which at 1.8 V and 10 MHz is 0.66 uA, and the
drains of the cell are wider than the schematic's, because every contacted column is
0.45 um wide and a column takes the width of its longer gate. The rest of the 0.6 uA above
the budget would need a cell with about half this wiring, or delay chains whose long
devices take their gate from a static net rather than from a phase.

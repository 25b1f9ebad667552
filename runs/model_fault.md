# Planted fault: most of the comparator's tail units off

## 1. Fault

The patch `tests/faults/comparator_tail_off.patch` ties the gates of most of the comparator's
tail units to VDD instead of VBP, so they are off and the tail carries a fraction of its
current. It was written for the six-unit tail (five units off, sections 2 and 3) and now turns
off eleven of the fourteen units of the lower-current comparator (section 4). The input pair's transconductance falls, and the
comparator's input noise rises far above the specification's 0.25 mV.

A planted fault reruns its row at every corner, so the fault is aimed at `comparator_noise`, a
`.noise` bench of a few seconds a corner. The same block run sets the model's noise: every
model bench reads `noise_v` from `model/comparator_params.sp`, a `.noise` run of the same
comparator, and draws it in each conversion. The fault that this one replaces swapped the
comparator's inputs in the top level and was caught only by the whole-circuit runs of
`model_agreement`, at about 150 CPU-seconds a corner. A fault in the model's own parameters was
tried in its place on `model_sndr`, but that row is a stretch row, and the sign-off run of commit
51c2c18 reported that a fault on it judged nothing (`runs/ci_time.md`, section 10.3).

## 2. Runs

The runs were made on 2026-12-26 at tt and ff_hot on a copy of the work tree of commit 51c2c18
with the patch applied, the model run with the model tools of the work tree after it. The intact
figures are those of the sign-off run of commit 51c2c18, and the intact model figures those of
`/tmp/me/models` (`runs/ci_time.md`).

    rsync -a --exclude .git --exclude build ./ /tmp/me/cft2/
    cd /tmp/me/cft2 && patch -p1 < tests/faults/comparator_tail_off.patch && make rtl gds
    signoff sim signoff/adc.toml comparator_noise comparator_range --corner tt,ff_hot -j 4 --out /tmp/me/cft2_run
    signoff sim signoff/adc.toml model_sndr --corner tt --samples 0 --out /tmp/me/cft2_sndr

The table below gives both.

| Figure                          | Intact, tt | Patched, tt | Intact, ff_hot | Patched, ff_hot |
|---------------------------------|-----------:|------------:|---------------:|----------------:|
| comparator_noise.noise_mv (mV)  | 0.1425     | 0.5876      | 0.1458         | 0.5783          |
| comparator_range.top_v (V)      | 1          | 1           | 1              | no value        |
| model_sndr noise_v (mV)         | 0.1425     | 0.5876      |                |                 |
| model_sndr delay_ns (ns)        | 144.5      | 360.4       |                |                 |
| model_sndr.sndr_db (dB)         | 59.546     | 52.262      |                |                 |

## 3. Result

The row `comparator_noise` is missed by more than twice its limit at both corners, so the fault
is caught. At ff_hot the comparator range bench also stops, because the comparator no longer
trips at one of its levels. The model's noise rises with the block's, its comparator delay more than doubles, and its SNDR
falls below the 56 dB of its stretch row.

## 4. The fault on the fourteen-unit tail

The comparator's current was cut to 6.6 uA at tt with a tail of fourteen units of a third of
IB_COMP each (`runs/comparator_power.md`). The patch now ties eleven of them (XM8d to XM8n) to
VDD, which leaves about 1 uA in the tail, as the fault on the six-unit tail did. Applied to a
copy of the tree of commit 500d460 (`/tmp/hcmp/fault2`), `comparator_noise` read 0.501 to
0.508 mV at tt, ss_cold and ff_hot and 0.421 to 0.607 mV at the five crossings, against 0.149
to 0.154 mV intact, so the row is missed by twice its limit at every corner.

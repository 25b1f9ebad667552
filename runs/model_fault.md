# Planted fault: comparator inputs swapped in the top level

## 1. Fault

The patch `tests/faults/comparator_inputs_swapped.patch` places the comparator in
`spice/adc_core.spice` with its two inputs in the wrong order, so HOLD drives INP and RAMP
drives INN. No block bench includes the top level, so the model's parameters, which come
from its own ramp and comparator decks, are those of the intact design. Only the
whole-circuit conversions of `model_agreement` see the fault, and its figure `code_error`
must move past the limit of 2 counts.

## 2. Run

The run was made on 2026-12-25 on a copy of the work tree with the patch applied, through a
configuration outside the project that includes `signoff/adc.toml` and adds the three model
benches as they are to be entered in it.

    rsync -a --exclude build/crossings --exclude .git ./ /tmp/model_fault_copy/
    cd /tmp/model_fault_copy && patch -p1 < tests/faults/comparator_inputs_swapped.patch
    signoff sim build/dev/model.toml model_agreement --corner tt --samples 0

The intact design was run the same way from the work tree. The ramp generator is the
extracted block in both runs, and the other blocks are schematics.

The table below gives both runs at tt. CPU time is the user time of the whole `signoff sim`
command.

| Figure             | Intact | Patched |
|--------------------|-------:|--------:|
| circuit_code_150mv | 56     | 0       |
| model_code_150mv   | 56     | 56      |
| circuit_code_200mv | 112    | 0       |
| model_code_200mv   | 112    | 112     |
| circuit_code_250mv | 169    | 0       |
| model_code_250mv   | 169    | 169     |
| circuit_code_100mv | 0      | none    |
| model_code_100mv   | 0      | 0       |
| code_error         | 0      | 169     |
| CPU (s)            | 221    | 242     |

Every model parameter (slope 8.8822 mV/us, start 0.497 mV, pedestal -0.141 mV, comparator
delay 147.3 ns, noise 0.142 mV rms) was the same in both runs.

## 3. Result

The row `model_agreement` is missed by 169 counts against a limit of 2, so the fault is
caught. With HOLD on INP the comparator output is high whenever the held input lies above
the ramp, which is already the case in reset for the three compared inputs, and the
controller captures 0 on its first count. For the 100 mV input, which lies below the ramp's
start, the output stays low as the ramp rises, no fourth end of conversion falls within the
69 us run, and `adc_convert` prints no `code_100mv`. That code is not one of the three
compared, so the bench still prints `code_error`.

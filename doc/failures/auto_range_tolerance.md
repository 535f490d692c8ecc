# Automatic range deck turned a narrow code at reltol 2e-3

## What failed
The first run of the automatic range deck at tt (run U0 of the tolerance study, `signoff sim` at commit 87ebff8) gave code 301 for the narrow frame at the centre of code 300. Every other code was exact and every range came in the frame that the rule set. The row `auto_range_function` passed at 1 LSB, but a code at the centre of its step must come out exact on noiseless transistors.

## Cause
The deck ran at reltol 2e-3 to save CPU time. A copy with the top plates saved (U1) shows the residual before the last decision at +0.117 mV, within 5 uV of the reference at reltol 1e-4 (U5), so the top plates were right. The comparator's regeneration on that small input was not, and it decided the wrong way. The converter deck had shown the same at ff_hot at reltol 2e-3 and 1e-3 (tolerance study, K1 and K3).

## Fix
The deck runs at reltol 1e-3, as the offset deck, which also runs at tt only. There every code matched the reference and every residual lay within 3.50 uV of it (U4 against U5). It costs about 1.1 times the CPU of reltol 2e-3.

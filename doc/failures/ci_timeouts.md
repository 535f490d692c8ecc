# Bench time-outs too close to the runs on a slower machine

## What failed
The CI run of commit dde9086 ended SIGNOFF FAIL on `signoff/angle_range.toml` after 2760 s, with the check `spec` failed and the four faults passed. No netlist, deck, model or logic had changed since run C7 (commit fc79273), which ended SIGNOFF PASS with every figure of run C6 and took 2742 s. The part of the CI's output that we have does not name the failed row.

## Cause
Each bench of the configuration has a time-out (`minutes`), and a run that reaches it voids its row. The time-outs had been set from the runs of C6. In C7 every deck ran 1.2 to 2.3 times slower than in C6, and the automatic range deck took 19.4 minutes against its time-out of 20. The offset deck's time-out was 5 minutes a sample, and its frames had taken up to 1.77 minutes in C6. After the failure, `signoff sim` of two offset samples at tt, with three runs on an otherwise idle machine, took 2.46 and 2.55 minutes a frame with the values of C6 (run T1). The automatic range deck at tt, started beside them and then alone, took 16.0 minutes with the figures of C6 (run T2), against 9.1 in C6. Either deck can reach its time-out on this machine under the load of a whole CI run, and a deterministic figure cannot change between two runs of the same netlists, so we take a time-out as the cause.

The `frame-cells` target of the Makefile copied the configuration with every `minutes = 20` raised to 90. That had been meant for the offset bench, whose time-out had since become 5 minutes, so the copy raised the model's and the automatic range bench's instead and left the offset frame on kit cells, about 30 CPU minutes, with 5.

## Fix
The clean-clone run C8 (commit 9f1e68b) ended SIGNOFF PASS on all three configurations with every figure of C6, with the time-outs raised to 50 minutes for the converter and 40 for the agreement and automatic range benches. There the automatic range deck took 22.9 minutes, beyond its old time-out of 20, which bears out the cause. The converter's runs took 27.6 to 31.3 minutes, the agreement bench's decks 21.3 to 22.1 in all, an offset frame 2.9 to 3.6 and the model bench 3.3 to 4.1.

Every time-out is now at least twice the bench's longest run in C8: 65 minutes for the converter, 45 for the agreement bench, 50 for the automatic range bench, 10 for an offset sample and for the conversion deck, and 20 for the model as before. A time-out is there to end a hung run, and the CPU aim of the whole run stays in `signoff/pending` as `ci_time`. The `frame-cells` target now raises the offset bench's time-out alone, by its name.

# Ripple bench: a stop at the tones' onset

Once ready's detector resistor went from 24 to 21.7 kohm, the ripple bench at ss_hot stopped at 88.9988 ns, 1.2 ps before the tones start, with "Timestep too small" and "trouble with xdut.xbias.xqr", after the HBT self-heating model had been handed a NaN (`signoff sim signoff/cloak.toml ripple --corner ss_hot --samples 0`, LNA core extracted). The chain bench, with the same tones and search, ran at ss_hot, and the other three corners of the ripple bench ran too.

## Cause

At that moment xqr sits at an ordinary operating point (base 0.686 V, collector 0.495 V, from the chain bench at ss_hot with the detector's nodes saved), so the circuit is not in a trap. The stop is in the step ahead of the breakpoint that vpace's delayed sine puts at the tones' start, and it moved with the time grid rather than with the circuit.

- The old resistor (24 kohm) and 22.9 kohm both ran at ss_hot, with 2.14 dB of ripple.
- Moving the tones to 89.5 ns ran past the point, which confirmed that the grid was the trigger.
- Phase-continuous tones (no jump in the RF and LO sources at their start or at the frequency steps) kept the stop at the same time. They stay in the bench, because a source that jumps is not a real edge.

## Fix

vpace now starts 0.5 ns ahead of the tones, so the step is already held short when the tones begin and no breakpoint lies at their start. The ripple bench then gives 2.15 dB at ss_hot with 21.7 kohm (`signoff sim signoff/cloak.toml ripple --corner ss_hot --samples 0`).

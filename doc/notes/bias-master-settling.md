# Bias: master loop settling and the ready delay

The master loop holds iref in the master npn13G2 by driving its base (vm) from the beta helper across xrdrop. The line transistor xqa returns a mirror copy of the slave current into vm, and that current rises with vm, so it closes a positive loop of gain about 0.65 across xrdrop.

## First sizing

With 216 fF across xrdrop the master loop rang with a period of about 25 ns. A 1% step of iref (step_tt.sp, an uncommitted block testbench, tt) overshot by 40% and took 45 ns to settle. In the search run (search_tt.sp, an uncommitted block testbench) rep reached 0.64 V during the vcc ramp and was still 7% high at the first decision.

## Fix

- xcdrop is now 2.4 pF, which ties vm to the helper emitter above a few MHz. The 1% step now settles in about 15 ns without overshoot.
- The pin still overshoots to about 2.0 V during the vcc ramp (the bench's 0.5 pF from the pin to vcc) and returns with a time constant near 6 ns. rep is within 1 mV of its final value 50 ns into the run and within 0.5 mV at 53 ns (startup.sp, tt, code 1000, LNA of lna.sp).
- ready now rises slowly and falls fast. A 150 fF cmim on the level-shift node (xcdly) charges from the small copy current, so ready rises at 46.6 ns at tt, and the first decision falls about 20 ns later on a settled bias.

This delay costs about 25 ns in every bench that runs the search. A faster master loop (the drop current taken from a source that does not follow vm) would remove it and is the next step.

| Figure (tt) | Before | After |
|---|---|---|
| ready rising edge | 21 ns | 46.6 ns |
| rep settled to 0.5 mV | 53 ns | 53 ns |
| search result (search_lna.sp) | 1000, -0.86% (decided on a moving bias) | 1000, -0.86% stage 1, -0.39% stage 2, done at 98.7 ns |

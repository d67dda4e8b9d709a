# Comparator: hysteresis and decision time

The comparator is a thin-oxide PMOS preamp (sg13_lv_pmos, W=40u, L=1u, 40 um2 per device, 96 uA tail from vcc) with rppd loads, a mirror-loaded second stage at 96 uA, a common-source stage into an rppd load on vddl and three inverters. Hysteresis comes from about 0.6 uA that two hv PMOS switches steer into the preamp output that holds the present decision.

## First sizing

The first sizing took about 1 uA from one side of its NMOS mirror load through switched hv NMOS devices. In a search deck of that time cmp stayed at 1 for 9 ns with the tail 20 mV below rep, the search ended on 0011 with a tail error of -8.9%, and a slow triangle on the tail input gave 15.5 mV of hysteresis, three LSBs of tail drop. These figures come from block decks of the first sizing that were never committed.

The fix of that time, which stands:

- A low-gain preamp (about 3) with resistive loads, so that the steered current sets a small and predictable hysteresis (input-referred, current over preamp gm).
- Gain after the preamp from a mirror stage and a common-source stage.
- The vddl load (xrload) sized so that the inverter threshold sits near the balanced output.

## Speed in the search

The search sets a trial code, waits ten clocks, and clears the bit if cmp is high. cmp crosses two flops, and in the d_cosim run one more clock passes between an input edge and the first flop, so a decision must reach the logic about seven clocks after the code changes. The stage-1 tail takes about 2 ns of that to settle after a DAC step.

With the second stage at 48 uA and the bridges' default 1 ns delay, the trim bench at ss_cold lost the decision on code 1100 while this revision was made: the tail was well above its target, but cmp rose too late for the seventh clock, and the search kept the bit. Three changes mend it:

- The bias reference is about 40 uA into L=1u mirrors, where the first cut had about 10 uA into L=2u, so the tails are up within a few ns of the supply.
- The second stage runs at 96 uA with twice the mirror width.
- The bridges into the logic have 100 ps delays (benches/search.sp).

| Corner | Rising trip | Falling trip | Hysteresis | Offset | Decision, 5 mV up / down |
|---|---|---|---|---|---|
| tt | +0.66 mV | -1.65 mV | 2.31 mV | -0.49 mV | 4.1 / 4.4 ns |
| ss_hot | +0.38 mV | -2.00 mV | 2.38 mV | -0.81 mV | 4.6 / 5.5 ns |
| ss_cold | +0.56 mV | -1.54 mV | 2.10 mV | -0.49 mV | 4.6 / 4.9 ns |
| ff_cold | +0.88 mV | -1.44 mV | 2.31 mV | -0.28 mV | 3.8 / 3.8 ns |

From the block testbench benches/blocks/cmp_trips.sp (`signoff sim benches/blocks/blocks.toml cmp_trips --corner C`, schematic): trips against the tail input less rep on a 10 uV/ns sweep, with rep through 3.5 kohm and the tail through 70 ohm as in the IP, and the delay from a step of -5 mV to +5 mV and back to cmp crossing vddl/2.

The offset of -0.3 to -0.8 mV is systematic and comes from the second stage's operating point. It is under a third of the half-LSB (2.6 mV) by which the replica is set high. The falling decision at ss_hot, 5.5 ns on top of about 2 ns for the tail to settle, is at the edge of the seven clocks. A decision that arrives late keeps the previous state, so the search then errs by no more than the overdrive of that trial, and the trim benches at every corner end on the same code as the search over operating points.

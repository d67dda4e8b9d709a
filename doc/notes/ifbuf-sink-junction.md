# IF buffer sink junction at ss_cold

Each IF follower (xqfp, xqfn, Nx=10) takes its base from the mixer load and its collector from vcc through the shared collector resistor, and it runs into a current sink on its emitter. The sink was an npn13G2 (Nx=3) whose base hung from the bias block's vbb line and whose emitter sat on a 15 um by 1.4 um rppd. Its collector is the follower's emitter, a load drop and a follower VBE below vcc, and its base a sink VBE and the emitter drop above ground, so at DC

VBC(sink) = load drop + VBE(follower) + VBE(sink) + emitter drop - vcc

At ss_cold this was 0.694 + 0.906 + 0.996 + 0.210 - 2.375 = +0.431 V, and the sink's base-collector junction was forward by that much at DC.

| npn sink, at DC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sink current, per side | 6.67 mA | 5.77 mA | 6.66 mA | 7.47 mA |
| sink VBC | +0.106 V | +0.186 V | +0.431 V | -0.011 V |
| sink VCE | 0.827 V | 0.718 V | 0.565 V | 0.958 V |
| follower emitter | 1.020 V | 0.901 V | 0.775 V | 1.157 V |

From `signoff sim benches/blocks/blocks.toml currents --corner C -j 1 --samples 0 --at code=K` on the circuits before the change, with C and K as tt 9, ss_hot 12, ss_cold 10, ff_cold 7 (schematic, LNA core extracted).

## Attempts with an npn sink

1. No emitter resistor, with vbb one sink VBE above ground: still 0.21 V forward at ss_cold, and the sink would be a plain mirror.
2. A larger sink (Nx=8) for a lower VBE, again with no emitter drop: 0.14 V forward at ss_cold, with 8/3 of the collector capacitance on the output.
3. A level shift ahead of the follower moves the forward bias to the follower, because the two junctions' sum is fixed by the stack. It was worked out by hand and not built.

The first two came from a block testbench (sink_floor) that fed diode-connected copies of the sink with its own current. It was removed with the npn sink.

## Fix

The sinks are thick-oxide NMOS (xmsp, xmsn, sg13_hv_nmos, 120 um by 0.5 um in 48 fingers of 2.5 um), whose drain needs only its saturation voltage, about 0.41 V at ss_cold. The bias block drives vbb from a diode-connected NMOS of four such fingers (xmnb) that carries near 0.65 mA from a PMOS mirror of the slave's current (xmnq, xmpq, xmpb), so the sinks' current follows the bias block's reference rather than a VBE. Each gate is fed through 0.3 kohm. The design note on kicks through the new bias lines explains the reference current and the gate resistors.

| NMOS sink, at DC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sink current, per side | 7.80 mA | 7.16 mA | 7.40 mA | 8.46 mA |
| sink VDS (follower emitter) | 1.003 V | 0.874 V | 0.775 V | 1.148 V |
| sink VGS | 1.324 V | 1.457 V | 1.338 V | 1.200 V |
| follower VBC | -0.165 V | -0.195 V | -0.204 V | -0.128 V |
| follower VCE | 1.029 V | 1.027 V | 1.116 V | 1.018 V |
| collector drop | 0.468 V | 0.474 V | 0.484 V | 0.458 V |

From the same command on the circuits as built, with C and K as tt 8, ss_hot 11, ss_cold 9, ff_cold 7. The buffer has no bipolar sink left, and its followers are reverse base to collector at every corner.

## On the way

- The first reference had one 2.5 um finger against sinks of 5 um fingers, and the sinks carried 15% less than the ratio of widths gave (5.65 against 6.6 mA at tt). Sinks and reference now have the same finger width.
- At the npn sinks' current the NMOS sinks cost the buffer about 0.2 dB of gain at ss_hot and compressed about 0.8 dB earlier at ff_cold, through the drain capacitance on the output (about 75 fF a side) and the drain's output conductance. A sink of 200 um cost more gain. The sinks therefore run about 1 mA above the npn sinks' current at tt, which holds the linearity bench's cascade at ff_cold where it was (-29.15 dBm against -29.14 dBm) and costs about 8 mW at tt with the reference and the mixer line (chain bench, 85.9 mW against 77.5 mW).

Those figures come from the model and linearity benches (`signoff sim signoff/cloak.toml model --corner ss_hot --samples 0 -j 1` and the same with linearity at ff_cold) on copies of the circuits with the sizes named, and from the currents testbench.

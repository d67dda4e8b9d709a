# IF buffer sink junction at ss_cold

Each IF follower (xqfp, xqfn, Nx=10) runs into an npn13G2 current sink (xqsp, xqsn, Nx=3) whose base hangs from the bias block's vbb line through a 1.8 um rppd and whose emitter sits on a 15 um by 1.4 um rppd. The follower's base is DC-coupled to the mixer load, and its collector hangs from vcc through the shared collector resistor. At ss_cold the sink's base-collector junction is 0.43 V forward at DC, and an analog reviewer will read that as a saturating current sink.

The buffer still works there. receiver_levels simulates the sink as it is, and ss_cold compresses 5.1 dB above the stretch row (see the gain plan). This note records why the junction is forward, what was tried, and what a mend would take. It was not mended.

## DC figures

| Figure at DC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sink current, per side | 6.67 mA | 5.77 mA | 6.66 mA | 7.47 mA |
| sink VBC | +0.106 V | +0.186 V | +0.431 V | -0.011 V |
| sink VCE | 0.827 V | 0.718 V | 0.565 V | 0.958 V |
| sink VBE | 0.932 V | 0.903 V | 0.996 V | 0.947 V |
| sink emitter | 0.194 V | 0.183 V | 0.210 V | 0.199 V |
| follower emitter | 1.020 V | 0.901 V | 0.775 V | 1.157 V |
| follower VBE | 0.857 V | 0.818 V | 0.906 V | 0.886 V |
| follower VBC | -0.223 V | -0.274 V | -0.258 V | -0.178 V |
| mixer load drop | 0.623 V | 0.656 V | 0.694 V | 0.583 V |
| collector drop | 0.400 V | 0.382 V | 0.436 V | 0.405 V |

From `signoff sim benches/blocks/blocks.toml currents --corner C -j 1 --samples 0 --at code=K`, with C and K as tt 9, ss_hot 12, ss_cold 10 and ff_cold 7 (schematic mixer, buffer and bias, LNA core extracted). The testbench now also prints the sink's VBE and emitter voltage, the follower's VBE and VBC, and the collector drop.

## Cause

The sink's collector is the follower's emitter, which sits a mixer load drop and a follower VBE below vcc. Its base sits a sink VBE and the emitter drop above ground. At DC

VBC(sink) = mixer load drop + VBE(follower) + VBE(sink) + emitter drop - vcc

less the few millivolts across the base resistor. At ss_cold this is 0.694 + 0.906 + 0.996 + 0.210 - 2.375 = 0.431 V. Low vcc, cold VBEs and the largest mixer drop all meet at that corner. vbb enters only through the emitter drop, 0.21 V, so no value of vbb alone can bring the junction to zero there.

## Attempts

1. Lower vbb with a smaller emitter drop and the same current. The best case is no emitter resistor at all, with vbb one sink VBE above ground. The testbench sink_floor feeds a diode-connected Nx=3 npn13G2 with the sink's own current and compares its VBE with the follower's emitter. At ss_cold the junction would still be 0.212 V forward, and the sink would be a plain mirror with no degeneration.
2. A larger sink, for a lower VBE at the same current, again with no emitter drop. At Nx=8 the junction is still 0.141 V forward at ss_cold, and the sink's collector capacitance on the output grows by 8/3.
3. A level shift ahead of the follower, so that its base, and with it the sink's collector, sits higher than the mixer load. The follower's own junction then takes over. The sum of both junctions is fixed by the stack:

   VBC(sink) + VBC(follower) = collector drop + VBE(follower) + VBE(sink) + emitter drop - vcc

   which is 0.436 + 0.906 + 0.996 + 0.210 - 2.375 = +0.173 V at ss_cold (0.431 - 0.258 from the table). With the present collector drop, any shift that brings the sink to 0 V puts the follower 0.17 V forward. Both junctions at or below 0 V need the collector drop cut to 0.26 V or less at ss_cold, which leaves no room for the output swing at the 1 dB point and brings back the follower's VCE problem that the drop was added for (see the note on the IF follower VCE). A DC level shift would also need an AC-coupled follower base with its own bias line and a bias resistor of several kohm against the mixer load (about 0.23 kohm, 0.62 V at 2.7 mA a side at tt), whose base-current drop moves with beta by more than the window. This was worked out from the figures above and not built.

| Best sink VBC at DC, no emitter drop | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Nx=3 | -0.090 V | -0.001 V | +0.212 V | -0.210 V |
| Nx=8 | -0.154 V | -0.074 V | +0.141 V | -0.262 V |

From `signoff sim benches/blocks/blocks.toml sink_floor --corner C -j 1 --samples 0 --at code=K`, the same corners and codes (schematic).

At the crossed corners the sink's junction is forward where vcc is low or the resistors are slow, but with no emitter drop it would be at or below 0 V at all four:

| Crossed corner, code | Sink VBC at DC | Best, Nx=3, no emitter drop | Best, Nx=8, no emitter drop |
|---|---|---|---|
| ss_cold_high, 1001 | +0.188 V | -0.029 V | -0.101 V |
| ff_hot_low, 0111 | -0.003 V | -0.175 V | -0.233 V |
| slow_passives, 0111 | +0.235 V | -0.008 V | -0.065 V |
| fast_passives, 1001 | -0.018 V | -0.172 V | -0.240 V |

From `signoff sim benches/blocks/crossed.toml currents sink_floor --corner C -j 1 --samples 0 --at code=K` (schematic, LNA core extracted). So a lower vbb with almost no emitter resistor would bring every corner but ss_cold to about 0 V, at the cost of a sink whose current follows the VBE match to the master alone.

## What would mend it

The forward junction at ss_cold comes from the supply headroom of the mixer and buffer together, not from the buffer's bias. A mend needs one of:

- a smaller mixer load drop at ss_cold, which costs mixer gain at ss_hot, where the gain margin is 1.1 dB;
- a sink that needs less than a VBE of headroom, such as an NMOS sink, at the price of its drain capacitance on the output;
- a buffer whose follower base is not tied to the mixer load.

Each changes the compression budget of the gain plan and needs the receiver testbenches at every corner again. Until then the sink is carried as measured. The smallest sink VCE at the receiver's 1 dB point at ss_cold is 0.38 V (gain plan, headroom table).

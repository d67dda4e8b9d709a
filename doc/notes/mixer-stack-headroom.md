# Mixer stack and the RF pair's base-collector junction

From vcc down, the mixer's stack is the load drop, the quad's VCE, the RF pair's VCE, and the drop across the pair's emitter resistors and the common tail resistor. At DC, from terminal voltages and leaving out the few millivolts across the RF bias resistors,

VBC(pair) + VBC(quad) = VBE(pair) + VBE(quad) + emitter drop + load drop - vcc

where the emitter drop is the voltage of the pair's emitters above ground. The LO bias divider only shares this sum between the two junctions. At ss_cold low vcc, cold VBEs and the largest load drop meet, so that corner sets the stack.

## What failed

The gain plan's divider (0.70 of vcc) kept the quad reverse at ss_cold and left the rest to the RF pair, whose base-collector junction was forward by 0.27 to 0.49 V at DC:

| Before, at DC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RF pair base | 1.145 V | 1.124 V | 1.228 V | 1.154 V |
| RF pair collector | 0.875 V | 0.813 V | 0.736 V | 0.937 V |
| RF pair VBC | +0.270 V | +0.311 V | +0.492 V | +0.217 V |
| RF pair VCE | 0.622 V | 0.552 V | 0.455 V | 0.695 V |
| quad VBC | -0.149 V | -0.090 V | -0.042 V | -0.226 V |
| load drop | 0.623 V | 0.656 V | 0.694 V | 0.583 V |
| tail resistor | 0.202 V | 0.211 V | 0.225 V | 0.192 V |
| mixer supply current | 5.35 mA | 5.08 mA | 5.41 mA | 5.58 mA |

From `signoff sim benches/blocks/blocks.toml currents --corner C -j 1 --samples 0 --at code=K` on the circuits before the change, with C and K as tt 9, ss_hot 12, ss_cold 10, ff_cold 7 (schematic, LNA core extracted). The sum at ss_cold was 0.45 V, so the two junctions could not both be under 0.2 V by the divider alone.

## Fix

- The divider (xrdtop 2.33 um, xrdbot 9.05 um) sets the quad bases at 0.78 of vcc. The quad gives up about 0.2 V of its reverse bias at ss_cold.
- The RF pair's bases sit 0.13 V lower. The bias block's mixer line drops 0.42 mA of vn's mirror across xrshift (0.3 kohm) below its follower xqm2, and the tail resistor (xrtail) is 25.5 um wide in place of 12 um, so the tail keeps 5.0 mA with 0.10 V across it.
- The loads are unchanged, so the mixer keeps its gain. A PMOS bleed into the IF nodes was not needed.

| After, at DC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RF pair base | 1.037 V | 1.013 V | 1.103 V | 1.049 V |
| RF pair collector | 1.092 V | 1.023 V | 0.944 V | 1.162 V |
| RF pair VBC | -0.055 V | -0.010 V | +0.159 V | -0.113 V |
| RF pair VCE | 0.944 V | 0.871 V | 0.784 V | 1.021 V |
| quad VBC | +0.079 V | +0.135 V | +0.161 V | +0.004 V |
| quad VCE | 0.775 V | 0.683 V | 0.742 V | 0.877 V |
| load drop | 0.633 V | 0.669 V | 0.688 V | 0.586 V |
| tail resistor | 0.097 V | 0.101 V | 0.105 V | 0.091 V |
| mixer supply current | 5.42 mA | 5.18 mA | 5.37 mA | 5.61 mA |

From the same command on the circuits as built, with C and K as tt 8, ss_hot 11, ss_cold 9, ff_cold 7, the codes that the search over operating points now finds. The soa bench's figure vbc_forward_max_v (row forward_junction, at most 0.2 V) is 0.079, 0.134, 0.160 and 0.005 V at tt, ss_hot, ss_cold and ff_cold, on the quad at every corner, where it was 0.269, 0.310, 0.491 and 0.217 V on the RF pair before (`signoff sim signoff/cloak.toml soa --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` on both sets of circuits, the earlier ones with the new soa bench).

## On the way

- A level shift of 0.13 V on a tail of 0.10 V makes the mixer current follow whatever is left of the VBE steps from the line to the pair. With xqm2 at Nx=1 the current rose by 9% from ss_hot to ss_cold, which deepened the load drop where headroom is shortest. xqm2 at Nx=10 brings its current density nearer the master's times Qa's over the pair's, and the rise is under 4%.
- xmsm first had 2 um fingers against xmnd's 1 um. Its ratio fell from 3.3 at ss_hot to 2.7 at ss_cold, and the shift with it. It now has 1 um fingers.
- With the shift taken from 83 uA through 1.3 kohm, vbm sat behind 1.5 kohm and the pair's bases crept after every kick on the mixer (kick_decay 1.14 at ss_cold). The design note on kicks through the new bias lines has the runs.

Both came from the currents testbench on copies of the circuits that differ only in those parts.

## What it costs

The RF pair's tail resistance is half what it was, so the pair passes more of a common-mode disturbance at its bases into the IF nodes. In the kick bench the ringing after the kick on the mixer's RF inputs is still 0.23 mV in the window that follows, and it sets kick_decay at ss_cold (0.288 against 0.3, 0.252 before). The RF pair's VCE at DC is 0.78 V at ss_cold, where it was 0.46 V, and the quad's 0.74 V, where it was 0.95 V.

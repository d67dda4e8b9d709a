# Cloak: 60 GHz receive front end on IHP SG13G2

Cloak turns the 57 to 66 GHz band into a fixed 5 GHz IF for a short-range WPAN radio. A two-stage differential cascode LNA with emitter degeneration feeds a Gilbert-cell mixer, and an emitter-follower buffer drives the IF into 50 ohm per side. An npn13G2 current mirror biases every block from a 100 uA reference. At power-up a 4-bit successive-approximation search, synthesised on the host chip's logic rail, trims the LNA's tail current against a replica of its tail resistor. The LNA is differential, so its signal current does not flow through the shared ground bond, and every figure below is taken with 250 pH between chip and board ground.

The figures come from `.ci/run` in a clean clone of e0917ec, on transistors with the LNA core extracted (Electrical characteristics).

| Figure | Value | Conditions |
|---|---|---|
| RF band | 57 to 66 GHz | LO 5 GHz below the RF, 52 to 61 GHz |
| IF | 5 GHz, fixed | into 50 ohm per side |
| Conversion gain | 21.6 to 29.5 dB | 61 GHz, -40 dBm, four corners |
| Gain ripple | 2.02 dB at most | 57, 59, 61, 63, 66 GHz |
| LNA noise figure | 3.29 to 6.08 dB | 61 GHz, input network included, extracted core |
| Receiver noise figure, model | 5.68 to 9.86 dB single sideband, 3.99 to 8.03 dB signal band | 61 GHz, mixer and buffer noise estimated |
| Input match | -10.1 dB or better from 58 to 64 GHz, -9.8 dB or better from 57 to 66 GHz | with pads and bumps |
| Image rejection | -1.9 to 3.7 dB | 57, 61, 66 GHz against 10 GHz below, the image band must be filtered ahead of the IP |
| Supply | 2.375 to 2.625 V, 86.0 mW at 2.5 V | one rail, plus the host's 1.2 V logic rail at the trim interface |
| Standby | 0.15 uA at most from vcc | enable low, every corner and 85 C, iref's 100 uA not counted |
| Wake | gain within 0.0002 dB of its final value 100 ns after enable rises | no new search |
| Temperature | -20 to 85 C | |
| LNA core | 155 um by 183 um, 28 412 um2 | drawn, DRC and LVS clean |

## Block diagram

```
            bump+pad                                                  pad+bump
 RF 100R ──►[lna: lna_core + coils]──line──►[mixer]──►[ifbuf]──► 50R per side
 diff            │ sense1, rep   ▲             ▲ LO (bump+pad, 100R diff)
                 ▼               │ enh, enq    │
 iref ──►[bias + DAC]──►[comparator]──cmp──► trim_sar (host logic, vddl) ◄── enable
             │  ├── ready ───────────────────►      │
             │  ├──◄──────── bias_enable ────────────┤
             └──◄──────────── trim[3:0] ─────────────┘
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfp, rfn | input | AC, DC-blocked inside | RF from a 100 ohm differential source through the bump |
| lop, lon | input | AC, DC-blocked inside | LO, 0 dBm available from 100 ohm differential |
| ifp, ifn | output | AC-coupled inside | IF into 50 ohm per side |
| iref | input | 100 uA into the pin | reference current from a PMOS mirror on vcc, with 0.5 pF from the pin to vcc (Power-up and trim) |
| trim3 to trim0 | input | 0 or vddl | trim code, binary, trim3 is the MSB |
| cmp | output | 0 or vddl | high when the stage-1 tail current exceeds its target |
| ready | output | 0 or vddl | high once vcc and the bias chain are up |
| enable | input | 0 or vddl | from trim_sar's bias_enable, low for standby: every bias line and the comparator off |
| vcc | supply | 2.375 to 2.625 V | the analog rail |
| vddl | supply | 1.08 to 1.32 V | logic interface only (trim and enable inputs, cmp and ready outputs) |
| gnd | ground | | chip ground, one 250 pH bond to the board |

The search logic (trim_sar) sits on the host's logic rail and connects to trim, cmp, ready and enable. A second mode pin, gain_low, will sit beside enable and reach the bias block through a level shifter of the same kind.

| trim_sar port | Direction | Function |
|---|---|---|
| clk | input | 1 GHz search clock |
| rst_n | input | asynchronous reset, active low, which holds the code at 1000 |
| ready | input | from the IP, through two flops |
| cmp | input | from the IP, through two flops |
| enable | input | the standby pin, low for standby, through two flops |
| trim[3:0] | output | to the IP's trim pins |
| done | output | high once the last bit is decided, with the code held |
| bias_enable | output | to the IP's enable pin, high in reset |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| Junction temperature range simulated | -20 | 27 | 85 | C |
| iref | | 100 | | uA |
| LO level, available from 100 ohm differential | | 0 | | dBm |
| Ground bond and supply bond | | 250 | | pH |

The corners simulated are tt (2.5 V, 27 C), ss_hot (slow models and passives, 2.375 V, 85 C), ss_cold (slow, 2.375 V, -20 C) and ff_cold (fast, 2.625 V, -20 C).

## Power-up and trim

1. The host holds rst_n low while vcc and vddl come up. The code is 1000, the middle of the DAC's range. The trim is verified with iref from a PMOS mirror on vcc with 0.5 pF from the pin to vcc, vddl up first, vcc ramping in 10 ns and rst_n released 1 ns after the ramp (row tail_current also releases it 1 ns before vcc starts to ramp). With the pin's capacitance to ground instead, ready can rise before the tail currents have settled after power-up, and the search can then end more than 5% from target (runs outside CI, transistors with the LNA core extracted, not committed).
2. The bias block raises ready once vcc and its own bias chain are up. Its rising trip follows two VBE and lies at most 2.313 V at ss_cold in 10 mismatch samples, with 60 to 75 mV of hysteresis when vcc sweeps at 1 mV/ns, and less for slower changes (design note on the ready detector). A search made with vcc just above the trip still holds the tail within 1.95% once vcc is up (row slow_ramp_trim).
3. After eight clocks of ready the search sets each bit from the MSB down, waits ten clocks for the bias and the comparator to settle, and clears the bit if cmp is high.
4. done rises 50 clocks after ready reaches the search (73.6 ns after power-up at tt in the chain bench). If ready falls during the search, the search returns to its reset state and starts again once ready is back.

The DAC's design step is 1.5% of the target per code on both LNA tail currents. On the receiver the steps are smaller, most of all below code 1000 and at ss_hot (runs outside CI with the code held on the trim pins of the whole receiver, not committed). The targets are 50 and 60 times the current that enters iref.

## Standby

enable low puts the IP in standby. trim_sar passes enable through two flops and turns the analog blocks off through bias_enable a clock later. A level shifter in the bias block turns bias_enable into two pairs of vcc-level lines, with thick-oxide devices on the vcc side, so no vcc-level signal reaches the logic.

| Line | Switches | Into standby | At a wake |
|---|---|---|---|
| enq, sbq | the slave's emitter, the comparator's reference, the ready detector's sense resistor, the clamps of top, lnab, vbm, vbb, nx, nr and o1 | at once | a gate delay after enh |
| enh, sbh | the LNA's cascode divider, the mixer's LO divider, the pull-ups of vp, vq and pb, the pull-ups of the IF follower emitters | about 10 ns later | at once |

In standby every path across vcc is open and every HBT base sits on a clamped line or its own emitter. The master still carries iref into the replica, so the iref pin stays where it was and the slave starts as soon as its emitter closes. Without vddl the level shifter falls into standby on its own. On the way in, the currents stop before the dividers open, so no pair carries current with the divider above it gone.

After a wake with done high, trim_sar holds the code and done until ready has been high for two clocks, and no search runs. bias_enable stays low until ready has fallen, so a standby of a single clock still takes the IP through a fall and a rise of ready. A search cut off by standby starts again from 1000.

From the standby and wake benches of the CI run named under Electrical characteristics, with the LNA core extracted. The standby currents are the IP's own vcc current with enable low and iref flowing, averaged over 110 to 120 ns after a supply ramp, and, after use, over the last 20 ns of a 100 ns standby entered after a search and a tone burst. The gain is the 61 GHz conversion gain 100 ns after enable rises, against its value 50 ns later.

| Corner | vcc in standby (uA) | at 85 C (uA) | without vddl (uA) | after use (uA) | vddl in standby (uA) | Gain 100 ns after wake (dB) | Distance from the value 50 ns later (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.055 | 0.086 | 0.058 | 1.60 | 0.0021 | 26.287 | 0.000005 |
| ss_hot | 0.146 | 0.146 | 0.150 | 2.33 | 0.0047 | 21.568 | 0.00016 |
| ss_cold | 0.090 | 0.146 | 0.093 | 1.48 | 0.0001 | 26.025 | 0.00015 |
| ff_cold | 0.032 | 0.075 | 0.034 | 1.34 | 0.0019 | 29.489 | 0.000006 |

At every corner done never falls and the code never changes through standby and the wake, and no device is beyond its limits in standby at the corner or at 85 C (rows device_limits_standby and device_limits_standby_hot, with a device that carries under 1 uA held to vbc_max). A CI run of an earlier version with a third tone burst 20 ns after the wake (3ef8227) put the gain within 0.16 to 0.39 dB of its final value at tt, ss_cold and ff_cold, and 7.1 dB below it at ss_hot, so the wake takes between 20 and 100 ns at ss_hot. The currents after use are still falling at the end of the 100 ns standby.

The host follows this sequence:

1. Power up and trim as in Power-up and trim, with enable high. An enable held low out of reset takes the IP to standby three clocks after rst_n rises, and the search runs once enable is high.
2. To enter standby, drive enable low. The clock must run for five more clocks, until bias_enable has fallen and the code is marked as held. It may then stop.
3. Keep vddl up through standby, because the code lives in trim_sar. Keep iref flowing: the IP passes it to ground through the master and the replica (about 100 uA, not counted in the standby current), and the wake relies on it.
4. To wake, run the clock and drive enable high. The receiver's gain is within 0.5 dB of its final value 100 ns later, and done stays high.

## Gain, noise and compression by block

The system model (cloak/model.py) cascades the blocks at 61 GHz from their own simulations at each corner. Every level is referred to 100 ohm differential at the node where it is taken, so the block gains add up to the conversion gain into both 50 ohm loads. The LNA's gain runs from the source to the mixer input and includes the bumps, pads, input network and the line. The figures below come from the model and linearity benches of the CI run named under Electrical characteristics, with the LNA core extracted and the other blocks as schematics.

| Corner | Trim code | LNA (dB) | Mixer (dB) | IF buffer (dB) | Model gain (dB) | Transistor chain (dB) | LNA NF (dB) | Model NF, signal band (dB) | Model NF, single sideband (dB) | Model input 1 dB point (dBm) | Receiver's own 1 dB point (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 20.18 | 8.10 | -1.85 | 26.43 | 26.29 | 4.45 | 5.55 | 7.29 | -26.7 | -24.7 |
| ss_hot | 1011 | 17.21 | 6.87 | -2.37 | 21.72 | 21.50 | 6.08 | 8.03 | 9.86 | -23.8 | -20.5 |
| ss_cold | 1001 | 20.37 | 7.90 | -2.03 | 26.24 | 26.03 | 4.41 | 5.61 | 7.43 | -26.8 | -24.9 |
| ff_cold | 0111 | 22.02 | 9.05 | -1.48 | 29.58 | 29.49 | 3.29 | 3.99 | 5.68 | -29.2 | -27.6 |

- The model reads 0.10 to 0.22 dB above the transistor chain at every corner (row model_agreement).
- The model's signal-band noise figure adds the mixer's and the IF buffer's noise by the Friis formula. Its single-sideband figure also adds the source's and the LNA's noise at the image frequency (51 GHz), through the LNA's gain there and the mixer's conversion of the image, which costs 1.69 to 1.83 dB. The mixer's and buffer's part is an estimate from .noise with the LO stopped and the quad at its balanced point, because ngspice has no periodic noise analysis, and it is on the high side. No row judges either figure. The LNA's own noise figure (row noise_figure) is .noise at 61 GHz on the extracted core.
- The input 1 dB point adds each block's own point, referred to the input, as powers. The mixer limits at every corner. The IF buffer did not compress within the sweep at any corner, so its largest input level stands in as its point and the model's figure is a lower bound.
- The receiver's own 1 dB point comes from the linearity bench's sweep of the whole receiver, which steps at 1 ps. At that step the LNA's gain reads 1.43 dB below its small-signal figure at ss_hot, so the receiver's point reads high by about as much, and the ss_hot figure is optimistic (`signoff sim signoff/cloak.toml linearity --corner ss_hot --samples 0 -j 1` on 4466cb9, transistors with the LNA core extracted, which gives the same -20.5 dBm).
- The supply power is 86.0 mW at tt (row supply_power), and 77.9, 79.1 and 95.1 mW at ss_hot, ss_cold and ff_cold (chain bench).

## Block design

- **LNA.** Two cascode stages of npn13G2 (Nx=5 at 2.5 mA a side, Nx=6 at 3.0 mA a side) run at 0.5 mA per Nx, below the fT peak, where noise and gain are balanced. Base and degeneration coils (165 pH and 37 pH) match the pads and bumps to 100 ohm differential. Each stage's common node reaches ground through a resistor rather than a tail transistor, which saves 0.35 V of headroom at 2.375 V and is a higher impedance at 61 GHz. The stage loads and the line into the mixer are stagger-tuned at a loaded Q of 2 to 3, so the band stays flat when the tanks move by 5 to 6% over the corners. The stage-2 degeneration (50 pH) takes about 10 dB out of the LNA to keep the receiver's compression above -30 dBm at the fast corner.
- **Mixer.** A Gilbert cell with emitter resistors under 40 ohm into a common tail, rppd loads dropping 0.6 to 0.7 V and a quad switched hard by 0 dBm of LO from 52 to 61 GHz. The quad's bases sit at 0.78 of vcc and the RF pair's bases 0.13 V below the bias block's line, with 0.10 V across the tail resistor, so that neither the quad nor the RF pair is more than 0.17 V forward base to collector at DC at ss_cold, where the stack is shortest (block testbench currents at the four corners, schematic with the LNA core extracted, design note on the mixer stack).
- **IF buffer.** One emitter follower a side with a thick-oxide NMOS sink (7.2 to 8.5 mA over the corners, block testbench currents, schematic with the LNA core extracted), a base stopper and an output MIM capacitor, which keep the follower's input resistance positive up to 110 GHz with its pad, bump and load. The sink's drain needs only its saturation voltage, where an npn sink needed a VBE and its emitter drop and was 0.43 V forward base to collector at ss_cold.
- **Bias and trim.** The master leg carries iref through a diode-connected npn13G2 and the replica of the stage-1 tail resistor, so the comparator compares the drop across the real tail resistor with iref across the same rppd units. In the drawn core the coils' current enters the stage-1 tail units at their centroid, the comparator reads sense1, the mean of the units' own tops through five equal rppd taps, and both tails and the replica return to ground through a star. The drawn wiring adds 0.089% to the stage-1 tail as sensed, 0.222% to stage 2 and 0.157% to the replica, at the kit's typical sheet and via resistances. Only the comparator's offset, the resistor ratio and the mismatch between the stages remain after trim. The replica is half an LSB high, so the one-sided search centres on its target.
- **Comparator.** A MOS input pair of over 35 um2 a device with a few mV of hysteresis, and an output that swings 0 to vddl.

## Image response

The LO runs 5 GHz below the RF, so the image of each channel lies 10 GHz below it (47 to 56 GHz for the band), inside the pass band of the LNA's low-Q loads. The Gilbert cell converts both sidebands alike. The image band must therefore be filtered ahead of the IP, by the antenna or a filter on the board, until a later image-reject mode rejects it on chip. From the ripple bench of the CI run, after the search, transistors with the LNA core extracted:

| Corner | Gain 57 / 61 / 66 GHz (dB) | Image gain 47 / 51 / 56 GHz (dB) | Image rejection 57 / 61 / 66 GHz (dB) |
|---|---|---|---|
| tt | 26.12 / 26.30 / 25.47 | 22.52 / 24.38 / 25.87 | 3.60 / 1.92 / -0.40 |
| ss_hot | 22.04 / 21.56 / 20.02 | 19.14 / 20.84 / 21.91 | 2.90 / 0.73 / -1.89 |
| ss_cold | 26.12 / 26.03 / 24.85 | 22.65 / 24.51 / 25.91 | 3.47 / 1.52 / -1.07 |
| ff_cold | 28.92 / 29.50 / 29.36 | 25.19 / 26.98 / 28.64 | 3.73 / 2.52 / 0.72 |

A negative rejection means that the image converts more strongly than the signal. At 66 GHz the gain falls at the top of the band while 56 GHz lies in the middle of the LNA's pass band. The row image_rejection prints the worst of the three at each corner and has no limit.

## Electrical characteristics

Every row of the specification and every row of our own, at each corner, from `.ci/run` in a clean clone of e0917ec (15 minutes 47 seconds on 8 cores). Conversion gain is the transducer gain from the 100 ohm source into both 50 ohm loads, on tones coherent with 1 GHz, after the trim search. The Mismatch column is the worst of 30 fixed-seed samples at tt, with the count of samples that gave a value, or the mean less and plus three sigma. Transistor rows simulate the LNA core from its layout with extracted wiring capacitance and every other block from its schematic. The logic rows run once: the logic bench in Icarus, and the flow's routing and its timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.

Generated by tools/corner_table.py from the values.csv of `.ci/run` in a clean clone of e0917ec.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch | Source |
|---|---|---|---|---|---|---|---|
| conversion_gain | at least 15 dB | 26.3 | 21.6 | 26 | 29.5 |  | transistors, lna_core extracted |
| conversion_gain_stretch | at least 20 dB | 26.3 | 21.6 | 26 | 29.5 |  | transistors, lna_core extracted |
| device_limits | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| device_limits_hot | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| device_limits_standby | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| device_limits_standby_hot | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| device_limits_wake | at most 0 | 9 | 9 | 11 | 9 |  | transistors, lna_core extracted |
| forward_junction | at most 0.2 V | 0.0789 | 0.136 | 0.159 | 0.00344 |  | transistors, lna_core extracted |
| function_tt | at least 15 dB | 26.3 |  |  |  |  | transistors, lna_core extracted |
| gain_ripple | at most 3 dB | 0.847 | 2.02 | 1.36 | 0.638 |  | transistors, lna_core extracted |
| ground_bond_insensitive | at most 0.5 dB | 0 | 1.78e-15 | 0 | 0 |  | transistors, lna_core extracted |
| ground_bond_mismatch | at most 0.5 dB |  |  |  |  | 0.0063 (30) | transistors, lna_core extracted |
| ground_bond_single_ended | no limit | 0.201 | 0.0551 | 0.0704 | 0.225 |  | transistors, lna_core extracted |
| image_rejection | no limit | -0.4 | -1.89 | -1.07 | 0.72 |  | transistors, lna_core extracted |
| input_match | at most -7 dB | -11.3 | -12.4 | -11.9 | -10.1 |  | transistors, lna_core extracted |
| input_match_band | no limit | -10.9 | -12.1 | -11.5 | -9.81 |  | transistors, lna_core extracted |
| input_p1db_stretch | at least -30 dBm | -26.7 | -23.8 | -26.8 | -29.2 |  | model, from block runs on transistors, lna_core extracted |
| iref_headroom | at least 0.4 V | 1.36 | 1.24 | 1.15 | 1.48 |  | transistors, lna_core extracted |
| kick_decay | at most 0.3 | 0.226 | 0.233 | 0.288 | 0.173 |  | transistors, lna_core extracted |
| kick_idle | at most 1 mV | 1.82e-09 | 3.99e-09 | 7e-07 | 5.81e-09 |  | transistors, lna_core extracted |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL in Icarus, one run |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL in Icarus, one run |
| logic_route | at most 0 | 0 |  |  |  |  | routed logic, stock OpenROAD flow, one run |
| logic_slack_fast | at least 0 ns | 0.0649 |  |  |  |  | routed logic, stock OpenROAD flow, one run |
| logic_slack_slow | at least 0 ns | 0.0039 |  |  |  |  | routed logic, stock OpenROAD flow, one run |
| model_agreement | at most 1.5 dB | 0.145 | 0.221 | 0.216 | 0.0951 |  | model, from block runs on transistors, lna_core extracted |
| model_tail_current | at most 5 % | 0.35 | 0.32 | 0.633 | 0.773 |  | model, from block runs on transistors, lna_core extracted |
| noise_figure | at most 8 dB | 4.45 | 6.08 | 4.41 | 3.29 |  | transistors, lna_core extracted |
| search_margin | at least 2 ns | 15.4 | 26.4 | 6.32 | 17.5 |  | transistors, lna_core extracted |
| search_margin_ripple | at least 2 ns | 15.4 | 26.4 | 6.32 | 17.5 |  | transistors, lna_core extracted |
| slow_ramp_trim | at most 5 % | 1.14 | 1.57 | 0.649 | 1.96 |  | transistors, lna_core extracted |
| stability_delta_cm | at most 1 | 0.753 | 0.777 | 0.774 | 0.726 |  | transistors, lna_core extracted |
| stability_delta_dm | at most 1 | 0.748 | 0.757 | 0.757 | 0.736 |  | transistors, lna_core extracted |
| stability_k_cm | at least 1 | 1.84 | 1.81 | 1.82 | 1.88 |  | transistors, lna_core extracted |
| stability_k_dm | at least 1 | 2.5e+03 | 2.36e+03 | 1.87e+03 | 3e+03 |  | transistors, lna_core extracted |
| standby_current | at most 10 uA | 0.0553 | 0.146 | 0.0904 | 0.0321 |  | transistors, lna_core extracted |
| standby_current_after_use | at most 10 uA | 1.6 | 2.33 | 1.48 | 1.34 |  | transistors, lna_core extracted |
| standby_current_hot | at most 10 uA | 0.0861 | 0.146 | 0.146 | 0.0749 |  | transistors, lna_core extracted |
| standby_current_no_vddl | at most 10 uA | 0.0576 | 0.15 | 0.0927 | 0.034 |  | transistors, lna_core extracted |
| standby_vddl_current | no limit | 0.00214 | 0.00472 | 0.000112 | 0.00193 |  | transistors, lna_core extracted |
| supply_power | at most 100 mW | 86 |  |  |  |  | transistors, lna_core extracted |
| tail_current | at most 5 % | 0.349 | 1.61 | 0.632 | 0.773 |  | transistors, lna_core extracted |
| tail_current_cold_trim | at most 5 % | 0.588 | 2.47 | 2.47 | 1.26 |  | transistors, lna_core extracted |
| tail_current_hot_trim | at most 5 % | 0.422 | 2.45 | 2.45 | 1.05 |  | transistors, lna_core extracted |
| tail_current_mismatch | at most 5 % |  |  |  |  | 2.81 (30) | transistors, lna_core extracted |
| tail_error_untrimmed | no limit | 0.364 | 3.88 | 1.99 | 2.23 |  | transistors, lna_core extracted |
| tail_spread_untrimmed | no limit |  |  |  |  | -2.2 to 5.68 (3 sigma) | transistors, lna_core extracted |
| wake_code_held | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| wake_done_held | at most 0 | 0 | 0 | 0 | 0 |  | transistors, lna_core extracted |
| wake_gain | at most 0.5 dB | 5.14e-06 | 0.000156 | 0.000151 | 6.17e-06 |  | transistors, lna_core extracted |
| wake_vce_conducting | no limit | 2.51 | 2.38 | 2.38 | 2.63 |  | transistors, lna_core extracted |

In the same run the LNA core's own configuration (signoff/lna_core.toml) found no DRC violation, matched 106 devices and 20 ports in LVS, and gave these rows:

Generated by tools/corner_table.py from the values.csv of `.ci/run` in a clean clone of e0917ec.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch | Source |
|---|---|---|---|---|---|---|---|
| noise_figure | at most 8 dB | 4.45 | 6.08 | 4.41 | 3.29 |  | transistors, lna_core and sg13g2_buf_1 extracted |
| replica_port_wiring | at most 0.3 % | 0.157 |  |  |  |  | drawn layout at typical sheet and via resistances, one run |
| tail1_sense_wiring | at most 0.3 % | 0.0891 |  |  |  |  | drawn layout at typical sheet and via resistances, one run |
| tail2_port_wiring | at most 0.3 % | 0.222 |  |  |  |  | drawn layout at typical sheet and via resistances, one run |

The wiring rows are the drawn widths, lengths and via counts solved as a resistor network at the kit's typical sheet and via resistances (design note on tail sensing), since the sign-off extracts capacitance only. signoff/lna_core.toml ends SIGNOFF PASS. signoff/cloak.toml ends SIGNOFF OPEN, with every row met but our own row device_limits_wake, which stands in signoff/pending (Known limitations).

In the same run the search logic is 117 cells of sg13g2_stdcell (2440 um2 of cells) after the stock flow, with 3.9 ps of setup slack at the slow corner and 64.9 ps of hold slack at the fast corner. Its testbench made 1710 checks with no failure and saw no unknown output after reset.

Planted faults, each a patch applied to a copy by the sign-off and caught in the same run:

| Fault | Caught by | Figure with the fault |
|---|---|---|
| base and degeneration coil values exchanged | input_match | S11 -3.8 to -2.7 dB over the four corners |
| comparator inputs crossed | tail_current | the search walks to 0000, tail error 10.0 to 12.9% |
| the same, seen by the model | model_tail_current | tail error at the model's code 10.0 to 12.9% |
| search clears a bit on cmp low | logic_bench | 827 of 1710 checks fail |
| LO divider left without its standby switch | standby_current | 358 to 485 uA in standby over the four corners |
| a via left out of the core's wiring | lvs (lna_core) | 33 nets in the layout against 32 in the schematic |

## Curves

The plots are drawn by `make plots` (tools/plots.py) from the run folders of the CI run named under Electrical characteristics, except the ground-bond sweep, which `make ground-sweep` runs at tt. Every curve comes from the transistors with the extracted LNA core.

![Conversion gain against RF frequency](plots/conversion_gain.png)

Conversion gain at 57, 59, 61, 63 and 66 GHz with the LO 5 GHz below, from the ripple bench after the search at each corner.

![S11 against frequency](plots/input_match.png)

Differential S11 at the RF pins of the board, through the bumps and pads, from the match bench over 57 to 66 GHz, with the specification's -7 dB drawn over 58 to 64 GHz.

![Noise figure against frequency](plots/noise_figure.png)

Noise figure of the LNA with its input network, loaded by the mixer, from the noise bench (.noise, source at 290 K).

![K and delta, differential mode](plots/stability_dm.png)

![K and delta, common mode](plots/stability_cm.png)

Rollett K and |delta| from 1 to 110 GHz at the RF port and the LNA output, in differential and common mode, with the 250 pH ground bond, from the stability bench.

![Tail current error before and after trim](plots/tail_trim.png)

Worse stage's tail current error of the 30 mismatch samples at tt, at code 1000 before the search and after it, from the trim bench.

![LNA gain against ground-bond inductance](plots/ground_bond.png)

LNA gain at 61 GHz from the RF source to the LNA output against the ground-bond inductance at tt, driven differentially and on rfp alone with the output taken at lnap, from the ground bench swept by `make ground-sweep`. The differential gain moves by less than 1e-9 dB from a shorted bond to 1 nH, and the single-ended gain by 0.53 dB.

## From the published receiver to SG13G2

Cloak starts from the receiver of Design of an Integrated 60 GHz Transceiver Front-End in SiGe:C BiCMOS Technology (Chapters IV to VI), built in a 0.25 um SiGe:C BiCMOS process with HBTs of 200 GHz fT and fmax and about 2 V of breakdown. Its two-stage cascode LNA gave 20 dB at 60 GHz from 3.3 V, its Gilbert-cell mixer and emitter-follower buffer gave 10.3 dB from 3.5 V, and the integrated receiver gave 19.3 to 22.1 dB of conversion gain to a fixed 5 GHz IF.

| Topic | Published receiver | Cloak | Why |
|---|---|---|---|
| Devices | HBTs of 200/200 GHz fT/fmax, one to eight fingers | npn13G2, about 345 GHz fT and 445 GHz fmax at tt (device tables in doc/devices) | 61 GHz now sits near a sixth of fT, so each stage has gain to spare. We spend it on degeneration for linearity and on low-Q loads for flatness over the corners. |
| Supply | 3.3 V for the LNA, 3.5 V for the mixer and buffer | one 2.5 V rail, 2.375 to 2.625 V | npn13G2 allows 1.6 V of VCE in the model's limits, against about 2 V of breakdown before. The stack was rebuilt for 2.375 V at -20 C, and no device exceeds its limits at DC at 2.625 V and 85 C. |
| LNA topology | single-ended two-stage cascode with microstrip-line matching (the differential design was the three-stage common-emitter LNA) | differential two-stage cascode with emitter degeneration, resistive tails and lumped coils of Q 15 | The differential LNA's virtual ground keeps its signal current out of the 250 pH ground bond, which the thesis names as a cause of oscillation in a single-ended 60 GHz amplifier (Section 4.3). A resistor tail leaves the cascode the headroom that a tail transistor would take at 2.375 V. |
| Band shaping | three resonators, maximally flat, 56 to 65 GHz at 3 dB (Section 4.4) | three stagger-tuned resonators at a loaded Q of 2 to 3, highest centre last | The band must stay within 3 dB of ripple at every process, supply and temperature corner, where the tanks move by 5 to 6%. |
| Bias and trim | bias integrated into each stage from vcc, no trim | npn13G2 mirror from a 100 uA reference, 4-bit DAC, replica comparator and a power-up search | The specification holds the LNA tail current within 5% at every corner and over mismatch. The search compares the real tail resistor's drop with a replica, so the trim is independent of the HBT's VBE spread. |
| Matching | wideband input match to 100 ohm differential through bond pads, S11 below -13 dB from 49 to 90 GHz (measured) | base and degeneration coils match 40 fF pads and 60 pH bumps to 100 ohm, S11 below -7 dB from 58 to 64 GHz at every corner | The RF reaches the chip through a bump and a shielded pad, not a bond wire, so the match takes that network in. |
| Stability | every stage unconditionally stable after matching, mu above 1 from 30 to 90 GHz (measured) | K above 1 and delta below 1 from 1 to 110 GHz in differential and common mode with the 250 pH ground, and a kick bench that strikes every block's nodes | The common mode of a differential LNA sees the ground bond, and the IF follower's input resistance turns negative near 61 GHz without a base stopper. Both loops are invisible at the RF port. |

## Known limitations

- The image band (47 to 56 GHz) is converted within a few dB of the signal and must be filtered ahead of the IP (Image response).
- done and the trim code are valid only while ready is high. ready reaches the search through two flops, so if ready falls within two clocks of the last decision, done can rise for one clock before the search restarts.
- Within about 2.5 mV of a trip the comparator can decide after the logic has sampled it, and the search then ends one LSB (a design step of 1.5% of tail current) from the static answer. The tail current rows include this (worst mismatch sample 2.81% against 5%).
- Under signal the quad's smallest VCE at the receiver's 1 dB point is 0.22 to 0.28 V, below the model's valid range of about 0.4 V, while the RF pair keeps 0.70 V or more (gain plan, Headroom). The compression figures come from simulating the quad as it is.
- kick_decay is 0.288 at ss_cold against 0.3, the thinnest margin of any row (design note on kicks through the new bias lines).
- At a wake each stack of HBTs turns on with vcc already up, and the device under the node that floated up in standby carries current above vce_max until that node has come down: 9 HBTs at every corner (11 at ss_cold), for up to 2.5 ns each, at up to 2.63 V (ff_cold), the line followers xqb and xqm2 the worst. Our row device_limits_wake stands in the pending list with these figures (design note on the order of the standby switches). A power-up with vcc ahead of vddl or iref is such a wake. At power-up with the 10 ns ramp the IF followers also pass vce_max while carrying current, for 0.5 ns at the end of the ramp (wake bench at tt, transistors with the LNA core extracted), and a slower ramp does not avoid it (a 1 us ramp took xqb briefly past 1.6 V at ss_cold in a run outside CI that is not committed). No device is beyond its limits in standby itself.
- The search logic closes the slow corner's timing with 3.9 ps of setup slack, at 45% utilization of its core (design note on setup slack with standby).
- At the crossed corner with slow passives and fast HBTs, run once outside CI, the quad is 0.198 V forward base to collector at DC, against the row's 0.2 V at the locked corners.
- The tail wiring figures hold at the kit's typical sheet and via resistances. The coils reach tail1 and tail2 from outside the core, and their own vias are not in the figures.
- The noise of the mixer and the IF buffer is an estimate (see above), and the input 1 dB point is the model's, not a transistor figure.
- Coils and lines are lumped models with a Q of 15, outside the drawn core. Only wiring capacitance is extracted, and no inductance.
- Corners cover -20 to 85 C and 2.375 to 2.625 V with slow and fast models, passives and HBTs moving together. Crossed corners (slow models at -20 C and 2.625 V, fast at 85 C and 2.375 V, passives against HBTs both ways) were run once outside CI with no row missed (design note on crossed corners).

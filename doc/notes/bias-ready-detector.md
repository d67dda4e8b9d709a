# Bias: ready detector

ready tells the search that vcc and the bias are up. A copy of the slave current is drawn from vcc through 24 kohm of rppd (xrsense), and a stack of two diode-connected npn13G2 takes whatever current is left at the bottom of the resistor. That excess reaches the node nr through an npn13G2 (with an NMOS cascode), a PMOS diode and two MOS mirrors, against an eighth of the slave current from a PMOS copy. Once the excess wins, nr falls, n2 rises through another PMOS copy of the slave current, and ready goes high at vddl. Without iref both copies are off, so ready stays low.

The trip lies at 2 VBE plus the copy times R. It follows 2 VBE, as the headroom of the line (two VBE and the replica drop below the PMOS that feeds it) and of the LNA stack do, and it follows the copy, so during start-up it waits until the master's overshoot has decayed. Once ready is high, a switched sink of half the reference on nr holds the detector tripped down to a lower vcc.

## What failed in the first cut

- The falling trip lay above the rising one at ss_cold (rising 2.01 V, from sweeps of the first cut that are not committed and that no committed deck can make again).
- The level shift never existed in the netlist. bias.sp gave the name xmn2 both to a DAC switch and to the level-shift NMOS on n2, and xmn3 both to a DAC switch and to the NMOS on n3. ngspice kept one device of each name, the DAC switches, so n2 was set only by its PMOS copy against a 300 kohm pull-down, and ready followed the bias start-up rather than the comparison.
- The comparison transistor xqr pulled nr straight to ground, so it sat saturated by 0.73 V whenever ready was high (tt operating point). A tt trim run of this revision stopped on it with "timestep too small" before it was replaced.
- The whole stack current was mirrored through one pair of npn13G2 (xqd2 into xqr) and compared with the copy. With the kit's 10% area draw on each instance the mirror ratio has about 14% of spread at one sigma, which moves the trip by about 0.14 times the 0.7 V across xrsense, some 90 mV, against about 70 mV of margin below 2.375 V at ss_cold.
- A 150 fF capacitor on the level-shift node held ready low for another 25 ns, because the first-cut master loop settled slowly.

## Fix

- Every device has its own name (xmlv and xmlo in the level shift).
- The detector compares the stack's excess over the copy with a small reference, not the whole stack current with the copy. The stack current at the trip is then an eighth of the copy, and the 10% area draw of the npn13G2 in the stack and in its mirror moves the trip much less than when the whole stack current was mirrored.
- xqr works into a PMOS diode through an NMOS cascode, and its current reaches nr through MOS mirrors, so no HBT saturates when nr is pulled low, and xqr stays under vce_max at ff_cold.
- The switched sink gives positive hysteresis at every corner.
- The delay capacitor is gone.

| Corner | Rising trip | Falling trip | Hysteresis |
|---|---|---|---|
| tt | 2.154 V | 2.075 V | 79 mV |
| ss_hot | 2.085 V | 1.997 V | 87 mV |
| ss_cold | 2.321 V | 2.241 V | 80 mV |
| ff_cold | 2.202 V | 2.132 V | 70 mV |

From the block testbench benches/blocks/ready_trips.sp (`signoff sim benches/blocks/blocks.toml ready_trips --corner C`, schematic), which sweeps vcc at 1 mV/ns up to the corner's supply and back.

The rising trip lies above the vcc at which the LNA stack runs out of headroom, and at ss_cold 54 mV below the 2.375 V supply. In the slowramp bench, which climbs at 3 mV/ns, ready rises at 2.357 V at ss_cold. The spread of the trip in the mismatch run is not measured yet, so the margin at ss_cold against mismatch is open. The slowramp bench holds vcc just above the rising trip through the whole search at each corner (row slow_ramp_trim) and then raises it to the corner's supply.

| Corner | vcc at ready | Highest vcc during the search | done | Code | Tail error after the raise |
|---|---|---|---|---|---|
| tt | 2.189 V | 2.190 V | 117.6 ns | 1001 | 1.30% |
| ss_hot | 2.138 V | 2.139 V | 101.7 ns | 1100 | 0.88% |
| ss_cold | 2.357 V | 2.357 V | 173.7 ns | 1001 | 0.90% |
| ff_cold | 2.235 V | 2.236 V | 133.6 ns | 1000 | 2.53% |

From `signoff sim signoff/cloak.toml slowramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0` (schematic). At tt and ff_cold the search near the trip ends one code above the code found at the full supply (1000 and 0111), and the error after the raise is larger there. It stays well inside 5%.

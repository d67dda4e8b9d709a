# Bias: ready detector

ready tells the search that vcc and the bias are up. A copy of the slave current is drawn from vcc through 21.7 kohm of rppd (xrsense), and a stack of two diode-connected npn13G2 takes whatever current is left at the bottom of the resistor. That excess reaches the node nr through an npn13G2 (with an NMOS cascode), a PMOS diode and two MOS mirrors, against an eighth of the slave current from a PMOS copy. Once the excess wins, nr falls, n2 rises through another PMOS copy of the slave current, and ready goes high at vddl. Without iref both copies are off, so ready stays low.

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
| tt | 2.114 V | 2.046 V | 67 mV |
| ss_hot | 2.047 V | 1.972 V | 75 mV |
| ss_cold | 2.271 V | 2.203 V | 68 mV |
| ff_cold | 2.161 V | 2.101 V | 60 mV |

From the block testbench benches/blocks/ready_trips.sp (`signoff sim benches/blocks/blocks.toml ready_trips --corner C`, schematic), which sweeps vcc at 1 mV/ns up to the corner's supply and back. The detector lags that sweep by tens of mV, so the hysteresis is 60 to 75 mV when vcc sweeps at 1 mV/ns, and less for slower changes.

## Trip against the supply at ss_cold

With 24 kohm in xrsense the rising trip lay at 2.321 V at ss_cold, 54 mV below the 2.375 V supply. In 10 mismatch samples at ss_cold (`signoff sim benches/blocks/blocks.toml ready_trips --corner ss_cold --samples 10`, schematic) it ranged from 2.283 to 2.367 V with a sigma of 27.6 mV, so in some chips ready would rise late or never. xrsense is now 21.7 kohm (37 um of rppd), which lowers every trip by 40 to 50 mV. In the same 10 samples the rising trip now ranges from 2.263 to 2.313 V (sigma 20.5 mV), 62 mV below the supply at worst.

## Search just above the trip

The slowramp bench holds vcc just above the rising trip through the whole search at each corner (row slow_ramp_trim) and then raises it to the corner's supply. vcc rises to 1.95 V, below every corner's trip, and then climbs at 4 mV/ns, so ready rises 30 to 50 mV above its static trip.

| Corner | vcc at ready | Highest vcc during the search | done | Code | Tail error after the raise |
|---|---|---|---|---|---|
| tt | 2.163 V | 2.163 V | 124.6 ns | 1001 | 0.83% |
| ss_hot | 2.099 V | 2.099 V | 108.6 ns | 1110 | 3.13% |
| ss_cold | 2.323 V | 2.323 V | 164.7 ns | 1001 | 1.20% |
| ff_cold | 2.207 V | 2.208 V | 135.5 ns | 1000 | 1.97% |

From `signoff sim signoff/cloak.toml slowramp --corner C --samples 0` (LNA core extracted, the other blocks schematic). At ss_hot the stack is short of headroom at 2.10 V, so the search ends two codes above the one it finds at full supply (1100) and the tail is 3.13% high once vcc is up. With 24 kohm and the earlier 2.05 V start the same corner ended on 1100 and 0.88%.

From `signoff sim signoff/cloak.toml slowramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0` (schematic). At tt and ff_cold the search near the trip ends one code above the code found at the full supply (1000 and 0111), and the error after the raise is larger there. It stays well inside 5%.

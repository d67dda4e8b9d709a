# Size of the cascode divider switch

In standby the cascode divider of the LNA core (20 rppd units of 333 ohm from vcc to ground) must draw no current. A thick-oxide NMOS (xmdiv, sg13_hv_nmos) at its ground end opens it when enh is low, and the divider and the cascode bases then float up to vcc. With the switch at the ground end, the cascode bases rise to their collectors' potential in standby, so the cascodes sit at zero VBC. When the IP is enabled, enh is at vcc and the switch's on-resistance adds to the 19 units below the tap. Each ohm lifts the tap by vcc / (400 R), about 19 uV at tt.

The first cut was w=10u l=0.5u ng=2, sized for 150 ohm at 2.375 V of gate drive by hand. The model gives 192 ohm at tt and 271 ohm at ss_hot, so the tap would have moved by 3.6 mV at tt and about 5 mV at ss_hot.

## Cause

The hand figure of 150 ohm was 22% below the model at tt, and the slow process at 85 C with 2.375 V on the gate adds a further 40%.

## Fix

The switch is twice as wide, w=20u l=0.5u ng=2, with two 10 um fingers. The drain capacitance lands on a DC node and the gate on enh, which is static, so the width costs nothing but area.

| Corner | On-resistance, w=10u | On-resistance, w=20u | Tap, no switch | Tap, w=20u |
|---|---|---|---|---|
| tt | 192 ohm | 94 ohm | 2370.2 mV | 2371.9 mV |
| ss_hot | 271 ohm | 131 ohm | 2243.5 mV | 2245.5 mV |
| ss_cold | 177 ohm | 87 ohm | | 2251.6 mV |
| ff_cold | 142 ohm | 70 ohm | | 2493.6 mV |

The on-resistance comes from an uncommitted deck that holds the switch alone with its gate at the corner's vcc and vdd/6660 forced into its drain, so that it carries the divider's current (`signoff sim` with that deck at each corner, model only). The tap is the operating point of the block rig (benches/blocks/rig.sp) with the extracted core, read at vcas by an uncommitted deck that includes the rig, before and after the switch was added. With the switch in the rig, the drop across it against the 19 units below the tap gives 94 ohm at tt, the same as the deck of the switch alone.

# IF follower VCE

The follower's base is DC-coupled to the mixer load and its collector was on vcc, so its VCE is the load drop plus a VBE plus the downward swing of its emitter. With the mixer at 5.2 mA the follower reached 1.59 V at DC at ss_cold, against vce_max of 1.6 V for npn13G2, and the swing at the receiver's 1 dB point adds about 0.2 V more.

## Fix

Both followers' collectors now go to vcc through a shared 23 ohm rppd (two 20 um by 4.35 um bars in parallel), which dropped 0.3 V at 13 mA. With the larger sinks of the gain plan the drop is 0.40 V at tt and 0.44 V at ss_cold (block testbench currents, design note on the sink junction). Two 58 um MIM cells hold the node at IF. The followers' signal currents are in antiphase and mostly cancel there, so sharing the resistor costs no gain.

| Corner | VCE at DC, collector on vcc | VCE at DC, 23 ohm drop | Largest VCE at the receiver's 1 dB point |
|---|---|---|---|
| tt | 1.47 V | 1.08 V | 1.32 V |
| ss_cold | 1.59 V | 1.16 V | 1.39 V |
| ff_cold | 1.46 V | 1.06 V | 1.34 V |

The DC columns come from `signoff sim benches/blocks/blocks.toml currents --corner C -j 1 --samples 0 --at code=K` (C and K: tt 9, ss_cold 10, ff_cold 7), the first on a copy of the circuits with the collectors on vcc. The last column comes from `signoff sim benches/blocks/blocks.toml receiver_levels` at the same corners and codes, with the extracted LNA core. The soa bench finds no device beyond vce_max at any of the four corners.

## Later change

The sinks are now thick-oxide NMOS at 7.2 to 8.5 mA a side (design note on the IF buffer sink junction), so the shared resistor drops 0.47 V at tt and 0.48 V at ss_cold, and the followers' VCE at DC is 1.03 V at tt and 1.12 V at ss_cold (`signoff sim benches/blocks/blocks.toml currents --corner C -j 1 --samples 0 --at code=K` with C and K as tt 8 and ss_cold 9). The soa_hot bench finds no device beyond vce_max at 85 C at any corner's process and supply.

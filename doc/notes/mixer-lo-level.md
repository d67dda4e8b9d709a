# Mixer LO level and quad base-collector bias

The LO bias resistors also terminate the LO. At 52 ohm a side the 0 dBm LO gave about 0.19 V peak on each quad base, and the conducting quad transistor's base-collector junction reached 0.23 V forward at tt and 0.32 V at ss_cold (deck `mix_tran.sp`, RF 61 GHz, LO 56 GHz, an uncommitted block testbench of the first cut whose figures no committed deck makes again), against under 0.2 V.

## Fix

The bias resistors were lowered to 35 ohm a side. The conversion gain moved by 0.05 dB, since the quad is already switched hard (a 0.7 V open-circuit LO drive gives no more gain). The forward bias is now 0.20 V at tt and 0.13 V at ff_cold.

## Open

At ss_cold it is still 0.29 V. Part is the DC level (LO bias 1.86 V against loads at 1.82 V, since the loads drop 0.56 V on the slow resistor corner) and part is LO-rate ripple of about 80 mV on the load nodes. A 24 fF filter capacitor on each load cut the ripple but cost 0.6 dB of gain, so it was not kept.

## Later change

The gain plan raised the mixer current to 5.2 mA, which deepens the load drop, so the quad came nearer saturation at ss_cold. The LO bias divider now sets the quad bases at 0.70 of vcc (rppd 3.37 um over 8.02 um, against 3.05 um over 12.0 um in the first cut). At DC and ss_cold the quad's base-collector junction is 0.05 V reverse, where the first cut's divider with the new current leaves it 0.18 V forward. The lower LO bias takes VCE from the RF pair, whose DC VCE at ss_cold falls from 0.67 to 0.46 V. The divider is set so that at the receiver's 1 dB point at ss_cold the smallest VCE of the quad and of the RF pair come out about equal, as the gain plan lists.

| Divider | Quad VBC, DC, ss_cold | Quad VCE | RF pair VCE |
|---|---|---|---|
| 0.80 of vcc (first cut) | 0.18 V | 0.73 V | 0.67 V |
| 0.70 of vcc | -0.05 V | 0.95 V | 0.46 V |

Both rows come from `signoff sim benches/blocks/blocks.toml currents --corner ss_cold -j 1 --samples 0 --at code=10`, the first on a copy of the circuits that differs only in the divider.

# Mixer LO level and quad base-collector bias

The LO bias resistors also terminate the LO. At 52 ohm a side the 0 dBm LO gave about 0.19 V peak on each quad base, and the conducting quad transistor's base-collector junction reached 0.23 V forward at tt and 0.32 V at ss_cold (deck `mix_tran.sp`, RF 61 GHz, LO 56 GHz), against under 0.2 V.

## Fix

The bias resistors were lowered to 35 ohm a side. The conversion gain moved by 0.05 dB, since the quad is already switched hard (a 0.7 V open-circuit LO drive gives no more gain). The forward bias is now 0.20 V at tt and 0.13 V at ff_cold.

## Open

At ss_cold it is still 0.29 V. Part is the DC level (LO bias 1.86 V against loads at 1.82 V, since the loads drop 0.56 V on the slow resistor corner) and part is LO-rate ripple of about 80 mV on the load nodes. A 24 fF filter capacitor on each load cut the ripple but cost 0.6 dB of gain, so it was not kept.

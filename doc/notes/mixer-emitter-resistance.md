# Mixer gain and the HBT emitter resistance

The first mixer had Nx=1 devices in the RF pair and the quad, with 30 ohm emitter resistors. It gave 4.8 dB of conversion gain at tt (RF 61 GHz, LO 56 GHz, deck `mix_tran.sp`, an uncommitted block testbench of the first cut), against 7.5 dB planned.

## Cause

The npn13G2 model carries its own emitter resistance of 7.13 ohm times 4/Nx, so an Nx=1 device adds 28.5 ohm to the 13 ohm of 1/gm at 2 mA and to the external resistor. The degeneration was near 72 ohm where the hand estimate had used 43 ohm. The Nx=1 quad also needed more LO swing for the same switching.

## Fix

- RF pair at Nx=2 (1 mA per Nx, fT near 310 GHz in the ngspice sweep `ft.sp` at tt) and emitter resistors of 20 ohm.
- Quad at Nx=2.
- Tail resistor retuned to keep 2.0 mA a side.

The gain became 7.6 dB at tt and flat within 0.11 dB over 57, 61 and 66 GHz RF (same deck, driven by `sweep.py`). These first-cut figures are not made again by a committed deck. The mixer's gain in place is now taken from the block testbench receiver_levels, as listed in the gain plan.

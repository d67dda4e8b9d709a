# IF buffer gain

The first buffer used Nx=2 followers and Nx=2 sinks. Its gain from the mixer load to the 50 ohm loads was -3.9 dB at 5 GHz and tt (deck `buf_ac.sp`, an uncommitted block testbench of the first cut, whose figures no committed deck makes again), against about -1.5 dB planned.

## Cause

- The model's emitter resistance is 14 ohm at Nx=2, larger than 1/gm of the follower.
- The sink ran at 3.6 mA, not 5 mA, because the VBE of an Nx=2 device at 2.5 mA per Nx sits about 140 mV above the Nx=1 master at 100 uA, well beyond the ideal VT ln(density).
- The bench's stand-in master sagged under the sinks' base currents (about 3.5 mV per uA through its 3.5 kohm emitter resistor).

## Fix

- Followers at Nx=10 (2.9 ohm of model emitter resistance).
- Sinks at Nx=4 with 53 ohm emitter resistors, 5.0 mA at tt and 4.7 to 5.2 mA over the corners.
- The benches now copy the master's base to vbb and vbm through an ideal unity buffer, because the bias block drives both lines from low impedance.

The first cut's gain was -1.96 dB at tt in `buf_ac.sp`, of which 0.27 dB was the bump's series loss. The rest was mostly 1/gm at 5 mA, so -1.5 dB needed more follower current.

The gain plan has since raised the sinks to 6.6 mA a side (Nx=3, 15 um by 1.4 um emitter resistors), and the buffer's gain in place now comes from the block testbench receiver_levels, as listed in the gain plan.

The npn sinks have since given way to thick-oxide NMOS sinks at about 7.8 mA a side at tt, biased from a diode-connected NMOS in the bias block (design note on the IF buffer sink junction).

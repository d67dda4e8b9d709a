# Crossed corners

The locked corners pair slow models with low supply and fast models with high supply and the cold end. The specification's ranges also allow the crossings, so each block's shortest testbench and the receiver's chain, trim and slowramp benches were run once at four of them, outside CI. benches/blocks/crossed.toml adds these corners to the block testbenches' configuration, and the locked corners stay as they are.

| Corner | Models (MOS, res and cap, HBT) | vcc | vddl | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss, wcs, wcs | 2.625 V | 1.32 V | -20 C |
| ff_hot_low | ff, bcs, bcs | 2.375 V | 1.08 V | 85 C |
| slow_passives | ff, wcs, bcs | 2.5 V | 1.2 V | 27 C |
| fast_passives | ss, bcs, wcs | 2.5 V | 1.2 V | 27 C |

Every figure below is from `signoff sim benches/blocks/crossed.toml BENCH --corner C --samples 0` with the LNA core extracted and the other blocks as schematics, on the circuits with ready's detector at 21.7 kohm.

## Blocks

| Block, testbench | Figure | ss_cold_high | ff_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|---|
| LNA, lna_band | gain at 61 GHz into the mixer | 20.5 dB | 19.6 dB | 22.9 dB | 17.2 dB |
| | spread over the five tones | 1.08 dB | 0.43 dB | 0.60 dB | 1.08 dB |
| mixer, mixer_levels | gain | 8.0 dB | 7.9 dB | 10.0 dB | 6.1 dB |
| | input 1 dB point | -2.7 dBm | -4.4 dBm | -3.7 dBm | -3.3 dBm |
| IF buffer, ifbuf_levels | gain | -1.9 dB | -1.8 dB | -1.6 dB | -2.1 dB |
| | output 1 dB point | 4.5 dBm | 4.0 dBm | 5.4 dBm | 3.1 dBm |
| all, currents | supply current of LNA, mixer and buffer | 30.9 mA | 30.4 mA | 32.9 mA | 28.4 mA |
| | quad and RF pair VCE at DC | 1.02, 0.63 V | 0.98, 0.63 V | 0.89, 0.60 V | 1.12, 0.64 V |
| | follower VCE at DC | 1.17 V | 0.98 V | 1.08 V | 1.08 V |
| | sink VCE and VBC at DC | 0.80, 0.19 V | 0.87, 0.00 V | 0.69, 0.23 V | 0.96, -0.02 V |
| bias, bias_startup | ready rises | 23.3 ns | 20.2 ns | 23.2 ns | 20.8 ns |
| bias, ready_trips | rising and falling trip | 2.273, 2.205 V | 1.928, 1.861 V | 2.159, 2.084 V | 2.075, 2.013 V |
| comparator, cmp_trips | offset, hysteresis | -0.40, 2.20 mV | -0.55, 2.44 mV | -0.20, 2.23 mV | -0.89, 2.39 mV |
| | decision, 5 mV up and down | 4.2, 4.4 ns | 4.0, 4.4 ns | 4.4, 4.3 ns | 3.8, 4.7 ns |

## Receiver

| Bench, row | ss_cold_high | ff_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|
| chain, conversion gain at 61 GHz | 26.4 dB | 25.6 dB | 31.0 dB | 21.2 dB |
| chain, supply power | 82.0 mW | 72.4 mW | 82.4 mW | 72.0 mW |
| chain, done and its margin before the tones | 73.6, 15.4 ns | 70.6, 18.4 ns | 73.6, 15.4 ns | 71.6, 17.4 ns |
| trim, code and tail error, late_vcc 0 and 1 | 1001, 0.58% | 0111, 0.39% | 0111, 1.11% | 1001, 1.57% |
| trim, untrimmed error | 1.91% | 1.29% | 0.67% | 2.76% |
| trim, iref headroom | 1.40 V | 1.33 V | 1.33 V | 1.38 V |
| slowramp, vcc during the search and tail error | 2.326 V, 0.50% | 2.025 V, 1.16% | 2.210 V, 0.68% | 2.123 V, 2.53% |

## What failed

No block stopped working and no row was missed at these crossings. The passives set the spread: slow resistors with fast HBTs give the most gain (31.0 dB), and fast resistors with slow HBTs the least (21.2 dB, 1.2 dB above the conversion-gain stretch row), because the loads and the tails both follow the resistors.

The first run of ready_trips gave no falling trip at ff_hot_low. The testbench swept vcc down to 1.9 V only, and at the fast, hot corner the detector trips lower (1.928 V rising, 1.861 V falling). The sweep now starts from 1.8 V. This was a limit of the testbench, not of the circuit. At that corner the search runs at 2.025 V in the slowramp bench and still trims to 1.16%.

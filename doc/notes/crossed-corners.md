# Crossed corners

The locked corners pair slow models with low supply and fast models with high supply and the cold end. The specification's ranges also allow the crossings, so each block's shortest testbench and the receiver's chain, trim and slowramp benches were run once at four of them, outside CI. benches/blocks/crossed.toml adds these corners to the block testbenches' configuration, and the locked corners stay as they are.

| Corner | Models (MOS, res and cap, HBT) | vcc | vddl | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss, wcs, wcs | 2.625 V | 1.32 V | -20 C |
| ff_hot_low | ff, bcs, bcs | 2.375 V | 1.08 V | 85 C |
| slow_passives | ff, wcs, bcs | 2.5 V | 1.2 V | 27 C |
| fast_passives | ss, bcs, wcs | 2.5 V | 1.2 V | 27 C |

Every figure below is from `signoff sim benches/blocks/crossed.toml BENCH --corner C --samples 0` with the LNA core extracted and the other blocks as schematics. The rows of the mixer, the IF buffer, currents, soa and the receiver come from the circuits with the IF buffer's NMOS sinks and the rebalanced mixer stack, the block testbenches at the code of the soa bench's search at each corner (1000, 0111, 1000 and 1001). The rows of the LNA, the bias block and the comparator come from the earlier circuits with ready's detector at 21.7 kohm and were not run again.

## Blocks

| Block, testbench | Figure | ss_cold_high | ff_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|---|
| LNA, lna_band | gain at 61 GHz into the mixer | 20.5 dB | 19.6 dB | 22.9 dB | 17.2 dB |
| | spread over the five tones | 1.08 dB | 0.43 dB | 0.60 dB | 1.08 dB |
| mixer, mixer_levels | gain | 8.0 dB | 8.0 dB | 10.0 dB | 6.2 dB |
| | input 1 dB point | -2.7 dBm | -3.7 dBm | -4.7 dBm | -3.1 dBm |
| IF buffer, ifbuf_levels | gain | -2.0 dB | -1.8 dB | -1.7 dB | -2.1 dB |
| | output 1 dB point | 4.9 dBm | beyond the sweep | 5.0 dBm | beyond the sweep |
| all, currents | supply current of LNA, mixer and buffer | 32.2 mA | 32.5 mA | 33.1 mA | 31.6 mA |
| | quad and RF pair VCE at DC | 0.78, 0.98 V | 0.76, 0.93 V | 0.65, 0.93 V | 0.90, 0.95 V |
| | quad and RF pair VBC at DC | +0.12, -0.03 V | +0.03, -0.10 V | +0.20, -0.06 V | -0.03, -0.05 V |
| | follower VCE at DC | 1.11 V | 0.93 V | 1.08 V | 0.99 V |
| | sink drain voltage at DC | 1.01 V | 1.01 V | 0.90 V | 1.09 V |
| all, soa | largest forward VBC at DC, LNA core, mixer and buffer | 0.122 V | 0.033 V | 0.198 V | -0.035 V |
| bias, bias_startup | ready rises | 23.3 ns | 20.2 ns | 23.2 ns | 20.8 ns |
| bias, ready_trips | rising and falling trip | 2.273, 2.205 V | 1.928, 1.861 V | 2.159, 2.084 V | 2.075, 2.013 V |
| comparator, cmp_trips | offset, hysteresis | -0.40, 2.20 mV | -0.55, 2.44 mV | -0.20, 2.23 mV | -0.89, 2.39 mV |
| | decision, 5 mV up and down | 4.2, 4.4 ns | 4.0, 4.4 ns | 4.4, 4.3 ns | 3.8, 4.7 ns |

## Receiver

| Bench, row | ss_cold_high | ff_hot_low | slow_passives | fast_passives |
|---|---|---|---|---|
| chain, conversion gain at 61 GHz | 26.2 dB | 25.6 dB | 30.9 dB | 21.2 dB |
| chain, supply power | 89.5 mW | 82.0 mW | 87.7 mW | 84.1 mW |
| chain, done and its margin before the tones | 75.6, 13.4 ns | 72.6, 16.4 ns | 76.6, 12.4 ns | 72.6, 16.4 ns |
| trim, code and tail error, late_vcc 0 and 1 | 1000, 1.35% | 0111, 0.34% | 1000, 0.93% | 1001, 0.76% |
| trim, untrimmed error | 1.35% | 1.60% | 0.92% | 1.99% |
| trim, iref headroom | 1.40 V | 1.33 V | 1.33 V | 1.38 V |
| slowramp, vcc during the search and tail error | 2.330 V, 0.25% | 2.036 V, 1.27% | 2.215 V, 0.74% | 2.128 V, 1.95% |

## What failed

No block stopped working and no row was missed at these crossings. The passives set the spread: slow resistors with fast HBTs give the most gain (30.9 dB), and fast resistors with slow HBTs the least (21.2 dB, 1.2 dB above the conversion-gain stretch row), because the loads and the tails both follow the resistors. The forward junction is closest to its 0.2 V at slow_passives (0.198 V on the quad), where the slow load resistors deepen the load drop and the fast HBTs raise the mixer current. The largest VBC at fast_passives is negative, since every junction of the signal path is reverse there.

The first run of ready_trips gave no falling trip at ff_hot_low. The testbench swept vcc down to 1.9 V only, and at the fast, hot corner the detector trips lower (1.928 V rising, 1.861 V falling). The sweep now starts from 1.8 V. This was a limit of the testbench, not of the circuit. At that corner the search runs at 2.025 V in the slowramp bench and still trims to 1.16%.

# Cloak

Cloak is a 60 GHz receive front end for a short-range WPAN radio on IHP SG13G2. A two-stage differential cascode LNA, a Gilbert-cell mixer and an emitter-follower buffer turn the 57 to 66 GHz band into a fixed 5 GHz IF, which drives 50 ohm per side. An npn13G2 current-mirror bias feeds every block from a 100 uA reference, and a 4-bit DAC trims the LNA tail current. At power-up a SystemVerilog successive-approximation search sets the trim code from a replica comparator. The design carries a published 0.25 um SiGe:C receiver (Design of an Integrated 60 GHz Transceiver Front-End in SiGe:C BiCMOS Technology, Chapters IV to VI) to SG13G2.

```
            bump+pad                                                  pad+bump
 RF 100R ──►[lna: lna_core + coils]──line──►[mixer]──►[ifbuf]──► 50R per side
 diff            │ tail1, rep                  ▲ LO (bump+pad, 100R diff)
                 ▼                             │
 iref ──►[bias + DAC]──►[comparator]──cmp──► trim_sar (host logic, vddl)
             │  └── ready ───────────────────►      │
             └──◄──────────── trim[3:0] ─────────────┘
```

The LNA is differential, so its signal current returns through the emitters' common node and not through the shared ground bond. Every bench puts 250 pH between chip ground and board ground. With that bond in place and with it shorted, the LNA's differential gain at 61 GHz is 23.716 dB both times at tt (bench ground, `signoff sim signoff/cloak.toml ground --corner tt`, schematic). The two halves are symmetric, so the figures agree to every printed digit, and they agree at every corner in the full run.

## Results of the first cut

Every figure below comes from the schematic (no block is drawn yet) in one full run of `signoff run signoff/cloak.toml` on this first cut, unless the text below the tables says otherwise. Corners are tt (2.5 V, 27 C), ss_hot (2.375 V, 85 C), ss_cold (2.375 V, -20 C) and ff_cold (2.625 V, -20 C). A row is met only where it holds at every corner that it names. Open rows stand in `signoff/pending` with their reasons.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| function_tt: conversion gain, 61 GHz, -40 dBm, with the search | at least 15 dB | 35.07 dB | (tt only) | met |
| conversion_gain | at least 15 dB | 35.07 dB | no value: the search ends too late | pending |
| conversion_gain_stretch | at least 20 dB | 35.07 dB | no value | stretch |
| gain_ripple (57, 59, 61, 63, 66 GHz) | at most 3 dB | 1.14 dB | no value: the search ends too late | pending |
| supply_power | at most 100 mW | 63.5 mW | (tt only) | met |
| input_match, S11 58 to 64 GHz | at most -7 dB | -11.2 dB | -13.4 / -12.2 / -9.4 dB | met |
| noise_figure, 61 GHz | at most 8 dB | 4.15 dB | 5.67 / 4.17 / 3.07 dB | met |
| stability_k_dm, 1 to 110 GHz | above 1 | 1198 | 1178 / 948 / 1459 | met |
| stability_delta_dm | below 1 | 0.778 | 0.784 / 0.788 / 0.767 | met |
| stability_k_cm | above 1 | 1.119 | 1.501 / 1.158 / 0.956 | pending (ff_cold) |
| stability_delta_cm | below 1 | 0.753 | 0.769 / 0.765 / 0.736 | met |
| tail_current, late_vcc 0 and 1 | at most 5% | 0.88% / 0.91% | ss_hot 0.46% / 0.51%, ff_cold late_vcc 1 0.88%, others no value | pending |
| tail_current_mismatch, 30 samples at tt | at most 5% | worst 4.45% of 20 | 10 samples give no value | pending |
| tail_error_untrimmed | reported | 0.91% | ss_hot 4.67%, ff_cold 2.31% (late_vcc 1) | stretch |
| tail_spread_untrimmed, 30 samples | reported | 0.32% to 4.56% over 20 | | stretch |
| model_agreement | at most 1.5 dB | | | pending: no model yet |
| input_p1db_stretch | at least -30 dBm | | | stretch, no model yet |
| logic_bench, logic_reset | 0 | | | pending: not built |
| logic_route, logic_slack_slow, logic_slack_fast | 0, 0 ns, 0 ns | | | pending: no flow yet |

The corners in the "other corners" column are given in the order ss_hot / ss_cold / ff_cold.

The project's own rows:

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| ground_bond_insensitive: gain change with the bond shorted | at most 0.5 dB | 0.000 dB | 0.000 dB | met |
| kick_decay: response after 2 ns over the first ns | at most 0.3 | 0.237 | worst 0.403 at ss_cold | pending (ss_cold) |
| kick_idle: movement before the first kick | at most 1 mV | 0.0002 mV | worst 0.0003 mV | met |
| device_limits: HBTs beyond vbe_max, vbc_max, vce_max | 0 | 0 (largest VCE 1.33 V) | 0 (largest VCE 1.47 V at ff_cold) | met |
| device_limits_hot: the same at each corner's process and supply and 85 C | 0 | 0 (largest VCE 1.29 V) | 0 / 0 / no value | pending |
| iref_headroom: vcc less the iref pin voltage | at least 0.4 V | 0.81 V | ss_hot 0.83 V, ss_cold and ff_cold no value (0.83 V in the ff_cold run with late_vcc 1) | pending |
| tail_current_cold_trim: trim at -20 C, run at 85 C | at most 5% | no value | ss_hot and ss_cold 2.36%, ff_cold no value | pending |
| tail_current_hot_trim: trim at 85 C, run at -20 C | at most 5% | no value | ss_hot and ss_cold 3.49%, ff_cold no value (its void run printed 13.1%) | pending |

The drift rows came from `signoff sim signoff/cloak.toml drift --corner C` runs, which force both ends of the temperature range at each corner's process and supply. The kick, soa and ground rows ran at every corner in the full run. The soa_hot and drift rows also ran at every corner in the CI run. Halving the chain bench's time step (`--at tstep=0.25p`) moved the conversion gain at tt from 35.0666 dB to 35.0667 dB.

Planted faults: the exchanged base and degeneration coils (tests/faults/coils_exchanged.patch) fail input_match as they must. The crossed comparator inputs (tests/faults/comparator_crossed.patch) cannot be judged while tail_current still fails without the fault, so that fault stands in the pending list.

## Run time

The whole of CI (`.ci/run` in a fresh clone with an empty HOME) took 22 minutes 0 seconds on 8 cores, of which the sign-off's spec check took 17 minutes and its faults 5. The longest single bench is ripple at about 8 minutes at tt, followed by chain at about 3.7 minutes (both timed with `signoff sim` at tt). The trim bench takes about 2.5 minutes a run, and its 30 mismatch samples are the largest share of the CPU time.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine, whose last line is the verdict. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, and the IHP SG13G2 PDK under PDK_ROOT.

Set-up:

```
python3 -m pip install -r requirements.txt
make rtl
```

The test command, which CI runs, builds everything and runs the tests and the sign-off:

```
make check
```

| Target | What it does |
|---|---|
| `make` | runs the whole receiver at tt with the search in the loop and prints its conversion gain and power (`CORNER=ss_cold` for another corner) |
| `make rtl` | compiles rtl/trim_sar.sv for ngspice's d_cosim |
| `make tables` | regenerates the npn13G2 gm/IC, fT and fmax tables in doc/devices from ngspice |
| `make test` | the Icarus testbench of the search and the Python tests |
| `make check` | rtl, test, and `signoff run` on each configuration in signoff/ |

## Where things are

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: lna_core, mixer, ifbuf, bias, comparator, and the included levels lna.sp, coil.sp and cloak_rx.sp |
| rtl/ | trim_sar.sv, the search |
| benches/ | fixture.sp (bumps, pads, bonds, loads, reference and logic buffers), the benches, and the shared power-up, search and operating-point includes |
| cloak/ | measurement code that turns bench output into figures |
| tests/ | Python tests, the Icarus testbench of the search, planted faults |
| tools/ | the device-table generator |
| doc/ | the design review table, device tables and notes on each design failure |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |

Not built yet: the drawn and extracted LNA core, the Python model, the linearity bench, the logic bench with its reset test and the OpenROAD flow, the datasheet. Each stands in `signoff/pending`.

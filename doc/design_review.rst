Design review
=============

The plan was reviewed before design work by reviews that had no part in it
and read only the requirements and the plan. Each finding below came with a
failing case, and the plan was fixed before the first cut. Cases 12 to 14
came from a second reading of the plan, and were each run on the first cut.
The last column names the bench or run that covers the case, or the part
that will bring it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Two single-tuned stages at 59 and 64 GHz need a loaded Q near 3.2 for
       1.5 dB of ripple, and the corners move the tank centres by 4 to 6%,
       which gives 2.6 to 3.6 dB before the LO and the first stage's fT/f
       slope.
     - serious
     - Three resonators (two stage loads and the line into the mixer)
       stagger-tuned from about 56 to 70 GHz at a loaded Q of 2 to 3,
       highest centre last.
     - ripple bench, row gain_ripple, at every corner. The datasheet's plot of
       gain against RF frequency comes with the datasheet.
   * - 2
     - One npn13G2 replica against a tail differs by 2 to 2.9% at one sigma,
       because every instance draws its own area, and a bipolar comparator
       pair adds 3.7 mV of offset. Most 30-sample draws then miss 5%.
     - serious
     - The comparator senses the real stage-1 tail resistor against iref
       through a replica of the same rppd units, with a MOS input pair of at
       least 35 um2 per device. Matched parts are separate instances.
     - trim bench, rows tail_current_mismatch and tail_spread_untrimmed
       (30 fixed-seed samples)
   * - 3
     - The search keeps the largest code with cmp at 0, so its residue runs 0
       to -1.5%. A 1 Mohm leak across iref takes 1.5 uA of the 100 uA and the
       trim copies it. Together about 6%.
     - serious
     - The replica is half an LSB high, the targets are 50 and 60 times the
       current measured into iref, and the fixture's leak is 100 Mohm.
     - trim bench at every corner, row tail_current, with the error taken
       against the metered pin current
   * - 4
     - With 150 ohm loads and 100 ohm emitter resistors a Gilbert cell gives
       -1.5 dB, and the gain budget sums to 14 dB against 15.
     - serious
     - Emitter resistors under 40 ohm into a common tail resistor and loads
       dropping 0.5 V.
     - chain bench, rows function_tt and conversion_gain. The mixer's own
       gain in the model bench comes with the model.
   * - 5
     - A 200 ns search ahead of tones at steps under 1 ps costs about 137
       CPU-minutes, and one ripple run exceeds the 30-minute bench limit.
     - serious
     - A 1 GHz search clock, tones from the start of one transient, one
       search for all five ripple tones, coarse steps in the trim bench.
     - the CI time and the run times of the longest benches in the README.
       Per-run times in the benches' own logs are not printed yet.
   * - 6
     - If the logic leaves reset while vcc ramps over 10 us, all four
       decisions fall on a dead comparator and the code holds at 0000 or 1111.
     - serious
     - The bias block raises ready once vcc and the bias chain are up. The
       search waits eight clocks of ready and restarts when it falls.
     - trim bench at late_vcc 1 at every corner (row tail_current). The logic
       bench that drops ready mid-search comes with the logic bench.
   * - 7
     - The stability rows see only the RF port and the LNA output, and the IF
       follower's base shows about -50 ohm at 61 GHz behind its pad, bump and
       load.
     - serious
     - A base stopper and an output network that keep the follower's input
       resistance positive to 110 GHz.
     - kick bench, rows kick_decay and kick_idle, at every corner
   * - 8
     - The beta helper's VCE reaches 1.58 to 1.82 V with its collector on vcc,
       against vce_max of 1.6 V.
     - serious
     - The helper's collector hangs below vcc.
     - soa bench, row device_limits, at every corner, and soa_hot, row
       device_limits_hot, at each corner's process and supply and 85 C
   * - 9
     - A tail transistor and 0.1 V of degeneration under a cascode leave both
       HBTs near VCB = 0 at 2.375 V and -20 C.
     - serious
     - Resistive tails under each stage's common node, with the pair as the
       bias mirror's output.
     - soa bench at ss_cold, chain and noise at ss_cold
   * - 10
     - A continuous-time comparator near its trip point sits between the
       bridge's thresholds and passes an unknown into the logic.
     - minor
     - Two flops on cmp inside the eight-clock wait, a few mV of hysteresis,
       one adc_bridge threshold.
     - the Icarus testbench of the search (tests/sar). The reset test that
       fails on any unknown comes with the logic bench.
   * - 11
     - A compression search that finds nothing would void the model row if
       both shared a bench.
     - minor
     - The stretch compression figure comes from its own bench, linearity.
     - comes with the model and the linearity bench
   * - 12
     - On a slow supply ramp the search can finish before vcc is up and hold
       a wrong code.
     - serious
     - ready trips between the lowest vcc at which trimming holds and
       2.375 V, with hysteresis. The first cut trips at 1.89 V at tt and
       2.01 V at ss_cold (schematic, slow vcc sweeps of the bias block
       that are not committed), but at ss_cold its falling trip lies above
       the rising one, and the lowest vcc at which the trim holds is not
       measured yet.
     - a trim run that holds vcc just above the trip until done, not built
       yet (pending as slow_ramp_trim)
   * - 13
     - A code trimmed at a cold power-up does not follow the LNA's
       density-dependent VBE offset when the chip warms.
     - serious
     - The bias line sits a PTAT step above the master base, made by two
       npn13G2 at about six times different current density, so the
       density offset follows temperature.
     - drift bench, rows tail_current_cold_trim and tail_current_hot_trim
       (trim at one end of -20 to 85 C, run at the other)
   * - 14
     - The iref pin sits within about 0.2 V of vcc, which an ideal bench
       source hides.
     - serious
     - The beta helper's emitter sits about 0.2 V below the master base, so
       the pin is at 1.69 V at tt and 1.83 V at ss_cold (schematic, trim
       bench at tt and bias operating point at ss_cold). The fixture feeds
       iref from a kit PMOS mirror on vcc.
     - trim bench, row iref_headroom, at every corner

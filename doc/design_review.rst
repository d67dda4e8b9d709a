Design review
=============

The plan was reviewed before design work by reviews that had no part in it
and read only the requirements and the plan. Each finding below came with a
failing case, and the plan was fixed before the first cut. Cases 12 to 14
came from a second reading of the plan, and were each run on the first cut.
The last column names the bench or run that covers the case.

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
       gain against RF frequency at each corner is in the datasheet.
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
     - chain bench, rows function_tt and conversion_gain; the model bench
       gives the mixer's own gain at every corner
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
     - trim bench at late_vcc 1 at every corner (row tail_current); the
       logic bench drops ready at every clock of a search (row logic_bench)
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
     - the logic bench drives cmp into the sampling edge (row logic_bench),
       and its reset test counts unknown outputs (row logic_reset)
   * - 11
     - A compression search that finds nothing would void the model row if
       both shared a bench.
     - minor
     - The stretch compression figure comes from its own bench, linearity.
     - linearity bench (stretch row input_p1db_stretch) and model bench
       (row model_agreement), apart, at every corner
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
     - slowramp bench, which holds vcc just above the trip until done, row
       slow_ramp_trim at every corner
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

Review of the first cut
-----------------------

The first cut was read again on its landed netlists, benches and waveforms
and on a whole CI run in a clean clone. Each case below was mended at its
cause. Figures come from the schematic unless they say that the LNA core
was extracted, and the runs named are `signoff sim` runs of the committed
benches, or the whole CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The search ended 3 ns before the tones at tt (done at 95.7 ns, tones
       at 99 ns) and after them at ss_hot and ss_cold, because the master
       loop settled slowly: the drop current of the beta helper followed
       the master base.
     - serious
     - Diode-connected master with no helper, the line on a copy of the
       master base, a faster comparator, no delay capacitor on ready. In
       the CI run done rises at 70.5 to 80.7 ns over the four corners
       (chain bench), and the tones start at 89 ns.
     - chain and ripple at every corner, rows search_margin and
       search_margin_ripple (at least 2 ns); done printed by chain, ripple,
       trim and slowramp
   * - 16
     - The power-up transient stopped with 'Timestep too small' in the vcc
       ramp at ff_cold and in 10 of 30 mismatch samples: a 2 ns ramp drove
       the stage-2 bases through the interstage capacitors while the line
       was still low, and the HBT self-heating model stalled.
     - serious
     - A 10 ns supply ramp, transients from uic, a sine clock through the
       kit buffer (no breakpoints at clock edges), reltol 5e-4 and xtrtol 7.
     - trim at every corner and both late_vcc, and the 30-sample trim run
       (30 of 30 samples ran)
   * - 17
     - The operating point of the whole IP rested on tt .nodeset hints and
       failed at 85 C with the tt and ff models.
     - serious
     - The hints are gone from every bench. The search over operating
       points starts each decision from the comparator state that the
       previous one left, held by a current into the preamp and released
       by a short transient.
     - match, noise, stability, ground, soa, soa_hot, drift and kick at
       every corner; ground with 30 samples (30 of 30 ran); lna_core's
       noise bench
   * - 18
     - ready's falling trip lay above its rising one at ss_cold, so it could
       chatter on a slow ramp.
     - serious
     - A detector that compares the diode stack's excess current with an
       eighth of the slave copy, and a sink switched in once tripped.
       Hysteresis 60 to 75 mV over the four corners with vcc swept at
       1 mV/ns, less for slower changes.
     - block testbench ready_trips at every corner; row slow_ramp_trim at
       every corner
   * - 19
     - Trimming could make the tail current worse: the worst of 20 samples
       ended at 4.45%, and the comparator kept bits that it should have
       cleared.
     - serious
     - The comparator decides within the search's wait. The trimmed error
       was broken into its device families (design note on trim mismatch):
       stage 2 against stage 1 through the HBTs' area draw (1.0% at one
       sigma) leads, the comparator offset (0.45%) and the replica (0.22%)
       follow. The leading term lies outside the sense chain, and with the
       worst sample at 3.33% in the CI run it was left as it is.
     - trim with 30 samples, row tail_current_mismatch;
       tools/trim_mismatch.py
   * - 20
     - The receiver compressed 4.4 dB at -30 dBm at tt while its gain sat 9
       to 15 dB above the stretch row.
     - serious
     - The gain plan (a design note): about 10 dB less LNA gain, more
       mixer and buffer current, with its own review below.
     - block testbench receiver_levels at every corner; chain; the
       linearity bench at every corner
   * - 21
     - The ground-bond figure was zero by symmetry.
     - minor
     - The ground row also runs in the 30-sample mismatch run, and the
       bench prints the gain shift of the same core driven on one side
       only as a reported figure.
     - ground bench, rows ground_bond_mismatch and
       ground_bond_single_ended
   * - 22
     - Figures in the design notes came from block testbenches that were
       not committed.
     - minor
     - The block testbenches are committed in benches/blocks with their
       own configuration, and first-cut figures that no committed deck can
       make again are marked as such.
     - benches/blocks/blocks.toml, run with `signoff sim`
   * - 23
     - Common-mode K was 0.956 near 100 GHz at ff_cold, kick_decay was 0.40
       at ss_cold and 0.36 at ss_hot, and the crossed-comparator fault could
       not be judged.
     - serious
     - The gain plan's lower-Q loads and stage-2 degeneration raise
       common-mode K. The kick tail came through the mixer RF pair's long
       base bias bars, now 1.2 um. With tail_current met, the crossed
       comparator drives the search to 0000.
     - stability and kick at every corner; [[fault]] comparator_crossed
   * - 24
     - The same CI took 22 minutes on one machine and 38 on another, and
       the drawn core adds DRC, LVS and extraction.
     - serious
     - Coarsest steps checked by halving once (trim 100 ps, kick 4 ps, the
       chain's pace), xtrtol 7, earlier tones and windows. The whole CI
       took 11 minutes 48 seconds on 8 cores, 79 CPU-minutes.
     - the CI time and each bench's CPU time in the README

Review of the gain plan
-----------------------

Case 20 changed the gain plan, which was reviewed before it was built by a
review that read only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - With the mixer at 5.2 mA the IF follower's VCE reaches 1.47 to 1.50 V
       at DC at tt and 1.68 to 1.71 V at the receiver's 1 dB point, against
       vce_max of 1.6 V.
     - serious
     - The followers' collectors share a 23 ohm rppd to vcc, bypassed by
       MIM. VCE at DC is 1.06 to 1.16 V and at most 1.39 V at the 1 dB
       point (extracted LNA core).
     - soa at every corner; block testbenches currents and
       receiver_levels
   * - 26
     - At ss_cold the conducting quad transistor keeps 0.21 to 0.41 V of VCE
       at the 1 dB point, below the model's valid range.
     - serious
     - The LO bias divider moves from 0.80 to 0.70 of vcc, so the quad's
       base-collector junction is 0.05 V reverse at DC at ss_cold. Quad
       and RF pair keep 0.38 and 0.39 V at the 1 dB point, at the edge of
       the range, and the plan states that margin.
     - block testbenches currents, mixer_levels and receiver_levels at
       ss_cold
   * - 27
     - kick_decay rises to 0.45 at tt and 0.69 at ss_cold with all four
       changes.
     - serious
     - The late tail came through the mixer RF pair's 3.6 um base bias
       bars. At 1.2 um, kick_decay was 0.12 to 0.17 over the four corners
       (extracted LNA core). With the changed bias block merged, the kick
       on lnab left 0.304 at ff_cold, and shorter LNA base-string units
       bring it to 0.19 to 0.25 in the CI run.
     - kick bench at every corner; block testbench kick_tail
   * - 28
     - The blocks' compression points added as powers give -29.0 dBm at
       ff_cold, 1.0 dB of margin and not 2.2.
     - minor
     - The plan carries the 0.9 dB that the built blocks give (-29.1 dBm
       at ff_cold).
     - block testbenches receiver_levels, mixer_levels and ifbuf_levels
       at ff_cold; the linearity bench at every corner
   * - 29
     - The buffer sink's headroom at ss_cold is not budgeted: VCE 0.50 to
       0.61 V at DC with its base-collector junction forward.
     - minor
     - An ss_cold column in the plan. The sink keeps 0.57 V at DC and
       0.38 V at the 1 dB point, with its base-collector junction 0.42 V
       forward at DC. Its collector-base voltage is set by vbb against
       the follower's emitter, so only a lower vbb from the bias block
       would mend it. Not mended: it fails no row.
     - block testbenches currents and receiver_levels at ss_cold; soa

Review of the changed bias block
--------------------------------

Case 15 changed the bias block (no beta helper, a diode-connected master,
the line on a copy of the master base, a new ready detector). This review
read only the specification and the changed plan, and it came after the
first cut of the change had been built and run, not before it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - ready's rising trip lay 54 mV below the 2.375 V supply at ss_cold,
       and mismatch moves it by tens of mV, so in some chips ready would
       never rise. In 10 samples at ss_cold it reached 2.367 V (sigma
       27.6 mV).
     - serious
     - The detector's resistor goes from 24 to 21.7 kohm. The rising trip
       is now 2.271 V at ss_cold, and in the same 10 samples at most
       2.313 V (sigma 20.5 mV).
     - `signoff sim benches/blocks/blocks.toml ready_trips --corner
       ss_cold --samples 10` (outside CI); row slow_ramp_trim at every
       corner
   * - 31
     - The tones start at a fixed time, and a late ready in one mismatch
       sample at ss_cold would push done past them.
     - serious
     - Rows search_margin and search_margin_ripple hold at least 2 ns at
       every corner, and the 30-sample trim run at tt spreads done by
       3 ns. The lower trip of case 30 brings ready earlier.
     - chain and ripple at every corner. Not run: a mismatch run of the
       chain at ss_cold.
   * - 32
     - The slave's collector sits a PMOS VSG below vcc, and at ff, 85 C and
       2.625 V its VCE may pass 1.6 V.
     - serious
     - None needed: the largest VCE of any HBT at ff_cold and 85 C is
       1.567 V.
     - soa_hot at every corner, row device_limits_hot
   * - 33
     - At code 1111 the PMOS that pushes current into the line resistor
       keeps about 0.21 V at ss_cold and may leave saturation, compressing
       the upper codes.
     - minor
     - None needed. At ss_cold the LNA's supply current steps by 0.152 to
       0.156 mA from code 1011 to each code up to 1111, so the top codes
       keep their step.
     - `signoff sim benches/blocks/blocks.toml currents --corner ss_cold
       --at code=11,12,13,14,15` (schematic)
   * - 34
     - The plan gave the detector's copy current as about iref, which does
       not agree with its trip voltage.
     - minor
     - A figure of the plan, not of the circuit. The design note on the
       ready detector gives the trip as two VBE plus the copy times the
       resistor.
     - block testbench ready_trips
   * - 35
     - The slave's base current is 0.10 to 0.19% of iref, not 0.03%, and
       trim does not remove it.
     - minor
     - It is inside the tail error that the trim bench measures against
       the metered pin current.
     - trim at every corner, row tail_current
   * - 36
     - The loop from the slave through vp, the line PMOS and Qa back to the
       slave's emitter is a feedback loop whose stability is not shown.
     - minor
     - The loop is negative. The bias line settles without ringing after
       the power-up and after a kick.
     - block testbench bias_startup at tt; kick at every corner, where
       lnab's decay ratio stays under 0.09
   * - 37
     - The source of vddl and the swing at the ready inverter's gate are
       not given.
     - minor
     - vddl is a pin of the IP, the host logic's supply. n3 is pulled up to
       vddl, so the low-voltage inverter never sees vcc.
     - trim and chain, where ready drives the search

Findings of the model, logic and trace runs
-------------------------------------------

These cases were not found by a review. They came from the logic bench, the
trace testbenches of the two trim searches and the block testbench of the
IF buffer's currents, and are kept here with their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 38
     - ready falls within two clocks of the last decision. It reaches the
       search through two flops, so done can rise for one clock before the
       search returns to reset.
     - minor
     - None in the logic, because ready is asynchronous and any
       synchroniser leaves such a window. The datasheet states that done
       and the code are valid only while ready is high.
     - logic bench, ready dropped at each of clocks 0 to 59 of a search
       (row logic_bench)
   * - 39
     - Within about 2.5 mV of a trip, the comparator flips 7 to 9 ns after
       the code step, after the logic has sampled it, so the search keeps
       the previous decision and can end one LSB from the static answer (6
       of 30 mismatch samples at tt, and ss_hot).
     - minor
     - None. The error is one LSB (1.5% of tail current) at most, and the
       tail error rows are judged on the transient search. The small-signal
       benches can sit one LSB away from it in those samples.
     - trim bench, rows tail_current and tail_current_mismatch; block
       testbenches search_trace and opsearch_trace (design note on the trim
       code of the search over operating points)
   * - 40
     - The IF buffer's sink has its base-collector junction 0.43 V forward at
       DC at ss_cold, because the mixer's load drop, two VBE and the emitter
       drop add up to more than vcc there.
     - minor
     - Mended by case 48: the sinks are thick-oxide NMOS. With the npn
       sink and no emitter resistor the junction stayed 0.21 V forward
       (block testbench sink_floor, since removed with the npn sink).
     - block testbench currents at every corner; soa bench, row
       forward_junction

Review of the work beyond the specification
-------------------------------------------

The plan for the margins that the rows do not see, standby and the low-gain
mode was reviewed before design by one review that had no part in it and
read the specification, the plan, the netlists as built and the datasheet,
by hand calculation with no simulation. Cases 41 to 43 belong to standby and
are built with it. Case 44 belongs to the low-gain mode, which is not built
yet, and its test comes with that mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 41
     - In standby the LNA's cascode divider (374 uA), the mixer's LO bias
       divider (408 uA) and the ready detector's sense path (about 147 uA)
       still hang across vcc, and iref keeps the slave mirroring about
       120 uA: 0.93 mA at tt against 10 uA.
     - serious
     - Thick-oxide switches in series with both dividers and the
       detector's sense resistor, and the slave's emitter opened in
       standby. The cascode divider is in the drawn core, so its layout
       and LVS change.
     - standby bench at every corner, rows standby_current,
       standby_current_hot and standby_current_no_vddl (at most 10 uA), and
       the wake bench's standby_current_after_use (datasheet, Standby)
   * - 42
     - With the bias off, ready is low through standby and for several ns
       after enable rises, so the first clock after a wake loads 1000,
       clears done and starts a whole search (about 75 ns at ss_cold).
     - serious
     - trim_sar holds the code and done through standby, and on a wake
       with done high ignores ready until it has been high for two
       clocks. A search cut off by standby restarts from reset.
     - logic bench with standby from every clock of a search and after
       done (row logic_bench); wake bench at every corner, rows wake_gain,
       wake_done_held and wake_code_held (datasheet, Standby)
   * - 43
     - In standby the mixer loads pull the follower bases to vcc, so the
       IF sinks see about 2.3 V at ff_cold, and the LNA pairs 1.9 to
       2.2 V under the cascode divider with their bases on undriven lines,
       against vce_max of 1.6 V.
     - serious
     - lnab, vbm and vbb are clamped to ground in standby by thick-oxide
       NMOS, so every base sees its emitter through a resistor. A device
       that carries no current is held to vbc_max.
     - standby bench at every corner and at 85 C, rows
       device_limits_standby and device_limits_standby_hot, with every
       device current saved so that one carrying under 1 uA is held to
       vbc_max
   * - 44
     - Steering after stage 2 leaves both stages' drive as it is, so the
       LNA's own point (-19.6 dBm at ff_cold) stays, and the low-gain
       mode compresses at -22.1 to -20.8 dBm at ff_cold against -20 dBm.
     - serious
     - Steer at stage 1's cascode, 12 dB nominal, so that stage 2 sees
       the cut too. Stage 1's own compression is measured at ff_cold and
       ss_cold before the mode is built.
     - stage-1 compression at ff_cold and ss_cold; the low-gain
       compression row (model) at every corner. Not built yet (low-gain
       mode).
   * - 45
     - A PMOS bleed that brings the IF sink from 0.43 V to 0.2 V forward at
       ss_cold takes 0.84 mA a side, about 0.14 pF a side, and the mixer's
       gain at ss_hot falls from 6.8 to about 2.9 dB.
     - serious
     - No bleed. The IF sinks are thick-oxide NMOS, and the mixer's stack
       is rebalanced (case 48).
     - soa at every corner (row forward_junction); the mixer's gain at
       every corner in the model bench, 6.9 dB at ss_hot (design note on
       the mixer stack)

Review of the netlists, layout and runs
---------------------------------------

With every row met, the netlists, the layout script and runs of the whole
receiver were read for faults that no row sees. Figures come from the
schematic with the LNA core extracted unless a case says otherwise, and each
names its run or the design note that does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - In a fresh clone `make` ended with "Error 1" and nothing else: the
       chain bench needs the drawn core, the target did not build it, and a
       grep hid signoff's message.
     - minor
     - `make` builds the logic and the layout first, and prints signoff's
       whole log when the chain gives no gain. The README's set-up is the
       install line and `make`.
     - `make` in a fresh clone of 8631d89 after the install line alone:
       26.28 dB and 85.9 mW at tt
   * - 47
     - The five stage-1 tail units hung from one Metal3 track whose only
       port carried both the coils' 5 mA and the comparator's sense. Their
       tops sat 0 to 33 mV below the port, so the trimmed tail ran about
       5.5% low, and the stubs of every unit and of the replica added
       about 4% more (hand calculation from the drawn widths). The
       sign-off extracts capacitance only, so no row saw it.
     - serious
     - Force at the array's centroid on wide plates, five equal rppd taps
       from the units' tops to a new port sense1 that the comparator reads,
       and a star for the returns of both tails and the replica. The
       layout script solves the drawn wiring as a resistor network at the
       kit's typical sheet and via resistances (design note on tail
       sensing).
     - wiring bench of signoff/lna_core.toml, rows tail1_sense_wiring,
       tail2_port_wiring and replica_port_wiring (at most 0.3%): 0.089,
       0.222 and 0.157%; tests/test_wiring.py on a strap of known squares
   * - 48
     - At DC, from terminal voltages, the mixer's RF pair had its
       base-collector junction 0.49 V forward at ss_cold (0.27 V at tt) and
       the IF sinks 0.43 V. The soa bench read the model's internal
       junction voltages and bounded only a reverse VBC, so neither counted.
     - serious
     - IF sinks of thick-oxide NMOS biased from a diode-connected copy. The
       LO bias at 0.78 of vcc, the RF pair's bases 0.13 V lower through a
       level shift on vbm, and a tail resistor of half the resistance. The
       device limits are taken at the terminals.
     - soa at every corner, row forward_junction (at most 0.2 V): 0.079 to
       0.160 V, on the quad (design note on the mixer stack); rows
       device_limits and device_limits_hot; block testbench currents
   * - 49
     - With the LO at 56 GHz the receiver converts 51 GHz only 1.8 dB below
       61 GHz at tt, because the LNA's low-Q loads pass 47 to 56 GHz. The
       mixer folds the image band's noise into the IF, which the model's
       noise figure left out.
     - serious
     - No change to the circuit: rejection of a useful size needs the
       image-reject mode of later work. The ripple bench runs the images of
       57, 61 and 66 GHz, the model gives the single-sideband noise figure
       beside the signal-band one, and the datasheet states that the image
       band must be filtered ahead of the IP.
     - ripple at every corner, row image_rejection (no limit): -1.89 to
       0.72 dB in the worst of the three in the README's CI run (datasheet,
       Image response); the model bench's nf_ssb_db at every corner;
       tests/test_model.py (an image at the signal's gain adds 3 dB)
   * - 50
     - The match bench stopped at the row's 58 to 64 GHz, and its largest
       value lies at 58 GHz, so S11 at 57 and 65 to 66 GHz was never
       printed.
     - minor
     - The match bench sweeps 57 to 66 GHz at 1 GHz. s11_max_db stays the
       largest value over 58 to 64 GHz.
     - match at every corner, row input_match_band (no limit): -9.81 dB at
       ff_cold (design note on the match bench over the band)
   * - 51
     - With the redrawn core the model bench gave no value at tt: a note on
       ngspice's stderr landed inside a line that stdout still held in its
       buffer, and the parser stopped.
     - minor
     - ngspice's stderr has a file of its own in every deck of the model
       and linearity benches.
     - model at every corner, rows model_agreement and model_tail_current
   * - 52
     - The model's chain and level decks start their transients from the
       operating point, and one or two of the eight runs stopped on their
       first step, moved by small changes anywhere in the IP.
     - minor
     - abstol of 100 pA for every bench (design note on transients that
       stop on their first step).
     - model and linearity at every corner

Review of the standby plan
--------------------------

The standby circuits (the level shifter, the switch on each path across vcc,
the clamps and the logic's part) were reviewed before design by one review
that had no part in them and read only the specification and the changed
plan, by hand calculation with no simulation. Each finding was fixed or
covered by a run before the design was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 53
     - With vddl absent neither pull-down of the level shifter conducts, so
       the latch keeps whatever state it reached as vcc ramped, and an IP
       left enabled draws its whole current with its code undriven.
     - serious
     - An always-on PMOS on the latch's standby side, twice the latch PMOS,
       so that the IP starts in standby without vddl (design note on the
       level shifter without vddl).
     - standby bench's third transient with vddl at 0 V, row
       standby_current_no_vddl at every corner
   * - 54
     - The analog blocks follow the enable pin at once and the search two
       flops later, so a decision taken within two clocks of enable falling
       can use the comparator's standby output and keep a wrong code
       through every later wake.
     - serious
     - The bias block follows trim_sar's registered bias_enable, which
       falls a clock after the synchronised enable, and arming ends with
       the synchronised enable, so the last decision uses a sample taken
       before the comparator turns off.
     - logic bench, standby from every clock of a search with the
       comparator going high 1 ns after bias_enable falls (row
       logic_bench; design note on the last clocks of a search)
   * - 55
     - The ready detector's comparison node floats in standby, and a gate
       left between the rails could draw tens of uA.
     - serious
     - nr and nx are clamped to ground in standby. The standby current is
       also taken after a standby entered from use, not only after a
       supply ramp.
     - row standby_current_after_use (wake bench) at every corner
   * - 56
     - The level shifter's pull-downs see only vddl, 1.08 V at ss, against
       PMOS that see all of vcc, so with equal sizes the latch never
       flips.
     - minor
     - The pull-downs have about 80 times the W/L of the cross-coupled
       PMOS and 40 times that of the keeper.
     - wake bench at ss_cold and ss_hot, where vddl is 1.08 V
   * - 57
     - The slave xqs has its base held by iref and its emitter floating in
       standby, about 1.9 V across it at 2.625 V, outside a rule that only
       excuses devices whose base is tied to the emitter.
     - minor
     - A device that carries under 1 uA and whose base is held is judged
       on its VCE against vbc_max, whatever holds its base.
     - rows device_limits_standby and device_limits_standby_hot
   * - 58
     - Device limits are never checked while the IP goes into standby or
       wakes, when pairs can conduct with the node above them still near
       vcc.
     - minor
     - Two pairs of standby lines, so that the currents stop before the
       dividers open. The wake itself is not mended: every stack turned on
       with vcc already up leaves one device near vcc while its current
       pulls the node above it down (design note on the order of the
       standby switches).
     - wake bench at every corner, row device_limits_wake, which stands
       in the pending list with its figures
   * - 59
     - A wake bench that runs the tones from power-up to 300 ns after the
       wake needs about 0.8 ps steps throughout, some 40 minutes of CI.
     - minor
     - The tones run in 1 ns bursts of whole periods, with the receiver
       quiet between them, and the final value is taken in the same run.
     - wake bench run time (README, Run time)

Findings of the standby runs
----------------------------

These cases came from the standby and wake benches and the logic bench
while standby was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 60
     - With their sinks off, the IF followers kept charging their 10 pF
       output capacitors through their own VBE, a current that dies away
       only as 1/t, about 17 uA a side 30 ns into standby.
     - serious
     - A thick-oxide PMOS pull-up on each follower emitter in standby
       (design note on the IF followers in standby).
     - row standby_current at every corner
   * - 61
     - Standby on the last clocks of a search either wiped a code finished
       meanwhile or left a decision flag to act on the restarted search.
     - serious
     - The bias stays off until ready has fallen, so every wake restarts
       through ready, and a code finished while asleep is held (design
       note on the last clocks of a search).
     - logic bench, standby from every clock, done's falls counted
   * - 62
     - Every version of the logic that let enable into the restart gate
       lost the slow corner's setup slack, by up to 0.21 ns.
     - minor
     - Standby reaches the search only through arming and through ready,
       the standby logic reads ready through a flop of its own, and the
       core is placed at 45 % utilization (design note on setup slack with
       standby).
     - flow bench, rows logic_slack_slow and logic_slack_fast

Findings of the power-up runs
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 63
     - With iref's 0.5 pF to chip ground instead of vcc, ready rose before
       the tails settled, and one tt mismatch sample trimmed stage 2 5.33%
       low.
     - serious
     - The datasheet names the iref and power-up conditions of the trim.
     - runs outside CI

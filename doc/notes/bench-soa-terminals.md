# Device limits at the terminals

The soa and soa_hot benches count every HBT beyond the model's vbe_max (1.6 V), vbc_max (5.1 V) and vce_max (1.6 V), and soa gives the largest base-collector voltage of any HBT in the LNA core, the mixer and the IF buffer, which the row forward_junction holds to 0.2 V at every corner.

## What failed

The benches read each device's vbe and vbc from ngspice's `show q : vbe vbc`. Those are the VBIC model's internal junction voltages, behind its emitter and collector resistances, and they differ from the voltages at the device's terminals by the drops across them. At ss_cold the mixer's RF pair showed 0.63 V of internal VBC against 0.49 V at its terminals. `show` also cuts device names to 21 characters, so the two halves of a pair in the LNA core came out under one name and one of them was dropped. Both benches counted only the magnitude of each voltage against its limit, so a forward base-collector junction, which vbc_max does not bound, was never seen. The mixer's RF pair (0.49 V forward at DC at ss_cold) and the IF buffer's sinks (0.43 V) passed device_limits for that reason.

## Fix

After the operating point the decks write ngspice's expanded listing (`listing e`) and every node voltage (`print all`) into the run folder. The post (cloak/post.py, bench_soa) takes each bipolar device's collector, base and emitter node from the listing and their voltages from the operating point, and counts the devices beyond any limit as before. It also gives vbc_forward_max_v, the largest VBC among the devices under xdut.xlna, xdut.xmixer and xdut.xifbuf, and names that device and the one with the largest VCE in its log. tests/test_measure.py holds the parser to a hand-written listing and node file in tests/cases/soa.

On the circuits before the IF sinks and the mixer stack were changed, the new bench gives vbc_forward_max_v of 0.269, 0.310, 0.491 and 0.217 V at tt, ss_hot, ss_cold and ff_cold, each on the mixer's RF pair, and still no device beyond a limit (`signoff sim signoff/cloak.toml soa soa_hot --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, schematic, LNA core extracted). The figures after the mend are in the design notes on the mixer stack and on the IF buffer sink junction.

At 85 C with the fast models the bias block's slave xqs has 1.570 V from collector to emitter at its terminals (soa_hot at ff_cold), the largest VCE of any device, 30 mV under vce_max. It was left as it is.

Where every junction of the signal path is reverse the figure is negative (soa_hot at ff_cold gives -0.011 V), so the soa bench lists it in as_printed. The expanded listing is about 2 MB a run and stays in the run folder. One soa run at ss_cold took 15 s of CPU, against 13 s with `show`, and at tt soa takes 19 s and soa_hot 20 s (`signoff sim signoff/cloak.toml soa --corner tt --samples 0 -j 1`, timed with the shell).

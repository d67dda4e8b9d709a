# Bias: master leg and start-up time

The master npn13G2 (xqm, Nx=1) is diode-connected on the pin, with its emitter on the replica resistor in lna_core. The whole pin current crosses the replica, apart from the slave's base current (about 0.03% of iref), so rep is iref times the replica resistance as soon as the pin node has settled. The slave (xqs) mirrors the master into the PMOS diode vp, and xqc sits on the slave's emitter at the slave's current density, so vmc is a copy of the master base that carries the line transistor's 100 uA without loading the pin. A ratio error in the PMOS mirror moves vmc only by VT times its logarithm.

## What failed in the first cut

The first cut drove the master base (vm) from a beta helper on the pin, through a 5 kohm drop resistor (xrdrop) that kept the pin low enough for a PMOS source. The drop current was the line transistor's emitter current less a resistive sink, and the line current comes from the slave, whose base is vm. The drop current therefore followed vm and closed a positive loop of gain about 0.65 around vm. The mirrors on vp were slewed by 28 uA into about 88 um2 of gate, so during power-up the drop collapsed, the pin rose to about 2.0 V, and the master then had to pull it back down with little excess current.

- In the first cut's chain run at tt, done rose at 95.7 ns against tones at 99 ns, and supply power stayed near 80 mW from 10 to 40 ns.
- A 150 fF capacitor held ready low for another 25 ns.
- At ss_hot and ss_cold the search ended after the tones (first-cut CI run).

These figures come from the first cut and from block decks that were never committed, and no committed deck can make them again.

## Fix

- The master is diode-connected and the helper, the drop resistor and its 2.4 pF are gone. There is no loop left around the master other than the diode itself.
- The line transistor Qa now sits on vmc, the copy of the master base, instead of on the master base.
- The PMOS on vp run at L = 0.5 um, which cuts the gate on vp by about four.
- The comparator's bias reference went from about 10 uA into L = 2 um mirrors to about 40 uA into L = 1 um. Its slow tail moved the pair's gates and, through the 3.5 kohm replica, rep.
- ready lost its delay capacitor (see "Bias: ready detector").

The remaining start-up time is set by the bench's 0.5 pF from the pin to vcc. Over the 10 ns supply ramp it feeds about 125 uA into the pin, which the master carries on top of iref, and after the ramp the pin node settles with a time constant of about 2.5 ns (0.6 pF against the 3.5 kohm replica). The detector's copy of the slave current follows the same overshoot, so ready waits for it to decay. At ss_cold, where the detector trips closest to the supply, ready rose at 34.2 ns with 24 kohm in the detector. With 21.7 kohm (design note on the ready detector) it trips earlier, and the chain bench at ss_cold gives done at 80.6 ns (`signoff sim signoff/cloak.toml chain --corner ss_cold --samples 0`), 8.4 ns ahead of the tones.

| Figure (tt, code 1000) | Value |
|---|---|
| rep, largest excess over its final value (during the ramp) | +197% |
| rep at 20 ns / 25 ns / 30 ns, against its value at 60 ns | +2.41% / +0.22% / +0.05% |
| stage-1 tail at 25 ns / 30 ns, against its value at 60 ns | -0.12% / -0.07% |
| ready rises | 23.1 ns |

From the block testbench benches/blocks/bias_startup.sp (`signoff sim benches/blocks/blocks.toml bias_startup --corner tt`, schematic). The times of done at every corner are in the note "Bias: power-up in ngspice".

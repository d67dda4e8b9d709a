# Comparator: hysteresis and decision time

The comparator is a thin-oxide PMOS preamp (sg13_lv_pmos, W=40u, L=1u, 40 um2 per device, 96 uA tail from vcc) with rppd loads, a mirror-loaded second stage, a common-source stage into an rppd load on vddl and three inverters. Hysteresis comes from about 0.5 uA that two hv PMOS switches steer into the preamp output that holds the present decision.

## First sizing

The first cut took about 1 uA from one side of its NMOS mirror load through switched hv NMOS devices. In search_tt.sp (uncommitted block testbench, tt, stand-in LNA) cmp stayed at 1 for 9 ns with the tail 20 mV below rep, and the search cleared trim2 at code 0100, ending on 0011 with a tail error of -8.9%. A slow triangle on the tail input gave trips at +6.3 mV and -9.3 mV, so the hysteresis was 15.5 mV, three LSBs of tail drop. The high-gain mirror stage moved its output by a large step when the switched current changed, and the same stage made the decision slow.

## Fix

- Low-gain preamp (about 4) with resistive loads, so the steered current sets a small, predictable hysteresis (input-referred, current over preamp gm).
- Gain after the preamp comes from a mirror stage and a common-source stage, each with a small output node, so a 1 mV overdrive reaches the logic threshold in about 4 ns.
- The vddl load (xrload) is sized so that the inverter threshold sits at the balanced output, which removes the systematic offset.
- The input RC is 1 kohm and 74 fF, because the pair's own gate capacitance already doubles the filter capacitance.

| Figure (tt) | Value | Deck |
|---|---|---|
| rising trip | rep + 1.05 mV | cmp_dc.sp |
| falling trip | rep - 1.05 mV | cmp_dc.sp |
| systematic offset | 0.00 mV | cmp_dc.sp |
| decision, 2 mV step across the rising trip | 3.98 ns | cmp_step.sp |
| decision, 2 mV step across the falling trip | 3.93 ns | cmp_step.sp |
| supply current | 152 uA from vcc, 45 to 90 uA from vddl | cmp_op.sp |

The decks are block testbenches that are not committed. The step starts 1 mV on the far side of the trip and ends 1 mV beyond it, and the delay includes the input RC.

A bistable load (diode plus cross-coupled NMOS) was tried as well. It made 2 to 4 mV of hysteresis but took 8 to 12 ns to flip with 1 mV of overdrive, because the starved side regenerates slowly.

# Bias: iref pin voltage and the beta helper

The master npn13G2 (Nx=1) carries iref with its emitter on the replica resistor, so its base sits at about 1.14 V at tt and 1.20 V at ss_cold. The helper that drives this base sets the pin voltage, and the pin must stay at or below about 1.95 V at ss_cold to leave 0.4 V for a PMOS source on vcc.

## First sizing

We first used a thick-oxide NMOS follower (sg13_hv_nmos, W=40u, L=1u) as the helper, expecting one VGS of about 0.7 V. Its body sits on gnd while its source is at the master base, and the body effect raised VGS to 0.98 V. The pin reached 2.08 V at tt (bias_op.sp, an uncommitted block testbench), and the bench's hv PMOS mirror delivered only 90 uA.

## Fix

The helper is now an npn13G2 whose emitter sits about 0.22 V below the master base, across a 5 kohm rppd (xrdrop) that carries the difference between the line current and the master-base sink. A 216 fF cmim across the resistor keeps the loop's second pole high. The helper collector hangs on vcch (1 kohm below vcc), which keeps its VCE under 1.6 V at 2.625 V.

| Corner | Pin voltage | Pin current from the hv PMOS mirror |
|---|---|---|
| tt | 1.69 V | 99.7 uA |
| ss_cold | 1.84 V | 99.2 uA |
| ff_cold | 1.80 V | 99.8 uA |

Figures are from bias_op.sp, bias_op_ss_cold.sp and bias_op_ff_cold.sp (operating point, code 1000).

# LNA noise bench: operating point with the standby latch

The LNA noise bench of signoff/lna_core.toml (benches/lna_noise.sp) holds the LNA core with the receiver's bias block and comparator, and takes its trim code from the shared search over operating points. Once the bias block carried the standby level shifter, a latch of two cross-coupled PMOS, the run at ss_hot gave no figure: at three of the search's trial codes gmin stepping, source stepping and the transient operating point all failed ("Transient op failed, timestep too small", `signoff run signoff/lna_core.toml` in the CI run of 6ad2f95). tt, ss_cold and ff_cold were unaffected.

## Cause

The latch has two stable states and a third point between them. That configuration's tighter reltol (1e-4) and the default abstol left gmin stepping between the states at ss_hot. The receiver's own configuration, with reltol of 5e-4 and abstol of 100 pA, found its operating points at every corner.

## Fix

The deck gives .nodeset hints that start the latch enabled, as enable holds it, and the delay node of the standby lines at ground. `signoff sim signoff/lna_core.toml noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4` then gives 4.453, 6.084, 4.413 and 3.293 dB, the figures from before the standby circuits (extracted LNA core). Raising that configuration's abstol to 100 pA alone did not end the failure at ss_hot.

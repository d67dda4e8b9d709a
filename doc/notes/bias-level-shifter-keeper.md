# Level shifter without vddl

The standby level shifter in the bias block is a latch of two thick-oxide NMOS pull-downs, driven by enable and its complement from a vddl inverter, and two cross-coupled thick-oxide PMOS on vcc. With vddl absent neither pull-down conducts. The latch then keeps whatever state it reached as vcc ramped, and if that is the enabled state the IP draws its full current while the logic is off and the trim code is not driven. An always-on PMOS on the latch's standby side was added for that case.

In the first cut that keeper was w=0.3u l=20u. The standby bench's third transient (vddl held at 0 V, vcc ramped) showed the latch settling enabled as vcc rose: 47.5 mA at 15 ns, 1.8 mA at 30 ns, 26 uA at 50 ns and 3.6 uA at 69 ns, still falling. The keeper was too weak to win the cross-coupled pair's race during the ramp and then needed tens of ns to flip it.

## Fix

The keeper is w=1u l=2u, twice the latch PMOS (w=0.5u l=2u), so that it sets the latch as vcc ramps. Enabled, it draws about 25 uA through the enable pull-down, against 86 mW of supply power. The pull-downs keep about 40 times the keeper's W/L, so the latch still flips at ss with vddl at 1.08 V. The same transient gives 0.085 uA over 60 to 70 ns at tt (`signoff sim signoff/cloak.toml standby --corner tt --samples 0 -j 1`, schematic, LNA core extracted). The current up to 12 ns is the supply ramp charging the decoupling.

# Kick bench: what counts as a response

The kick bench takes, for each pulse and each probe, the largest deviation in the first nanosecond after the pulse and in the last nanosecond of its 3 ns slot, and reports the largest ratio of the two.

## First cut

The first bench kicked signal nodes with 0.5 mA for 20 ps and counted every probe that moved by 0.1 mV or more. At tt it reported a ratio of 1.08 (`signoff sim signoff/cloak.toml kick --corner tt`). Every ratio above 0.2 came from a probe that had moved by well under a millivolt: the IF output after the mixer common-mode kick (0.16 mV, then 0.17 mV), the IF common mode (0.36 mV, then 0.16 mV) and the supply after the stage-1 kick (0.10 mV, then 0.05 mV). None of them rang. They were slow RC tails of the output coupling and the supply decoupling, seen far from the kicked node.

## Fix

The signal kicks are now 1 mA for 20 ps (20 fC), and a probe counts as a response from 0.5 mV. A ringing or growing response is well above that floor after a 20 fC kick. With this the bench reports 0.237 at tt from 84 responses.

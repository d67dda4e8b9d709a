# Model bench: a tail-current line split by ngspice's notes

With the redrawn LNA core and its sense taps, the model bench gives no value at tt. cloak/model_bench.py stops on "tails: lsb0 0Note: Starting dynamic gmin stepping is not three currents", so model_agreement and model_tail_current are not measured there (`signoff sim signoff/cloak.toml model --corner tt --samples 0 -j 2`, transistors, LNA core extracted). The same command gives both rows at ss_hot, ss_cold and ff_cold, and the linearity bench at tt is not affected.

## Cause

The bench writes ngspice's stdout and stderr into one log. stdout goes to the file in blocks, while stderr is written at once, so a note that ngspice prints during the next analysis can land inside a line that is still in stdout's buffer. Here the block boundary fell inside the lsb0 line after "0", and the rest of the line (".00499719 0.00597622 9.99312E-05") follows the notes of the small-signal run's operating point. The split depends only on the bytes written before it, so the same netlist splits the same line on every run. The previous core put the boundary elsewhere, and nothing in the redrawn core is wrong.

## Fix

ngspice's stdout must be line-buffered, for example by starting it as `stdbuf -oL ngspice -b DECK` in run_decks of cloak/model_bench.py, or stderr must go to a file of its own. With the first change in a scratch copy of this tree, the same command at tt gives model_agreement 0.147 dB and model_tail_current 0.328%, against 0.146 dB and 0.328% in the README's CI run, and the three lines of tail currents come out whole. The change to cloak/model_bench.py is not part of this tree.

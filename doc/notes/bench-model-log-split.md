# Model bench: a tail-current line split by ngspice's notes

With the redrawn LNA core and its sense taps, the model bench gives no value at tt. cloak/model_bench.py stops on "tails: lsb0 0Note: Starting dynamic gmin stepping is not three currents", so model_agreement and model_tail_current are not measured there (`signoff sim signoff/cloak.toml model --corner tt --samples 0 -j 2`, transistors, LNA core extracted). The same command gives both rows at ss_hot, ss_cold and ff_cold, and the linearity bench at tt is not affected.

## Cause

The bench writes ngspice's stdout and stderr into one log. stdout goes to the file in blocks, while stderr is written at once, so a note that ngspice prints during the next analysis can land inside a line that is still in stdout's buffer. Here the block boundary fell inside the lsb0 line after "0", and the rest of the line (".00499719 0.00597622 9.99312E-05") follows the notes of the small-signal run's operating point. The split depends only on the bytes written before it, so the same netlist splits the same line on every run. The previous core put the boundary elsewhere, and nothing in the redrawn core is wrong.

## Fix

run_decks in cloak/model_bench.py now gives ngspice's stderr a file of its own (NAME.err beside NAME.log), and looks for error lines in both. With the change, `signoff sim signoff/cloak.toml model --corner tt --samples 0 -j 1` gives model_agreement 0.147 dB and model_tail_current 0.328% at tt (transistors, LNA core extracted), against 0.146 dB and 0.328% in the README's CI run, and the three lines of tail currents come out whole.

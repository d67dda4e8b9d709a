# Design notes

Each note keeps one design failure with its cause and fix. Every figure in them comes from a schematic simulation in ngspice on the IHP SG13G2 models, at the corner and in the deck that the note names, except in the notes on the drawn LNA core, whose figures come from its layout, its DRC and LVS runs and its extracted netlist, as each of them says. Decks named as uncommitted block testbenches were run while the blocks were first sized, and are not part of the repository. Figures from the project's own benches name the `signoff sim` command that made them.

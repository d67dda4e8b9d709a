# Design notes

Each note keeps one design failure with its cause and fix. Every figure in them comes from a schematic simulation in ngspice on the IHP SG13G2 models, at the corner and in the deck that the note names, except in the notes on the drawn LNA core and where a note says that the LNA core was extracted. Block testbenches are in benches/blocks and run with `signoff sim benches/blocks/blocks.toml BENCH --corner C`. Figures from the project's own benches name the `signoff sim` command that made them. Decks named as uncommitted block testbenches were run while the first cut was sized and are not part of the repository, so their figures stand as first-cut figures that no committed deck can make again.

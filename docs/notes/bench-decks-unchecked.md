# A bench's deck could stop building unseen

**What failed.** benches/blocks/handover.py's deck no longer builds in ngspice ("Too few
parameters for subcircuit type demux8 / mon"): its xdmx line gives demux8 34 nodes where
spice/demux8.sp declares 43, and its xmon0 / xmon4 lines give mon 7 nodes where
build/cells/mon.spice declares 15.

**Cause.** The port lists of demux8 and mon grew with the monitors' stream-edge capture, and
the hand-over bench's instance lines were not brought along. Nothing in `make test` built the
benches' decks, so no test failed.

**Fix.** tests/test_decks.py builds every bench's deck without running ngspice and checks with
tools/deckcheck.py that each X instance the deck reaches names a subcircuit of the deck, its
includes or the kit's libraries with exactly the number of nodes that subcircuit declares:
every plain deck under benches/ (on tools/rundeck.sh's header; the deck benches of
signoff/crestrx.toml also with the bench's cells as signoff supplies them), and the decks that
the Python benches write (the lane with its start's partitions, the offset bench and
az_sweep with theirs, dfe_loop with its partitions, model/blocks.py's block decks, pulse_codes,
handover). On the tree of 2026-12-20 (`python3 -m pytest -q tests/test_decks.py`) every deck
resolves but handover.py's two (--pos 1 and --pos 3), which the test marks as an expected
failure (strict) until the bench's port lists are repaired; the day they are, the mark makes
the test fail and is to be removed.

# channel/tx: ngspice 45 has no `pwl file=` on a V source

What failed: a V source written `V1 a 0 PWL file=p.txt` (and `file="p.txt"`) stops ngspice 45
with "Undefined parameter [p.txt]" / "parameter value out of range or the wrong type".
Cause: the V source's PWL in ngspice 45 takes its points inline only (file input is another
simulator's syntax).
Fix: `benches/lane/tx.py` writes the PWL inline, with `+` continuation lines, inside a
`.subckt tx_prbs7 out_p out_n` file that a bench includes; `tests/test_tx.py` runs it.

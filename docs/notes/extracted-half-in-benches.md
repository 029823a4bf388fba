# The drawn half's extraction in the benches: two failures on the first runs, and their fixes

Runs of 2026-12-21 (`signoff sim signoff/crestrx.toml lane --corner C`, `signoff sim
signoff/crestrx_dfe.toml dfe_loop --corner C`), the first with dfe_half listed with its layout.

1. **The lane bench's model pipeline found no operating point** at tt, slow and fast: every
   attempt of its pulse bench's half-e partition stopped on `no such device or model name
   q.xhe.xsum.xqm1.qnpn13g2`. Cause: the netlist signoff hands the bench holds the extracted
   dfe_half, and spice/slicers.sp went on including the schematic one (spice/dfe_half.sp), so
   the deck defined dfe_half twice: ngspice built the extraction, while the start's walk of the
   subcircuits read the schematic's hierarchy and asked for the schematic's device names. Fix: a
   deck whose netlist defines dfe_half includes a copy of slicers.sp without its
   `.include dfe_half.sp` (benches/lane/start.py slicers_include, used by the lane bench, the
   model's block benches and dfe_loop), so the deck has one dfe_half; the start then finds the
   extraction's HBTs (xhe.xsum_xqm1, ...).
2. **dfe_loop at fast stopped after its transient**: `RHS "v(se_n) - v(xhe.xsum.em1)" invalid`.
   Cause: the extraction is flat and names the summer's inner net xsum/em1 as xsum_em1. Fix:
   dfe_loop.py renames the inner nets its deck reads (EXTRACTED_NAMES) when the netlist holds the
   extraction, and fails if one is not in the deck. The nets of dfe_half's own level (ld_p, t1_p,
   it1p, ...) keep their names.

The start's partitions needed no change: they cut the lane and the bench at their own instances,
and the extraction is one of them. The two lat_in1 `sc` nodesets of dfe_loop's start are not
made on the extraction (its lat_in1 are no instances): the half's partitions converged without
them at tt, slow and fast.

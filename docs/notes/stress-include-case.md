# stress bench: an include path read in lower case

**What failed.** The clean-clone CI run of commit 717c784 in a `mktemp -d` folder
(`/tmp/tmp.YYeYpn8GRS`, 2026-12-22 06:32 to 07:03 UTC) ended SIGNOFF FAIL: the stress bench
(row `lv_rating`) stopped at every corner with "included file
/tmp/tmp.yyeypn8grs/project/.../header.spice does not exist". The rehearsals before ran in
folders with lower-case names (/tmp/ci1 to /tmp/ci5) and passed.

**Cause.** benches/lane/stress.py reads the deck's hierarchy through `_logical_lines`, which
lower-cases each line because SPICE names are case-blind; `parse_subckts` then took the
`.include` path from that lower-cased line, so a path with capitals pointed at no file.

**Fix.** `_logical_lines` gives each line as written beside its lower-case form, and
`parse_subckts` takes the include path from the line as written. tests/test_stress.py reads a
deck in a folder with capitals that includes files by absolute and relative paths with capitals
(it fails on the old reader).

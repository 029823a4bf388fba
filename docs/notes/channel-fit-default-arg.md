# channel: the fit script ignored a changed section count

What failed: while choosing the section count, `channel/fit_channel.py` gave a loss scale
of 20 (the bisection bound) for 160 sections and different scales for equal ladder delays.
Cause: `ladder_abcd(v, f, nsec=NSEC)` bound the default when the module loaded, so a changed
`NSEC` changed the element values but not the number of cascaded sections.
Fix: the defaults are `None` and read `NSEC`/`TD_T` at call time; the section count was then
chosen on correct figures (100 sections of 3 ps: 0.10 dB, 0.34 ps from the line at 10 GHz).

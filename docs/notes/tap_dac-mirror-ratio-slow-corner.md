# tap_dac: LSB current 8 % low at the slow corner (mirror Vds mismatch)

**What failed.** In the first tap_dac the iref_in diode M0 was a plain diode-connected lv NMOS, and each
weighted cell's lv source sat under an hv NMOS cascode whose gate is at vdd. `tapdac_codes.sp` gave
I_lsb = 29.1 uA at tt, 27.5 uA at slow and 31.0 uA at fast (design value 30 uA), a 12 % spread.

**Cause.** The diode's drain sat at its own Vgs (0.42 V tt, 0.45 V slow), but the cells' drains (x_k) sit at
vdd minus the hv cascode's Vgs: 0.35 V tt and only 0.26 V at slow (vdd 1.14 V, ss, 100 C). At 0.26 V the
lv cells (L 1u, about 0.1 V Vdsat) are close to the edge of saturation, and the two Vds differ by 0.2 V.

**Fix.** A low-voltage cascode reference: hv NMOS HC (gate pdb, the same current density as the cell
cascodes) stacked on M0, with M0's gate tied to the top (iref_in) through the pass switch Mpass. M0's drain
now sits at the cells' drain level at every corner. After the fix (and ng=2 on the hv devices):
I_lsb = 30.7 / 30.4 / 31.9 uA at tt / slow / fast; the iref_in pin stays at 0.38 - 0.46 V.

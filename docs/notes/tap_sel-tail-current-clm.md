# tap_sel: tail current close to the 1.0 mA limit (mirror channel-length modulation)

**What failed.** The first tap_sel used a 9 x mirror of the 100 uA ib current for a nominal 0.9 mA tail;
`tapsel_delay.sp` read 0.99 mA from vcc at tt (the budget is 1.0 mA) and 282 mV single-ended swing.

**Cause.** The tail NMOS (W 10u L 1u) runs at Vds about 1.0 V (its drain sits under the 600 ohm series rppd
that keeps it below 1.32 V), while the ib diode sits at about 0.5 V: channel-length modulation adds about
10 % to the mirrored current.

**Fix.** Mirror ratio 8 and loads 284 ohm (rppd w=2u l=1.92u): 0.85 / 0.89 / 0.92 mA and 271 / 260 / 246 mV
single-ended swing at slow / tt / fast, inside 250 mV +-20 %.

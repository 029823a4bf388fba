# bias: cascode gate voltage that starved the outputs

What failed: while sizing bias_core's cascode-gate diode MP3 (a hand probe deck of one reference
and one output at vdd 1.14 V, not a project bench), MP3 at 16 um / 2 um put vbpc at 0.54 V and the
output copied only 66 uA of the 100 uA reference at 0.75 V; at 1 um / 2 um, vbpc fell to 0.09 V and
the output's knee moved down (95 uA at 0.75 V with the 20 um wide pair).

Cause: in the low-voltage cascode the reference device MP1 needs about 0.2-0.3 V of Vsd. A too
wide MP3 lifts vbpc, MP1 drops into deep triode, vbp falls, and an output whose own device has a
different Vsd no longer matches; a too narrow MP3 wastes the output's headroom.

Fix: MP3 3 um / 2 um on 25 uA (vbpc about vdd - 0.9 V), the output and reference pairs widened
to 40 um / 0.5 um: the probe gave 98.3 to 102 uA at 0.75 V over tt/ss/ff with vdd 1.14 V, flat
below 0.7 V. bias_tb gives the figures of the final cells.

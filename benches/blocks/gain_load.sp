* gain_load: the lane's load on the CTLE output, for gain_ctle.sp and gain_ctle_dc.sp (included).
* Two real dfe_sum cells (e and o) on the CTLE output; each summer has its two real tap_dac
* cells at the lane's codes (tap 1 = 26, tap 2 = -5, docs/codes.md), static CML-H tap inputs
* (vcc and vcc - 0.25 V, standing for tap_sel / data_sel: one source for both summers' bases,
* 140 ohm, two 280 ohm outputs in parallel), and its outputs drive real lat_in cells as in the
* lane (D and E on each summer, the spare's on summer e with summer o as its b input; cm at
* vcc, selb and cal low through 1 kohm); each lat_in output carries 20 fF for the latch input
* behind it. Bias: 100 uA from ideal sources into every ib / iref_in pin (the bias block).
.subckt gload in_p in_n vcc vdd vss
Iibe vdd ibe 100u
Iibo vdd ibo 100u
xsume in_p in_n t1_p t1_n t2_p t2_n se_p se_n it1pe it1ne it2pe it2ne ibe vcc vss dfe_sum
xsumo in_p in_n t1_p t1_n t2_p t2_n so_p so_n it1po it1no it2po it2no ibo vcc vss dfe_sum
* static tap inputs (CML-H levels behind 280 ohm); one set serves both summers' tap bases
Vth th 0 {vcc}
Vtl tl 0 {vcc-0.25}
Rt1p th t1_p 140
Rt1n tl t1_n 140
Rt2p tl t2_p 140
Rt2n th t2_n 140
* tap DACs: tap 1 = 26 (011010, LSB first 0 1 0 1 1 0), tap 2 = -5 (111011, LSB first 1 1 0 1 1 1)
Vhi hi 0 {vdd}
Rk0 vss k0 1k
Rk1 hi k1 1k
Rj0 hi j1 1k
Rpd vss pdl 1k
Ii1e vdd r1e 100u
Ii1o vdd r1o 100u
Ii2e vdd r2e 100u
Ii2o vdd r2o 100u
xt1e k0 j1 k0 j1 j1 k0 pdl r1e it1pe it1ne vdd vss tap_dac
xt1o k0 j1 k0 j1 j1 k0 pdl r1o it1po it1no vdd vss tap_dac
xt2e j1 j1 k0 j1 j1 j1 pdl r2e it2pe it2ne vdd vss tap_dac
xt2o j1 j1 k0 j1 j1 j1 pdl r2o it2po it2no vdd vss tap_dac
* slicer switches: D_e, E_e on summer e; D_o, E_o on summer o; the spare's (a = e, b = o)
Rsel vss sl 1k
Rcal vss cl 1k
xlde se_p se_n se_p se_n vcc sl cl lde_p lde_n vcc vdd vss lat_in
xlee se_p se_n se_p se_n vcc sl cl lee_p lee_n vcc vdd vss lat_in
xldo so_p so_n so_p so_n vcc sl cl ldo_p ldo_n vcc vdd vss lat_in
xleo so_p so_n so_p so_n vcc sl cl leo_p leo_n vcc vdd vss lat_in
xls se_p se_n so_p so_n vcc sl cl ls_p ls_n vcc vdd vss lat_in
C1p lde_p vss 20f
C1n lde_n vss 20f
C2p lee_p vss 20f
C2n lee_n vss 20f
C3p ldo_p vss 20f
C3n ldo_n vss 20f
C4p leo_p vss 20f
C4n leo_n vss 20f
C5p ls_p vss 20f
C5n ls_n vss 20f
.ends gload

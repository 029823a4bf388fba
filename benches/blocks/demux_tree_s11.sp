demux8 bench: PRBS7 through the 1:8 tree from clk_buf's 5 GHz clock, divider start-up state 11 forced
* Full-rate pattern: PRBS7 (x^7 + x^6 + 1, all-ones seed), bits b(n), n = 0..239; even bits b(2k)
* on de, odd bits b(2k+1) on do, 100 ps later. Each data source is a latch-like CML output: vcc for a
* one and vcc - 0.25 V for a zero per side, 20 ps edges, through 200 ohm; de changes 95 ps after
* t = 0 + 200k ps (about 25 ps after each rising ckb crossing at the demux's clock pins, as the L2
* latch output would). The 5 GHz clock comes from the real clk_buf (AC-coupled 50 ohm source, 30 ps
* edges); ckb also carries the four L2/spare-L2 clock pairs, cka the six sampler clock pairs
* (npn13G2 pairs at 1 mA). Each stream and ck1g25 is loaded by an npn13G2 pair at 0.2 mA (a
* cml2cmos input estimate).
* Check: the eight streams are read at 14 falling edges of ck1g25 after 10 ns (the CMOS side's
* sampling edge); the bench searches the start bit K of the first word and prints the fewest errors
* over the 112 bits read, the K found and K mod 8 (the lag).
* demux8's monitor clock outputs (mci, mcq, mck: its three cml_cbuf) carry only the buffers' own
* wire estimate here; demux8_icc_ma includes the buffers' 1.8 mA (benches/blocks/mon_chain.sp
* runs them with the monitors).
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Iib0 vdd ib0 dc 100u
Iibd0 vdd ibd0 dc 100u
Iibd1 vdd ibd1 dc 100u
Iibd2 vdd ibd2 dc 100u
Iibd3 vdd ibd3 dc 100u
Iibd4 vdd ibd4 dc 100u
Iibd5 vdd ibd5 dc 100u
Iibd6 vdd ibd6 dc 100u
Iibd7 vdd ibd7 dc 100u
Iibd8 vdd ibd8 dc 100u
Iibd9 vdd ibd9 dc 100u
Iibd10 vdd ibd10 dc 100u
Vsp sp 0 PULSE(-0.25 0.25 50p 30p 30p 70p 200p)
Vsn sn 0 PULSE(0.25 -0.25 50p 30p 30p 70p 200p)
Rsp sp spp 50
Rsn sn snn 50
Cap spp ck_p 10p
Can snn ck_n 10p
X0 ck_p ck_n cka_p cka_n ckb_p ckb_n ib0 vcc vss clk_buf
Vcl vcl 0 dc {vcc-0.95}
.subckt ldpair inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 1m
.ends
.subckt ldcmos inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 0.2m
.ends
XLA1 cka_p cka_n vcl vss ldpair
XLA2 cka_p cka_n vcl vss ldpair
XLA3 cka_p cka_n vcl vss ldpair
XLA4 cka_p cka_n vcl vss ldpair
XLA5 cka_p cka_n vcl vss ldpair
XLA6 cka_p cka_n vcl vss ldpair
XLB1 ckb_p ckb_n vcl vss ldpair
XLB2 ckb_p ckb_n vcl vss ldpair
XLB3 ckb_p ckb_n vcl vss ldpair
XLB4 ckb_p ckb_n vcl vss ldpair
Vde_p de_sp vcc PWL(
+ 0 0 885p 0 905p -0.25 2085p -0.25 2105p 0 2285p 0 2305p -0.25 3285p -0.25 3305p 0 3685p 0
+ 3705p -0.25 4485p -0.25 4505p 0 4685p 0 4705p -0.25 4885p -0.25 4905p 0 5085p 0 5105p -0.25
+ 5685p -0.25 5705p 0 6485p 0 6505p -0.25 6885p -0.25 6905p 0 7085p 0 7105p -0.25 7685p -0.25
+ 7705p 0 7885p 0 7905p -0.25 8085p -0.25 8105p 0 8485p 0 8505p -0.25 8885p -0.25 8905p 0 9485p 0
+ 9505p -0.25 9685p -0.25 9705p 0 9885p 0 9905p -0.25 1.008e+04p -0.25 1.01e+04p 0 1.028e+04p 0
+ 1.03e+04p -0.25 1.069e+04p -0.25 1.07e+04p 0 1.168e+04p 0 1.17e+04p -0.25 1.188e+04p -0.25
+ 1.19e+04p 0 1.208e+04p 0 1.21e+04p -0.25 1.288e+04p -0.25 1.29e+04p 0 1.349e+04p 0 1.35e+04p -0.25
+ 1.409e+04p -0.25 1.411e+04p 0 1.428e+04p 0 1.43e+04p -0.25 1.468e+04p -0.25 1.47e+04p 0 1.488e+04p 0
+ 1.49e+04p -0.25 1.528e+04p -0.25 1.53e+04p 0 1.568e+04p 0 1.57e+04p -0.25 1.588e+04p -0.25
+ 1.59e+04p 0 1.628e+04p 0 1.63e+04p -0.25 1.648e+04p -0.25 1.65e+04p 0 1.668e+04p 0 1.67e+04p -0.25
+ 1.688e+04p -0.25 1.69e+04p 0 1.728e+04p 0 1.73e+04p -0.25 1.748e+04p -0.25 1.75e+04p 0 1.828e+04p 0
+ 1.83e+04p -0.25 1.848e+04p -0.25 1.85e+04p 0 1.888e+04p 0 1.89e+04p -0.25 1.948e+04p -0.25
+ 1.95e+04p 0 1.988e+04p 0 1.99e+04p -0.25 2.008e+04p -0.25 2.01e+04p 0 2.028e+04p 0 2.03e+04p -0.25
+ 2.068e+04p -0.25 2.07e+04p 0 2.088e+04p 0 2.09e+04p -0.25 2.108e+04p -0.25 2.11e+04p 0 2.168e+04p 0
+ 2.17e+04p -0.25 2.188e+04p -0.25 2.19e+04p 0 2.248e+04p 0 2.25e+04p -0.25 2.288e+04p -0.25
+ 2.29e+04p 0 2.328e+04p 0 2.33e+04p -0.25 2.368e+04p -0.25 2.37e+04p 0 2.388e+04p 0 2.39e+04p -0.25)
Vde_n de_sn vcc PWL(
+ 0 -0.25 885p -0.25 905p 0 2085p 0 2105p -0.25 2285p -0.25 2305p 0 3285p 0 3305p -0.25 3685p -0.25
+ 3705p 0 4485p 0 4505p -0.25 4685p -0.25 4705p 0 4885p 0 4905p -0.25 5085p -0.25 5105p 0 5685p 0
+ 5705p -0.25 6485p -0.25 6505p 0 6885p 0 6905p -0.25 7085p -0.25 7105p 0 7685p 0 7705p -0.25
+ 7885p -0.25 7905p 0 8085p 0 8105p -0.25 8485p -0.25 8505p 0 8885p 0 8905p -0.25 9485p -0.25
+ 9505p 0 9685p 0 9705p -0.25 9885p -0.25 9905p 0 1.008e+04p 0 1.01e+04p -0.25 1.028e+04p -0.25
+ 1.03e+04p 0 1.069e+04p 0 1.07e+04p -0.25 1.168e+04p -0.25 1.17e+04p 0 1.188e+04p 0 1.19e+04p -0.25
+ 1.208e+04p -0.25 1.21e+04p 0 1.288e+04p 0 1.29e+04p -0.25 1.349e+04p -0.25 1.35e+04p 0 1.409e+04p 0
+ 1.411e+04p -0.25 1.428e+04p -0.25 1.43e+04p 0 1.468e+04p 0 1.47e+04p -0.25 1.488e+04p -0.25
+ 1.49e+04p 0 1.528e+04p 0 1.53e+04p -0.25 1.568e+04p -0.25 1.57e+04p 0 1.588e+04p 0 1.59e+04p -0.25
+ 1.628e+04p -0.25 1.63e+04p 0 1.648e+04p 0 1.65e+04p -0.25 1.668e+04p -0.25 1.67e+04p 0 1.688e+04p 0
+ 1.69e+04p -0.25 1.728e+04p -0.25 1.73e+04p 0 1.748e+04p 0 1.75e+04p -0.25 1.828e+04p -0.25
+ 1.83e+04p 0 1.848e+04p 0 1.85e+04p -0.25 1.888e+04p -0.25 1.89e+04p 0 1.948e+04p 0 1.95e+04p -0.25
+ 1.988e+04p -0.25 1.99e+04p 0 2.008e+04p 0 2.01e+04p -0.25 2.028e+04p -0.25 2.03e+04p 0 2.068e+04p 0
+ 2.07e+04p -0.25 2.088e+04p -0.25 2.09e+04p 0 2.108e+04p 0 2.11e+04p -0.25 2.168e+04p -0.25
+ 2.17e+04p 0 2.188e+04p 0 2.19e+04p -0.25 2.248e+04p -0.25 2.25e+04p 0 2.288e+04p 0 2.29e+04p -0.25
+ 2.328e+04p -0.25 2.33e+04p 0 2.368e+04p 0 2.37e+04p -0.25 2.388e+04p -0.25 2.39e+04p 0)
Vdo_p do_sp vcc PWL(
+ 0 0 785p 0 805p -0.25 1385p -0.25 1405p 0 1585p 0 1605p -0.25 1985p -0.25 2005p 0 2185p 0
+ 2205p -0.25 2585p -0.25 2605p 0 2985p 0 3005p -0.25 3185p -0.25 3205p 0 3585p 0 3605p -0.25
+ 3785p -0.25 3805p 0 3985p 0 4005p -0.25 4185p -0.25 4205p 0 4585p 0 4605p -0.25 4785p -0.25
+ 4805p 0 5585p 0 5605p -0.25 5785p -0.25 5805p 0 6185p 0 6205p -0.25 6785p -0.25 6805p 0 7185p 0
+ 7205p -0.25 7385p -0.25 7405p 0 7585p 0 7605p -0.25 7985p -0.25 8005p 0 8185p 0 8205p -0.25
+ 8385p -0.25 8405p 0 8985p 0 9005p -0.25 9185p -0.25 9205p 0 9785p 0 9805p -0.25 1.018e+04p -0.25
+ 1.02e+04p 0 1.058e+04p 0 1.06e+04p -0.25 1.098e+04p -0.25 1.1e+04p 0 1.118e+04p 0 1.12e+04p -0.25
+ 1.138e+04p -0.25 1.14e+04p 0 1.158e+04p 0 1.16e+04p -0.25 1.178e+04p -0.25 1.18e+04p 0 1.198e+04p 0
+ 1.2e+04p -0.25 1.218e+04p -0.25 1.22e+04p 0 1.358e+04p 0 1.36e+04p -0.25 1.478e+04p -0.25
+ 1.48e+04p 0 1.498e+04p 0 1.5e+04p -0.25 1.598e+04p -0.25 1.6e+04p 0 1.638e+04p 0 1.64e+04p -0.25
+ 1.718e+04p -0.25 1.72e+04p 0 1.738e+04p 0 1.74e+04p -0.25 1.758e+04p -0.25 1.76e+04p 0 1.778e+04p 0
+ 1.78e+04p -0.25 1.838e+04p -0.25 1.84e+04p 0 1.918e+04p 0 1.92e+04p -0.25 1.958e+04p -0.25
+ 1.96e+04p 0 1.978e+04p 0 1.98e+04p -0.25 2.038e+04p -0.25 2.04e+04p 0 2.058e+04p 0 2.06e+04p -0.25
+ 2.078e+04p -0.25 2.08e+04p 0 2.118e+04p 0 2.12e+04p -0.25 2.158e+04p -0.25 2.16e+04p 0 2.218e+04p 0
+ 2.22e+04p -0.25 2.238e+04p -0.25 2.24e+04p 0 2.258e+04p 0 2.26e+04p -0.25 2.278e+04p -0.25
+ 2.28e+04p 0 2.298e+04p 0 2.3e+04p -0.25 2.338e+04p -0.25 2.34e+04p 0)
Vdo_n do_sn vcc PWL(
+ 0 -0.25 785p -0.25 805p 0 1385p 0 1405p -0.25 1585p -0.25 1605p 0 1985p 0 2005p -0.25 2185p -0.25
+ 2205p 0 2585p 0 2605p -0.25 2985p -0.25 3005p 0 3185p 0 3205p -0.25 3585p -0.25 3605p 0 3785p 0
+ 3805p -0.25 3985p -0.25 4005p 0 4185p 0 4205p -0.25 4585p -0.25 4605p 0 4785p 0 4805p -0.25
+ 5585p -0.25 5605p 0 5785p 0 5805p -0.25 6185p -0.25 6205p 0 6785p 0 6805p -0.25 7185p -0.25
+ 7205p 0 7385p 0 7405p -0.25 7585p -0.25 7605p 0 7985p 0 8005p -0.25 8185p -0.25 8205p 0 8385p 0
+ 8405p -0.25 8985p -0.25 9005p 0 9185p 0 9205p -0.25 9785p -0.25 9805p 0 1.018e+04p 0 1.02e+04p -0.25
+ 1.058e+04p -0.25 1.06e+04p 0 1.098e+04p 0 1.1e+04p -0.25 1.118e+04p -0.25 1.12e+04p 0 1.138e+04p 0
+ 1.14e+04p -0.25 1.158e+04p -0.25 1.16e+04p 0 1.178e+04p 0 1.18e+04p -0.25 1.198e+04p -0.25
+ 1.2e+04p 0 1.218e+04p 0 1.22e+04p -0.25 1.358e+04p -0.25 1.36e+04p 0 1.478e+04p 0 1.48e+04p -0.25
+ 1.498e+04p -0.25 1.5e+04p 0 1.598e+04p 0 1.6e+04p -0.25 1.638e+04p -0.25 1.64e+04p 0 1.718e+04p 0
+ 1.72e+04p -0.25 1.738e+04p -0.25 1.74e+04p 0 1.758e+04p 0 1.76e+04p -0.25 1.778e+04p -0.25
+ 1.78e+04p 0 1.838e+04p 0 1.84e+04p -0.25 1.918e+04p -0.25 1.92e+04p 0 1.958e+04p 0 1.96e+04p -0.25
+ 1.978e+04p -0.25 1.98e+04p 0 2.038e+04p 0 2.04e+04p -0.25 2.058e+04p -0.25 2.06e+04p 0 2.078e+04p 0
+ 2.08e+04p -0.25 2.118e+04p -0.25 2.12e+04p 0 2.158e+04p 0 2.16e+04p -0.25 2.218e+04p -0.25
+ 2.22e+04p 0 2.238e+04p 0 2.24e+04p -0.25 2.258e+04p -0.25 2.26e+04p 0 2.278e+04p 0 2.28e+04p -0.25
+ 2.298e+04p -0.25 2.3e+04p 0 2.338e+04p 0 2.34e+04p -0.25)
Rdep de_sp de_p 200
Rden de_sn de_n 200
Rdop do_sp do_p 200
Rdon do_sn do_n 200
Vmd vcc vccd dc 0
Xdm de_p de_n do_p do_n ckb_p ckb_n s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n
+ s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n k_p k_n mci_p mci_n mcq_p mcq_n mck_p mck_n
+ ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibd6 ibd7 ibd8 ibd9 ibd10 vccd vss demux8
XC0 s0_p s0_n vcc vss ldcmos
XC1 s1_p s1_n vcc vss ldcmos
XC2 s2_p s2_n vcc vss ldcmos
XC3 s3_p s3_n vcc vss ldcmos
XC4 s4_p s4_n vcc vss ldcmos
XC5 s5_p s5_n vcc vss ldcmos
XC6 s6_p s6_n vcc vss ldcmos
XC7 s7_p s7_n vcc vss ldcmos
XCK k_p k_n vcl vss ldcmos
* start-up state forced by .ic on the master outputs of both dividers
.ic v(xdm.xdiv1.m_p)={vcc-0.03} v(xdm.xdiv1.m_n)={vcc-0.25}
.ic v(xdm.xdiv2.m_p)={vcc-0.03} v(xdm.xdiv2.m_n)={vcc-0.25}

.include $ROOT/spice/demux8.sp
.tran 1p 22n 0 2p
.control
set num_threads=1
run
let vk = v(k_p)-v(k_n)
let v0 = v(s0_p)-v(s0_n)
let v1 = v(s1_p)-v(s1_n)
let v2 = v(s2_p)-v(s2_n)
let v3 = v(s3_p)-v(s3_n)
let v4 = v(s4_p)-v(s4_n)
let v5 = v(s5_p)-v(s5_n)
let v6 = v(s6_p)-v(s6_n)
let v7 = v(s7_p)-v(s7_n)
let idm = i(Vmd)
meas tran idma avg idm from=10n to=22n
let idm_ma = idma*1000
echo "demux8_icc_ma = $&idm_ma"
* level-2 sampling window: k edges against the level-1 clocks (I for e, Q for o); level-1 outputs
* change a latch delay after the rising edge of their clock
let vci = v(xdm.ci_p)-v(xdm.ci_n)
let vcq = v(xdm.cq_p)-v(xdm.cq_n)
meas tran tk when vk=0 rise=1 from=10n
let tk4 = tk - 400p
meas tran tcq when vcq=0 rise=1 from=$&tk4
meas tran tci when vci=0 rise=1 from=$&tk
let k_after_q_ps = (tk - tcq)*1e12
let i_after_k_ps = (tci - tk)*1e12
echo "k_after_q_rise_ps = $&k_after_q_ps"
echo "i_rise_after_k_ps = $&i_after_k_ps"
* one crossing by meas, then the ck1g25 period is exactly 800 ps (locked to the 5 GHz source)
linearize vk v0 v1 v2 v3 v4 v5 v6 v7
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
let bits = vector(112)*0
let margin = vector(112)*0
meas tran tf0 when vk=0 fall=1 from=10n
let j = 0
while j lt 14
  let ix = floor((tf0 + j*800p)/1p + 0.5)
  let n0 = 8*j
  let bits[n0] = v0[ix] gt 0
  let bits[n0+1] = v1[ix] gt 0
  let bits[n0+2] = v2[ix] gt 0
  let bits[n0+3] = v3[ix] gt 0
  let bits[n0+4] = v4[ix] gt 0
  let bits[n0+5] = v5[ix] gt 0
  let bits[n0+6] = v6[ix] gt 0
  let bits[n0+7] = v7[ix] gt 0
  let margin[n0] = abs(v0[ix])
  let margin[n0+1] = abs(v1[ix])
  let margin[n0+2] = abs(v2[ix])
  let margin[n0+3] = abs(v3[ix])
  let margin[n0+4] = abs(v4[ix])
  let margin[n0+5] = abs(v5[ix])
  let margin[n0+6] = abs(v6[ix])
  let margin[n0+7] = abs(v7[ix])
  let j = j+1
end
let best = 1000
let bestk = -1
let k = 0
while k lt 128
  let nerr = 0
  let n = 0
  while n lt 112
    let nerr = nerr + abs(bits[n] - pat[k+n])
    let n = n+1
  end
  if nerr lt best
    let best = nerr
    let bestk = k
  end
  let k = k+1
end
let lag = bestk - 8*floor(bestk/8)
let minm = vecmin(margin)
echo "tree_bits_checked = 112"
echo "tree_errors = $&best"
echo "tree_first_bit = $&bestk"
echo "tree_lag_bits = $&lag"
echo "tree_min_sample_abs_v = $&minm"
.endc
.end

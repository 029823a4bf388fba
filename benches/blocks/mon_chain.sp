mon_chain: the monitors on the clocks of the demultiplexer's streams, from clk_buf to d and mon
* A part-lane bench: clk_buf (the 5 GHz clock from a 50 ohm source, 30 ps edges),
* demux8 with its monitor clock buffers, the eight cml2cmos, cml2cmos_l, wordclk and the eight
* deser4, as in spice/crestrx_lane.sp, and the five monitors (cells/mon.sch) on the clocks the lane
* gives them: mon0, mon2, mon4 as even positions (L2 phase ckb_p/ckb_n, mci), mon1, mon3 odd
* (ckb_n/ckb_p, mcq), all on mck, ck125m (a second cml2cmos_l, the monitors' own) and ckl. ckb also carries the clock pairs of the lane's
* L2 latches (two L2 and the spare's L2, npn13G2 pairs at 1 mA), cka the six first-latch pairs.
* Data: PRBS7 (all-ones seed), even bits b(2k) on de, odd b(2k+1) on do 100 ps later, each a
* latch-like CML output (vcc for a one, vcc - 0.25 V for a zero, per side, 20 ps edges, through
* 200 ohm), de changing 95 ps after t = 200k ps (as in demux_tree.sp). Each monitor's input is a
* position's first-latch output: the same decision 100 ps before its L2's (the even ones at
* 200k - 5 ps, the odd ones at 200k + 95 ps), vcc / vcc - 0.25 V behind 250 ohm (the latch's
* load). Loads: d30, d31, each mon and ck312 one sg13g2_inv_1 (a logic input).
* Prints: div1_period_ps and div2_period_ps (400 and 800 when the dividers divide by 2: after
* 6 ns, ten and five periods), div1's Vce minima (div1_vce_data_min, while the latch conducts
* div1_vce_data_on_min, div1_vce_clk_min) and tail voltage, the monitor clock buffers' Vce and
* swings and delay from ci (cbuf_*), mon0's latch Vce minima (mon_vce_*), d_errors (the 32-bit words read at the
* falling edges of ck312 against the PRBS at the best start bit, d_bits_checked), and
* mon0/mon2/mon4_vs_d30 and mon1/mon3_vs_d31: the words, sampled at the falling edge of ck312,
* in which the monitor differs from bit 30 / 31 of the same word of d (mon_words_checked);
* d_word_errors_J, the errors of word J at that start bit; supply currents mon0_vcc_ua, mon0_vdd_ua
* (mon0 alone) and demux8_icc_ua (demux8 with its three cml_cbuf).
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Iib_ib0 vdd ib0 dc 100u
Iib_ibd0 vdd ibd0 dc 100u
Iib_ibd1 vdd ibd1 dc 100u
Iib_ibd2 vdd ibd2 dc 100u
Iib_ibd3 vdd ibd3 dc 100u
Iib_ibd4 vdd ibd4 dc 100u
Iib_ibd5 vdd ibd5 dc 100u
Iib_ibd6 vdd ibd6 dc 100u
Iib_ibd7 vdd ibd7 dc 100u
Iib_ibd8 vdd ibd8 dc 100u
Iib_ibd9 vdd ibd9 dc 100u
Iib_ibd10 vdd ibd10 dc 100u
Iib_ibm0 vdd ibm0 dc 100u
Iib_ibm1 vdd ibm1 dc 100u
Iib_ibm2 vdd ibm2 dc 100u
Iib_ibm3 vdd ibm3 dc 100u
Iib_ibm4 vdd ibm4 dc 100u
Vsp sp 0 PULSE({0.8*vcc-0.25} {0.8*vcc+0.25} 50p 30p 30p 70p 200p)
Vsn sn 0 PULSE({0.8*vcc+0.25} {0.8*vcc-0.25} 50p 30p 30p 70p 200p)
Rsp sp ck_p 50
Rsn sn ck_n 50
X0 ck_p ck_n cka_p cka_n ckb_p ckb_n ib0 vcc vss clk_buf
Vcl vcl 0 dc {vcc-0.95}
.subckt ldpair inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 1m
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
Vde_p de_sp vcc PWL(
+ 0p 0 885p 0 905p -0.25 2085p -0.25 2105p 0 2285p 0 2305p -0.25 3285p -0.25 3305p 0 3685p 0
+ 3705p -0.25 4485p -0.25 4505p 0 4685p 0 4705p -0.25 4885p -0.25 4905p 0 5085p 0 5105p -0.25
+ 5685p -0.25 5705p 0 6485p 0 6505p -0.25 6885p -0.25 6905p 0 7085p 0 7105p -0.25 7685p -0.25
+ 7705p 0 7885p 0 7905p -0.25 8085p -0.25 8105p 0 8485p 0 8505p -0.25 8885p -0.25 8905p 0
+ 9485p 0 9505p -0.25 9685p -0.25 9705p 0 9885p 0 9905p -0.25 10085p -0.25 10105p 0 10285p 0
+ 10305p -0.25 10685p -0.25 10705p 0 11685p 0 11705p -0.25 11885p -0.25 11905p 0 12085p 0
+ 12105p -0.25 12885p -0.25 12905p 0 13485p 0 13505p -0.25 14085p -0.25 14105p 0 14285p 0
+ 14305p -0.25 14685p -0.25 14705p 0 14885p 0 14905p -0.25 15285p -0.25 15305p 0 15685p 0
+ 15705p -0.25 15885p -0.25 15905p 0 16285p 0 16305p -0.25 16485p -0.25 16505p 0 16685p 0
+ 16705p -0.25 16885p -0.25 16905p 0 17285p 0 17305p -0.25 17485p -0.25 17505p 0 18285p 0
+ 18305p -0.25 18485p -0.25 18505p 0 18885p 0 18905p -0.25 19485p -0.25 19505p 0 19885p 0
+ 19905p -0.25 20085p -0.25 20105p 0 20285p 0 20305p -0.25 20685p -0.25 20705p 0 20885p 0
+ 20905p -0.25 21085p -0.25 21105p 0 21685p 0 21705p -0.25 21885p -0.25 21905p 0 22485p 0
+ 22505p -0.25 22885p -0.25 22905p 0 23285p 0 23305p -0.25 23685p -0.25 23705p 0 23885p 0
+ 23905p -0.25 24085p -0.25 24105p 0 24285p 0 24305p -0.25 24485p -0.25 24505p 0 24685p 0
+ 24705p -0.25 24885p -0.25 24905p 0 26285p 0 26305p -0.25 27485p -0.25 27505p 0 27685p 0
+ 27705p -0.25 28685p -0.25 28705p 0 29085p 0 29105p -0.25 29885p -0.25 29905p 0 30085p 0
+ 30105p -0.25 30285p -0.25 30305p 0 30485p 0 30505p -0.25 31085p -0.25 31105p 0 31885p 0
+ 31905p -0.25)
Vde_n de_sn vcc PWL(
+ 0p -0.25 885p -0.25 905p 0 2085p 0 2105p -0.25 2285p -0.25 2305p 0 3285p 0 3305p -0.25
+ 3685p -0.25 3705p 0 4485p 0 4505p -0.25 4685p -0.25 4705p 0 4885p 0 4905p -0.25 5085p -0.25
+ 5105p 0 5685p 0 5705p -0.25 6485p -0.25 6505p 0 6885p 0 6905p -0.25 7085p -0.25 7105p 0
+ 7685p 0 7705p -0.25 7885p -0.25 7905p 0 8085p 0 8105p -0.25 8485p -0.25 8505p 0 8885p 0
+ 8905p -0.25 9485p -0.25 9505p 0 9685p 0 9705p -0.25 9885p -0.25 9905p 0 10085p 0 10105p -0.25
+ 10285p -0.25 10305p 0 10685p 0 10705p -0.25 11685p -0.25 11705p 0 11885p 0 11905p -0.25
+ 12085p -0.25 12105p 0 12885p 0 12905p -0.25 13485p -0.25 13505p 0 14085p 0 14105p -0.25
+ 14285p -0.25 14305p 0 14685p 0 14705p -0.25 14885p -0.25 14905p 0 15285p 0 15305p -0.25
+ 15685p -0.25 15705p 0 15885p 0 15905p -0.25 16285p -0.25 16305p 0 16485p 0 16505p -0.25
+ 16685p -0.25 16705p 0 16885p 0 16905p -0.25 17285p -0.25 17305p 0 17485p 0 17505p -0.25
+ 18285p -0.25 18305p 0 18485p 0 18505p -0.25 18885p -0.25 18905p 0 19485p 0 19505p -0.25
+ 19885p -0.25 19905p 0 20085p 0 20105p -0.25 20285p -0.25 20305p 0 20685p 0 20705p -0.25
+ 20885p -0.25 20905p 0 21085p 0 21105p -0.25 21685p -0.25 21705p 0 21885p 0 21905p -0.25
+ 22485p -0.25 22505p 0 22885p 0 22905p -0.25 23285p -0.25 23305p 0 23685p 0 23705p -0.25
+ 23885p -0.25 23905p 0 24085p 0 24105p -0.25 24285p -0.25 24305p 0 24485p 0 24505p -0.25
+ 24685p -0.25 24705p 0 24885p 0 24905p -0.25 26285p -0.25 26305p 0 27485p 0 27505p -0.25
+ 27685p -0.25 27705p 0 28685p 0 28705p -0.25 29085p -0.25 29105p 0 29885p 0 29905p -0.25
+ 30085p -0.25 30105p 0 30285p 0 30305p -0.25 30485p -0.25 30505p 0 31085p 0 31105p -0.25
+ 31885p -0.25 31905p 0)
Vdo_p do_sp vcc PWL(
+ 0p 0 785p 0 805p -0.25 1385p -0.25 1405p 0 1585p 0 1605p -0.25 1985p -0.25 2005p 0 2185p 0
+ 2205p -0.25 2585p -0.25 2605p 0 2985p 0 3005p -0.25 3185p -0.25 3205p 0 3585p 0 3605p -0.25
+ 3785p -0.25 3805p 0 3985p 0 4005p -0.25 4185p -0.25 4205p 0 4585p 0 4605p -0.25 4785p -0.25
+ 4805p 0 5585p 0 5605p -0.25 5785p -0.25 5805p 0 6185p 0 6205p -0.25 6785p -0.25 6805p 0
+ 7185p 0 7205p -0.25 7385p -0.25 7405p 0 7585p 0 7605p -0.25 7985p -0.25 8005p 0 8185p 0
+ 8205p -0.25 8385p -0.25 8405p 0 8985p 0 9005p -0.25 9185p -0.25 9205p 0 9785p 0 9805p -0.25
+ 10185p -0.25 10205p 0 10585p 0 10605p -0.25 10985p -0.25 11005p 0 11185p 0 11205p -0.25
+ 11385p -0.25 11405p 0 11585p 0 11605p -0.25 11785p -0.25 11805p 0 11985p 0 12005p -0.25
+ 12185p -0.25 12205p 0 13585p 0 13605p -0.25 14785p -0.25 14805p 0 14985p 0 15005p -0.25
+ 15985p -0.25 16005p 0 16385p 0 16405p -0.25 17185p -0.25 17205p 0 17385p 0 17405p -0.25
+ 17585p -0.25 17605p 0 17785p 0 17805p -0.25 18385p -0.25 18405p 0 19185p 0 19205p -0.25
+ 19585p -0.25 19605p 0 19785p 0 19805p -0.25 20385p -0.25 20405p 0 20585p 0 20605p -0.25
+ 20785p -0.25 20805p 0 21185p 0 21205p -0.25 21585p -0.25 21605p 0 22185p 0 22205p -0.25
+ 22385p -0.25 22405p 0 22585p 0 22605p -0.25 22785p -0.25 22805p 0 22985p 0 23005p -0.25
+ 23385p -0.25 23405p 0 24385p 0 24405p -0.25 24585p -0.25 24605p 0 24785p 0 24805p -0.25
+ 25585p -0.25 25605p 0 26185p 0 26205p -0.25 26785p -0.25 26805p 0 26985p 0 27005p -0.25
+ 27385p -0.25 27405p 0 27585p 0 27605p -0.25 27985p -0.25 28005p 0 28385p 0 28405p -0.25
+ 28585p -0.25 28605p 0 28985p 0 29005p -0.25 29185p -0.25 29205p 0 29385p 0 29405p -0.25
+ 29585p -0.25 29605p 0 29985p 0 30005p -0.25 30185p -0.25 30205p 0 30985p 0 31005p -0.25
+ 31185p -0.25 31205p 0 31585p 0 31605p -0.25)
Vdo_n do_sn vcc PWL(
+ 0p -0.25 785p -0.25 805p 0 1385p 0 1405p -0.25 1585p -0.25 1605p 0 1985p 0 2005p -0.25
+ 2185p -0.25 2205p 0 2585p 0 2605p -0.25 2985p -0.25 3005p 0 3185p 0 3205p -0.25 3585p -0.25
+ 3605p 0 3785p 0 3805p -0.25 3985p -0.25 4005p 0 4185p 0 4205p -0.25 4585p -0.25 4605p 0
+ 4785p 0 4805p -0.25 5585p -0.25 5605p 0 5785p 0 5805p -0.25 6185p -0.25 6205p 0 6785p 0
+ 6805p -0.25 7185p -0.25 7205p 0 7385p 0 7405p -0.25 7585p -0.25 7605p 0 7985p 0 8005p -0.25
+ 8185p -0.25 8205p 0 8385p 0 8405p -0.25 8985p -0.25 9005p 0 9185p 0 9205p -0.25 9785p -0.25
+ 9805p 0 10185p 0 10205p -0.25 10585p -0.25 10605p 0 10985p 0 11005p -0.25 11185p -0.25
+ 11205p 0 11385p 0 11405p -0.25 11585p -0.25 11605p 0 11785p 0 11805p -0.25 11985p -0.25
+ 12005p 0 12185p 0 12205p -0.25 13585p -0.25 13605p 0 14785p 0 14805p -0.25 14985p -0.25
+ 15005p 0 15985p 0 16005p -0.25 16385p -0.25 16405p 0 17185p 0 17205p -0.25 17385p -0.25
+ 17405p 0 17585p 0 17605p -0.25 17785p -0.25 17805p 0 18385p 0 18405p -0.25 19185p -0.25
+ 19205p 0 19585p 0 19605p -0.25 19785p -0.25 19805p 0 20385p 0 20405p -0.25 20585p -0.25
+ 20605p 0 20785p 0 20805p -0.25 21185p -0.25 21205p 0 21585p 0 21605p -0.25 22185p -0.25
+ 22205p 0 22385p 0 22405p -0.25 22585p -0.25 22605p 0 22785p 0 22805p -0.25 22985p -0.25
+ 23005p 0 23385p 0 23405p -0.25 24385p -0.25 24405p 0 24585p 0 24605p -0.25 24785p -0.25
+ 24805p 0 25585p 0 25605p -0.25 26185p -0.25 26205p 0 26785p 0 26805p -0.25 26985p -0.25
+ 27005p 0 27385p 0 27405p -0.25 27585p -0.25 27605p 0 27985p 0 28005p -0.25 28385p -0.25
+ 28405p 0 28585p 0 28605p -0.25 28985p -0.25 29005p 0 29185p 0 29205p -0.25 29385p -0.25
+ 29405p 0 29585p 0 29605p -0.25 29985p -0.25 30005p 0 30185p 0 30205p -0.25 30985p -0.25
+ 31005p 0 31185p 0 31205p -0.25 31585p -0.25 31605p 0)
Vme_p me_sp vcc PWL(
+ 0p 0 785p 0 805p -0.25 1985p -0.25 2005p 0 2185p 0 2205p -0.25 3185p -0.25 3205p 0 3585p 0
+ 3605p -0.25 4385p -0.25 4405p 0 4585p 0 4605p -0.25 4785p -0.25 4805p 0 4985p 0 5005p -0.25
+ 5585p -0.25 5605p 0 6385p 0 6405p -0.25 6785p -0.25 6805p 0 6985p 0 7005p -0.25 7585p -0.25
+ 7605p 0 7785p 0 7805p -0.25 7985p -0.25 8005p 0 8385p 0 8405p -0.25 8785p -0.25 8805p 0
+ 9385p 0 9405p -0.25 9585p -0.25 9605p 0 9785p 0 9805p -0.25 9985p -0.25 10005p 0 10185p 0
+ 10205p -0.25 10585p -0.25 10605p 0 11585p 0 11605p -0.25 11785p -0.25 11805p 0 11985p 0
+ 12005p -0.25 12785p -0.25 12805p 0 13385p 0 13405p -0.25 13985p -0.25 14005p 0 14185p 0
+ 14205p -0.25 14585p -0.25 14605p 0 14785p 0 14805p -0.25 15185p -0.25 15205p 0 15585p 0
+ 15605p -0.25 15785p -0.25 15805p 0 16185p 0 16205p -0.25 16385p -0.25 16405p 0 16585p 0
+ 16605p -0.25 16785p -0.25 16805p 0 17185p 0 17205p -0.25 17385p -0.25 17405p 0 18185p 0
+ 18205p -0.25 18385p -0.25 18405p 0 18785p 0 18805p -0.25 19385p -0.25 19405p 0 19785p 0
+ 19805p -0.25 19985p -0.25 20005p 0 20185p 0 20205p -0.25 20585p -0.25 20605p 0 20785p 0
+ 20805p -0.25 20985p -0.25 21005p 0 21585p 0 21605p -0.25 21785p -0.25 21805p 0 22385p 0
+ 22405p -0.25 22785p -0.25 22805p 0 23185p 0 23205p -0.25 23585p -0.25 23605p 0 23785p 0
+ 23805p -0.25 23985p -0.25 24005p 0 24185p 0 24205p -0.25 24385p -0.25 24405p 0 24585p 0
+ 24605p -0.25 24785p -0.25 24805p 0 26185p 0 26205p -0.25 27385p -0.25 27405p 0 27585p 0
+ 27605p -0.25 28585p -0.25 28605p 0 28985p 0 29005p -0.25 29785p -0.25 29805p 0 29985p 0
+ 30005p -0.25 30185p -0.25 30205p 0 30385p 0 30405p -0.25 30985p -0.25 31005p 0 31785p 0
+ 31805p -0.25)
Vme_n me_sn vcc PWL(
+ 0p -0.25 785p -0.25 805p 0 1985p 0 2005p -0.25 2185p -0.25 2205p 0 3185p 0 3205p -0.25
+ 3585p -0.25 3605p 0 4385p 0 4405p -0.25 4585p -0.25 4605p 0 4785p 0 4805p -0.25 4985p -0.25
+ 5005p 0 5585p 0 5605p -0.25 6385p -0.25 6405p 0 6785p 0 6805p -0.25 6985p -0.25 7005p 0
+ 7585p 0 7605p -0.25 7785p -0.25 7805p 0 7985p 0 8005p -0.25 8385p -0.25 8405p 0 8785p 0
+ 8805p -0.25 9385p -0.25 9405p 0 9585p 0 9605p -0.25 9785p -0.25 9805p 0 9985p 0 10005p -0.25
+ 10185p -0.25 10205p 0 10585p 0 10605p -0.25 11585p -0.25 11605p 0 11785p 0 11805p -0.25
+ 11985p -0.25 12005p 0 12785p 0 12805p -0.25 13385p -0.25 13405p 0 13985p 0 14005p -0.25
+ 14185p -0.25 14205p 0 14585p 0 14605p -0.25 14785p -0.25 14805p 0 15185p 0 15205p -0.25
+ 15585p -0.25 15605p 0 15785p 0 15805p -0.25 16185p -0.25 16205p 0 16385p 0 16405p -0.25
+ 16585p -0.25 16605p 0 16785p 0 16805p -0.25 17185p -0.25 17205p 0 17385p 0 17405p -0.25
+ 18185p -0.25 18205p 0 18385p 0 18405p -0.25 18785p -0.25 18805p 0 19385p 0 19405p -0.25
+ 19785p -0.25 19805p 0 19985p 0 20005p -0.25 20185p -0.25 20205p 0 20585p 0 20605p -0.25
+ 20785p -0.25 20805p 0 20985p 0 21005p -0.25 21585p -0.25 21605p 0 21785p 0 21805p -0.25
+ 22385p -0.25 22405p 0 22785p 0 22805p -0.25 23185p -0.25 23205p 0 23585p 0 23605p -0.25
+ 23785p -0.25 23805p 0 23985p 0 24005p -0.25 24185p -0.25 24205p 0 24385p 0 24405p -0.25
+ 24585p -0.25 24605p 0 24785p 0 24805p -0.25 26185p -0.25 26205p 0 27385p 0 27405p -0.25
+ 27585p -0.25 27605p 0 28585p 0 28605p -0.25 28985p -0.25 29005p 0 29785p 0 29805p -0.25
+ 29985p -0.25 30005p 0 30185p 0 30205p -0.25 30385p -0.25 30405p 0 30985p 0 31005p -0.25
+ 31785p -0.25 31805p 0)
Vmo_p mo_sp vcc PWL(
+ 0p 0 685p 0 705p -0.25 1285p -0.25 1305p 0 1485p 0 1505p -0.25 1885p -0.25 1905p 0 2085p 0
+ 2105p -0.25 2485p -0.25 2505p 0 2885p 0 2905p -0.25 3085p -0.25 3105p 0 3485p 0 3505p -0.25
+ 3685p -0.25 3705p 0 3885p 0 3905p -0.25 4085p -0.25 4105p 0 4485p 0 4505p -0.25 4685p -0.25
+ 4705p 0 5485p 0 5505p -0.25 5685p -0.25 5705p 0 6085p 0 6105p -0.25 6685p -0.25 6705p 0
+ 7085p 0 7105p -0.25 7285p -0.25 7305p 0 7485p 0 7505p -0.25 7885p -0.25 7905p 0 8085p 0
+ 8105p -0.25 8285p -0.25 8305p 0 8885p 0 8905p -0.25 9085p -0.25 9105p 0 9685p 0 9705p -0.25
+ 10085p -0.25 10105p 0 10485p 0 10505p -0.25 10885p -0.25 10905p 0 11085p 0 11105p -0.25
+ 11285p -0.25 11305p 0 11485p 0 11505p -0.25 11685p -0.25 11705p 0 11885p 0 11905p -0.25
+ 12085p -0.25 12105p 0 13485p 0 13505p -0.25 14685p -0.25 14705p 0 14885p 0 14905p -0.25
+ 15885p -0.25 15905p 0 16285p 0 16305p -0.25 17085p -0.25 17105p 0 17285p 0 17305p -0.25
+ 17485p -0.25 17505p 0 17685p 0 17705p -0.25 18285p -0.25 18305p 0 19085p 0 19105p -0.25
+ 19485p -0.25 19505p 0 19685p 0 19705p -0.25 20285p -0.25 20305p 0 20485p 0 20505p -0.25
+ 20685p -0.25 20705p 0 21085p 0 21105p -0.25 21485p -0.25 21505p 0 22085p 0 22105p -0.25
+ 22285p -0.25 22305p 0 22485p 0 22505p -0.25 22685p -0.25 22705p 0 22885p 0 22905p -0.25
+ 23285p -0.25 23305p 0 24285p 0 24305p -0.25 24485p -0.25 24505p 0 24685p 0 24705p -0.25
+ 25485p -0.25 25505p 0 26085p 0 26105p -0.25 26685p -0.25 26705p 0 26885p 0 26905p -0.25
+ 27285p -0.25 27305p 0 27485p 0 27505p -0.25 27885p -0.25 27905p 0 28285p 0 28305p -0.25
+ 28485p -0.25 28505p 0 28885p 0 28905p -0.25 29085p -0.25 29105p 0 29285p 0 29305p -0.25
+ 29485p -0.25 29505p 0 29885p 0 29905p -0.25 30085p -0.25 30105p 0 30885p 0 30905p -0.25
+ 31085p -0.25 31105p 0 31485p 0 31505p -0.25)
Vmo_n mo_sn vcc PWL(
+ 0p -0.25 685p -0.25 705p 0 1285p 0 1305p -0.25 1485p -0.25 1505p 0 1885p 0 1905p -0.25
+ 2085p -0.25 2105p 0 2485p 0 2505p -0.25 2885p -0.25 2905p 0 3085p 0 3105p -0.25 3485p -0.25
+ 3505p 0 3685p 0 3705p -0.25 3885p -0.25 3905p 0 4085p 0 4105p -0.25 4485p -0.25 4505p 0
+ 4685p 0 4705p -0.25 5485p -0.25 5505p 0 5685p 0 5705p -0.25 6085p -0.25 6105p 0 6685p 0
+ 6705p -0.25 7085p -0.25 7105p 0 7285p 0 7305p -0.25 7485p -0.25 7505p 0 7885p 0 7905p -0.25
+ 8085p -0.25 8105p 0 8285p 0 8305p -0.25 8885p -0.25 8905p 0 9085p 0 9105p -0.25 9685p -0.25
+ 9705p 0 10085p 0 10105p -0.25 10485p -0.25 10505p 0 10885p 0 10905p -0.25 11085p -0.25
+ 11105p 0 11285p 0 11305p -0.25 11485p -0.25 11505p 0 11685p 0 11705p -0.25 11885p -0.25
+ 11905p 0 12085p 0 12105p -0.25 13485p -0.25 13505p 0 14685p 0 14705p -0.25 14885p -0.25
+ 14905p 0 15885p 0 15905p -0.25 16285p -0.25 16305p 0 17085p 0 17105p -0.25 17285p -0.25
+ 17305p 0 17485p 0 17505p -0.25 17685p -0.25 17705p 0 18285p 0 18305p -0.25 19085p -0.25
+ 19105p 0 19485p 0 19505p -0.25 19685p -0.25 19705p 0 20285p 0 20305p -0.25 20485p -0.25
+ 20505p 0 20685p 0 20705p -0.25 21085p -0.25 21105p 0 21485p 0 21505p -0.25 22085p -0.25
+ 22105p 0 22285p 0 22305p -0.25 22485p -0.25 22505p 0 22685p 0 22705p -0.25 22885p -0.25
+ 22905p 0 23285p 0 23305p -0.25 24285p -0.25 24305p 0 24485p 0 24505p -0.25 24685p -0.25
+ 24705p 0 25485p 0 25505p -0.25 26085p -0.25 26105p 0 26685p 0 26705p -0.25 26885p -0.25
+ 26905p 0 27285p 0 27305p -0.25 27485p -0.25 27505p 0 27885p 0 27905p -0.25 28285p -0.25
+ 28305p 0 28485p 0 28505p -0.25 28885p -0.25 28905p 0 29085p 0 29105p -0.25 29285p -0.25
+ 29305p 0 29485p 0 29505p -0.25 29885p -0.25 29905p 0 30085p 0 30105p -0.25 30885p -0.25
+ 30905p 0 31085p 0 31105p -0.25 31485p -0.25 31505p 0)
Rdep de_sp de_p 200
Rden de_sn de_n 200
Rdop do_sp do_p 200
Rdon do_sn do_n 200
Vmd vcc vccd dc 0
Xdm de_p de_n do_p do_n ckb_p ckb_n s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n
+ s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n c125_p c125_n mci_p mci_n mcq_p mcq_n mck_p mck_n
+ ibd0 ibd1 ibd2 ibd3 ibd4 ibd5 ibd6 ibd7 ibd8 ibd9 ibd10 vccd vss demux8
xc2c0 s0_p s0_n ds0 vcc vdd vss cml2cmos
xc2c1 s1_p s1_n ds1 vcc vdd vss cml2cmos
xc2c2 s2_p s2_n ds2 vcc vdd vss cml2cmos
xc2c3 s3_p s3_n ds3 vcc vdd vss cml2cmos
xc2c4 s4_p s4_n ds4 vcc vdd vss cml2cmos
xc2c5 s5_p s5_n ds5 vcc vdd vss cml2cmos
xc2c6 s6_p s6_n ds6 vcc vdd vss cml2cmos
xc2c7 s7_p s7_n ds7 vcc vdd vss cml2cmos
xc2ck c125_p c125_n ck125 vcc vdd vss cml2cmos_l
xc2ckm c125_p c125_n ck125m vcc vdd vss cml2cmos_l
xwck ck125 ckl ck312 vdd vss wordclk
xdes0 ds0 ck125 ckl d0 d8 d16 d24 vdd vss deser4
xdes1 ds1 ck125 ckl d1 d9 d17 d25 vdd vss deser4
xdes2 ds2 ck125 ckl d2 d10 d18 d26 vdd vss deser4
xdes3 ds3 ck125 ckl d3 d11 d19 d27 vdd vss deser4
xdes4 ds4 ck125 ckl d4 d12 d20 d28 vdd vss deser4
xdes5 ds5 ck125 ckl d5 d13 d21 d29 vdd vss deser4
xdes6 ds6 ck125 ckl d6 d14 d22 d30 vdd vss deser4
xdes7 ds7 ck125 ckl d7 d15 d23 d31 vdd vss deser4
xld30 ld30 d30 vdd vss sg13g2_inv_1
xld31 ld31 d31 vdd vss sg13g2_inv_1
xlck lck ck312 vdd vss sg13g2_inv_1
Vmm0c vcc vccm0 dc 0
Vmm0d vdd vddm0 dc 0
Rm0p me_sp im0_p 250
Rm0n me_sn im0_n 250
xmon0 im0_p im0_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon0 ibm0 vccm0 vddm0 vss mon
xlm0 lm0 mon0 vdd vss sg13g2_inv_1
Rm1p mo_sp im1_p 250
Rm1n mo_sn im1_n 250
xmon1 im1_p im1_n ckb_n ckb_p mcq_p mcq_n mck_p mck_n ck125m ckl mon1 ibm1 vcc vdd vss mon
xlm1 lm1 mon1 vdd vss sg13g2_inv_1
Rm2p me_sp im2_p 250
Rm2n me_sn im2_n 250
xmon2 im2_p im2_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon2 ibm2 vcc vdd vss mon
xlm2 lm2 mon2 vdd vss sg13g2_inv_1
Rm3p mo_sp im3_p 250
Rm3n mo_sn im3_n 250
xmon3 im3_p im3_n ckb_n ckb_p mcq_p mcq_n mck_p mck_n ck125m ckl mon3 ibm3 vcc vdd vss mon
xlm3 lm3 mon3 vdd vss sg13g2_inv_1
Rm4p me_sp im4_p 250
Rm4n me_sn im4_n 250
xmon4 im4_p im4_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon4 ibm4 vcc vdd vss mon
xlm4 lm4 mon4 vdd vss sg13g2_inv_1
.include $ROOT/spice/demux8.sp
* The transient starts from zero (uic: the deck as a whole finds no operating point, as the lane's
* does not); the clock source is therefore DC-coupled at clk_buf's centre-tap level (0.8 vcc), where
* the lane bench's AC-coupled source settles, so that clk_buf's input needs no 50 ns to charge.
.tran 1p 32n 0 2p uic
.control
option method=gear
set num_threads=1
run
let vci = v(xdm.ci_p)-v(xdm.ci_n)
let vc2 = v(c125_p)-v(c125_n)
meas tran a1 when vci=0 rise=1 from=6n
meas tran a11 when vci=0 rise=11 from=6n
meas tran c1 when vc2=0 rise=1 from=6n
meas tran c6 when vc2=0 rise=6 from=6n
let per1 = (a11-a1)/10*1e12
let per2 = (c6-c1)/5*1e12
echo "div1_period_ps = $&per1"
echo "div2_period_ps = $&per2"
let vck = v(ckb_p)-v(ckb_n)
let vce_d = v(xdm.xdiv1.m_n)-v(xdm.xdiv1.emd)
let vce_don = vce_d + 10*(vck gt -0.05)
let vce_c = v(xdm.xdiv1.emd)-v(xdm.xdiv1.tm)
meas tran vdmin min vce_d from=6n to=32n
meas tran vdonmin min vce_don from=6n to=32n
meas tran vcmin min vce_c from=6n to=32n
meas tran tailv min v(xdm.xdiv1.tm) from=6n to=32n
echo "div1_vce_data_min = $&vdmin"
echo "div1_vce_data_on_min = $&vdonmin"
echo "div1_vce_clk_min = $&vcmin"
echo "div1_tail_v_min = $&tailv"
let vbi = v(mci_p)-v(mci_n)
let vbk = v(mck_p)-v(mck_n)
meas tran bmx max vbi from=6n to=32n
meas tran bmn min vbi from=6n to=32n
let bsw = bmx-bmn
echo "cbuf_i_vppd = $&bsw"
meas tran kmx max vbk from=6n to=32n
meas tran kmn min vbk from=6n to=32n
let ksw = kmx-kmn
echo "cbuf_k_vppd = $&ksw"
let vce_bi = v(xdm.xbi.o_n)-v(xdm.xbi.et)
let vce_bf = v(vcc)-v(mci_p)
meas tran bvmin min vce_bi from=6n to=32n
meas tran bvmax max vce_bi from=6n to=32n
meas tran bfmax max vce_bf from=6n to=32n
meas tran bfmin min vce_bf from=6n to=32n
meas tran btail min v(xdm.xbi.et) from=6n to=32n
echo "cbuf_vce_pair_min = $&bvmin"
echo "cbuf_vce_pair_max = $&bvmax"
echo "cbuf_vce_follower_min = $&bfmin"
echo "cbuf_vce_follower_max = $&bfmax"
echo "cbuf_tail_v_min = $&btail"
* rising edge of ci against the rising edge of mci (the buffer's delay)
let vmi = v(mci_p)-v(mci_n)
meas tran tci when vci=0 rise=3 from=6n
meas tran tmi when vmi=0 rise=1 from=$&tci
let bdel = (tmi-tci)*1e12
echo "cbuf_delay_ps = $&bdel"
* mon0's latches: data-pair Vce (collector at the low output) and clock-pair Vce, minima
let va = v(xmon0.n1_n)-v(xmon0.ae)
let vb = v(xmon0.n2_n)-v(xmon0.be)
let vc = v(xmon0.n3_n)-v(xmon0.ce)
let vdd4 = v(xmon0.n4_n)-v(xmon0.de)
let ve = v(xmon0.n5_n)-v(xmon0.ee)
let vac = v(xmon0.ae)-v(xmon0.at)
meas tran ma min va from=6n to=32n
meas tran mb min vb from=6n to=32n
meas tran mc min vc from=6n to=32n
meas tran md min vdd4 from=6n to=32n
meas tran me min ve from=6n to=32n
meas tran mac min vac from=6n to=32n
meas tran mat min v(xmon0.at) from=6n to=32n
echo "mon_vce_l1_data_min = $&ma"
echo "mon_vce_l2_data_min = $&mb"
echo "mon_vce_l3_data_min = $&mc"
echo "mon_vce_l4_data_min = $&md"
echo "mon_vce_l5_data_min = $&me"
echo "mon_vce_l1_clk_min = $&mac"
echo "mon_tail_v_min = $&mat"
meas tran i0c avg i(Vmm0c) from=6n to=32n
meas tran i0d avg i(Vmm0d) from=6n to=32n
let i0cu = i0c*1e6
let i0du = i0d*1e6
echo "mon0_vcc_ua = $&i0cu"
echo "mon0_vdd_ua = $&i0du"
meas tran idm avg i(Vmd) from=6n to=32n
let idmu = idm*1e6
echo "demux8_icc_ua = $&idmu"
* words: read at the falling edges of ck312 after 8 ns
linearize v(vdd) v(ck312) v(mon0) v(mon1) v(mon2) v(mon3) v(mon4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31)
let hv = v(vdd)[0]/2
meas tran tf0 when v(ck312)=$&hv fall=1 from=8n
let nw = floor((32n - 0.2n - tf0)/3.2n) + 1
let mis0 = 0
let mis1 = 0
let mis2 = 0
let mis3 = 0
let mis4 = 0
let bits = vector(32*nw)*0
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let j = 0
while j lt nw
  let ix = floor((tf0 + j*3.2n)/1p + 0.5)
  let b30 = v(d30)[ix] gt hv
  let b31 = v(d31)[ix] gt hv
  let mis0 = mis0 + abs((v(mon0)[ix] gt hv) - b30)
  let mis2 = mis2 + abs((v(mon2)[ix] gt hv) - b30)
  let mis4 = mis4 + abs((v(mon4)[ix] gt hv) - b30)
  let mis1 = mis1 + abs((v(mon1)[ix] gt hv) - b31)
  let mis3 = mis3 + abs((v(mon3)[ix] gt hv) - b31)
  let bits[32*j+0] = v(d0)[ix] gt hv
  let bits[32*j+1] = v(d1)[ix] gt hv
  let bits[32*j+2] = v(d2)[ix] gt hv
  let bits[32*j+3] = v(d3)[ix] gt hv
  let bits[32*j+4] = v(d4)[ix] gt hv
  let bits[32*j+5] = v(d5)[ix] gt hv
  let bits[32*j+6] = v(d6)[ix] gt hv
  let bits[32*j+7] = v(d7)[ix] gt hv
  let bits[32*j+8] = v(d8)[ix] gt hv
  let bits[32*j+9] = v(d9)[ix] gt hv
  let bits[32*j+10] = v(d10)[ix] gt hv
  let bits[32*j+11] = v(d11)[ix] gt hv
  let bits[32*j+12] = v(d12)[ix] gt hv
  let bits[32*j+13] = v(d13)[ix] gt hv
  let bits[32*j+14] = v(d14)[ix] gt hv
  let bits[32*j+15] = v(d15)[ix] gt hv
  let bits[32*j+16] = v(d16)[ix] gt hv
  let bits[32*j+17] = v(d17)[ix] gt hv
  let bits[32*j+18] = v(d18)[ix] gt hv
  let bits[32*j+19] = v(d19)[ix] gt hv
  let bits[32*j+20] = v(d20)[ix] gt hv
  let bits[32*j+21] = v(d21)[ix] gt hv
  let bits[32*j+22] = v(d22)[ix] gt hv
  let bits[32*j+23] = v(d23)[ix] gt hv
  let bits[32*j+24] = v(d24)[ix] gt hv
  let bits[32*j+25] = v(d25)[ix] gt hv
  let bits[32*j+26] = v(d26)[ix] gt hv
  let bits[32*j+27] = v(d27)[ix] gt hv
  let bits[32*j+28] = v(d28)[ix] gt hv
  let bits[32*j+29] = v(d29)[ix] gt hv
  let bits[32*j+30] = v(d30)[ix] gt hv
  let bits[32*j+31] = v(d31)[ix] gt hv
  let j = j + 1
end
let nb = 32*nw
let best = 10000
let bestk = -1
let k = 0
while k lt 127
  let nerr = 0
  let n = 0
  while n lt nb
    let nerr = nerr + abs(bits[n] - pat[k+n])
    let n = n + 1
  end
  if nerr lt best
    let best = nerr
    let bestk = k
  end
  let k = k + 1
end
* the errors of each word at the best start bit (printed as d_word_errors_J)
let j = 0
while j lt nw
  let nwe = 0
  let n = 0
  while n lt 32
    let ia = 32*j + n
    let ip = bestk + ia
    let nwe = nwe + abs(bits[ia] - pat[ip])
    let n = n + 1
  end
  echo "d_word_errors_$&j = $&nwe"
  let j = j + 1
end
echo "mon_words_checked = $&nw"
echo "d_bits_checked = $&nb"
echo "d_errors = $&best"
echo "d_first_bit = $&bestk"
echo "mon0_vs_d30 = $&mis0"
echo "mon2_vs_d30 = $&mis2"
echo "mon4_vs_d30 = $&mis4"
echo "mon1_vs_d31 = $&mis1"
echo "mon3_vs_d31 = $&mis3"
.endc
.end

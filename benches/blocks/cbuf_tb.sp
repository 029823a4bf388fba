cml_cbuf bench: one monitor clock buffer on demux8's first-divider phase, loaded as in the lane
* Input: 2.5 GHz CML-L (common mode vcc - 0.95 V, 225 mV a side: cml_div2's output), 40 ps edges,
* behind 130 ohm (a cml_div2 follower at 0.13 mA, 1/gm about 200 ohm, and its 3 k emitter resistor:
* a Thevenin stand-in). Load: the clock pairs of three monitors' flip-flops (mon0, mon2, mon4 on mci:
* six latches), each an npn13G2 pair with a 0.155 mA tail (cml_demux12's latch, as div_chain.sp's
* demux loads), collectors at vcc - 0.95 V (a latch's data-pair emitter level); the buffer's own 30 fF
* of wire a side.
* Prints: cbuf_out_vppd (peak to peak of out_p - out_n), cbuf_out_vcc_minus_cm (vcc minus the output
* common mode), cbuf_delay_ps (input rising zero crossing to output's), cbuf_rise_ps (20-80 % of the
* output differential), Vce extremes of the input pair (cbuf_vce_pair_min/max, model card range 0.4 to
* 1.6 V) and the followers (cbuf_vce_follower_min/max), the tail and follower-sink NMOS drain minima
* (cbuf_tail_v_min, cbuf_sink_v_min), cbuf_icc_ua (from vcc).
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Iib vdd ib dc 100u
Vinp inp0 0 PULSE({vcc-1.0625} {vcc-0.8375} 0 40p 40p 160p 400p)
Vinn inn0 0 PULSE({vcc-0.8375} {vcc-1.0625} 0 40p 40p 160p 400p)
Rinp inp0 in_p 130
Rinn inn0 in_n 130
Vm vcc vccm dc 0
X1 in_p in_n out_p out_n ib vccm 0 cml_cbuf
Vcl vcl 0 dc {vcc-0.95}
.subckt ldpairs inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 0.155m
.ends
XL1 out_p out_n vcl 0 ldpairs
XL2 out_p out_n vcl 0 ldpairs
XL3 out_p out_n vcl 0 ldpairs
XL4 out_p out_n vcl 0 ldpairs
XL5 out_p out_n vcl 0 ldpairs
XL6 out_p out_n vcl 0 ldpairs
.tran 0.5p 6n
.control
set num_threads=1
run
let vi = v(in_p)-v(in_n)
let vo = v(out_p)-v(out_n)
meas tran omx max vo from=2n to=6n
meas tran omn min vo from=2n to=6n
let osw = omx-omn
echo "cbuf_out_vppd = $&osw"
let cmo = (v(out_p)+v(out_n))/2
meas tran cma avg cmo from=2n to=6n
let dcm = v(vcc)[0]-cma
echo "cbuf_out_vcc_minus_cm = $&dcm"
meas tran ti when vi=0 rise=1 from=2n
meas tran to when vo=0 rise=1 from=$&ti
let del = (to-ti)*1e12
echo "cbuf_delay_ps = $&del"
let l20 = omn+0.2*osw
let l80 = omn+0.8*osw
meas tran r20 when vo=$&l20 rise=1 from=2n
meas tran r80 when vo=$&l80 rise=1 from=$&r20
let tr = (r80-r20)*1e12
echo "cbuf_rise_ps = $&tr"
let vq1 = v(x1.o_n)-v(x1.et)
let vq2 = v(x1.o_p)-v(x1.et)
meas tran p1mn min vq1 from=2n to=6n
meas tran p1mx max vq1 from=2n to=6n
meas tran p2mn min vq2 from=2n to=6n
meas tran p2mx max vq2 from=2n to=6n
let pmn = min(p1mn, p2mn)
let pmx = max(p1mx, p2mx)
echo "cbuf_vce_pair_min = $&pmn"
echo "cbuf_vce_pair_max = $&pmx"
let vf1 = v(vccm)-v(out_p)
meas tran f1mn min vf1 from=2n to=6n
meas tran f1mx max vf1 from=2n to=6n
echo "cbuf_vce_follower_min = $&f1mn"
echo "cbuf_vce_follower_max = $&f1mx"
meas tran tmn min v(x1.et) from=2n to=6n
meas tran smn min v(x1.xo_p) from=2n to=6n
echo "cbuf_tail_v_min = $&tmn"
echo "cbuf_sink_v_min = $&smn"
meas tran icc avg i(Vm) from=2n to=6n
let iccu = icc*1e6
echo "cbuf_icc_ua = $&iccu"
.endc
.end

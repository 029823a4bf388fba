dfe_loop: the direct-feedback tap-1 loop of dfe_half, D_o -> tap_sel e -> dfe_sum e -> lat_in1 D_e -> D_e
* Two dfe_half (e and o: the drawn half's extraction, which the netlist of signoff/crestrx_dfe.toml
* holds, or spice/dfe_half.sp where it does not) wired as in the lane, with their real next stages: the
* other half's tap_sel, the error slicers E_e/E_o behind their lat_in1, the spare S (two-input
* lat_in on both summers, listening to summer e as when idle: an on switch on e, an off one on o),
* data_sel e/o (tap_sel cells) feeding tap 2 and 20 fF per side of route to the demultiplexer.
* Clock: 5 GHz, +-0.25 V a side behind 50 ohm, 30 ps edges, AC-coupled into clk_buf; cka to the
* first latches, ckb to the L2s, as in the lane (D_o transparent while cka_p > cka_n).
* Codes: half e tap 1 = +31 (the largest code; a positive code cancels positive post-cursor ISI),
* tap 2 = 0; half o tap 1 = 0 and tap 2 = 0, so that D_o's input is the bench's own: every trim 0.
* Input: summer e's main input at the CTLE output common mode (vcc - 0.2 V, 200 ohm a side, the
* CTLE's load); summer o's input toggles every 200 ps so that D_o decides +20 / -20 mV alternately,
* its transitions reaching D_o's latch input half a UI (50 ps) before each D_o decision, as a bit
* boundary does when the clock samples the eye's centre. Its
* amplitude is set from summer o's DC gain to D_o's latch input (the start's, self-heating off)
* and printed as measured at D_o's sampling instant (do_input_mv).
* Run by benches/dfe/dfe_loop.py (a command bench: this deck has no operating point of its own
* with the second-cut latches; the script solves it in partitions and holds it by .ic, see
* docs/notes/dfe_loop-partitioned-start.md). It adds the corner's header and the cells.
* The measurement (benches/dfe/loop_measure.py, called by dfe_loop.py) reads loop.txt: from each falling 50 %
* crossing of D_o's clock at its pins to the last instant, before D_e samples 100 ps later, at which
* D_e's latch input (behind lat_in1) is outside 5 % of its tap-1 step around the value a held
* decision of that sign settles to (from the two clock stops).
* `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C` (2026-12-21): on this tree's schematic
* half tap1_loop_ps 66.6 tt, 52.0 fast; on the drawn half's extraction (this tree's drawing, in
* the clean-clone CI rehearsal of commit 0e37317) 93.4 tt, 100 slow (not settled within the UI),
* 73.1 fast: over the 80 ps limit at tt and slow (docs/notes/dfe_half-loop-coupling.md; on the
* schematic cells of 2026-12-20: 71.0 / 87.9 / 55.3, docs/notes/dfe_loop-slow-tail-cause.md).
* Cost: signoff/crestrx_dfe.toml's comment.
.include $ROOT/spice/slicers.sp
.param tdel=100p
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvdb vdb 0 {vdd}
* ---- bias: 100 uA into every ib pin (the bias block's outputs) ----
Iibse vdb ibse 100u
Iibt1e vdb ibt1e 100u
Iibt2e vdb ibt2e 100u
Iibtse vdb ibtse 100u
Iibl1e vdb ibl1e 100u
Iibl2e vdb ibl2e 100u
Iibtre vdb ibtre 100u
Iibso vdb ibso 100u
Iibt1o vdb ibt1o 100u
Iibt2o vdb ibt2o 100u
Iibtso vdb ibtso 100u
Iibl1o vdb ibl1o 100u
Iibl2o vdb ibl2o 100u
Iibtro vdb ibtro 100u
Iibee vdb ibee 100u
Iibeet vdb ibeet 100u
Iibeo vdb ibeo 100u
Iibeot vdb ibeot 100u
Iibs1 vdb ibs1 100u
Iibs2 vdb ibs2 100u
Iibst vdb ibst 100u
Iibdse vdb ibdse 100u
Iibdso vdb ibdso 100u
Iibck vdb ibck 100u
* ---- static codes and selects, 0 / vdd through 1 kohm ----
Rhi1 vdb ke1 1k
Rk0 0 k0 1k
Rsel1 0 sel_de 1k
Rsel2 0 sel_do 1k
Rcal 0 cal0 1k
Rpd 0 pdx 1k
Rsodd 0 s_odd 1k
Rseven vdb s_even 1k
* ---- clock: clk_buf from a 50 ohm source, AC-coupled (as in the lane) ----
* The sources sit at 0 V at the operating point (so the coupling capacitors hold no offset) and
* step to their low level 60 ps before the first rising edge, with the same 30 ps edge.
* The clock stops twice at its low level (D_o holding, D_e transparent): from 1.43 to 1.9 ns after
* D_o's decision at 1.425 ns, and from 2.03 ns to the end after its opposite decision at 2.025 ns.
* There D_e's input settles to the value a held decision of each sign gives: the measurement's
* reference for "settled" (a decision is held for only 100 ps while the clock runs).
vsqc sqc 0 pulse(-1 1 {tdel} 30p 30p 70p 200p)
rsqc sqc 0 1k
Bckp ckp_s 0 V = ((time > {tdel+1330p}) && (time < {tdel+1800p})) || (time > {tdel+1930p}) ? -0.25 : 0.25*v(sqc)*min(1, max(0, (time - {tdel} + 60p)/30p))
Bckn ckn_s 0 V = ((time > {tdel+1330p}) && (time < {tdel+1800p})) || (time > {tdel+1930p}) ? 0.25 : -0.25*v(sqc)*min(1, max(0, (time - {tdel} + 60p)/30p))
rckp ckp_s ckp_r 50
rckn ckn_s ckn_r 50
cckp ckp_r ck_p 100n
cckn ckn_r ck_n 100n
xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ibck vcc 0 clk_buf
* ---- main inputs (CTLE output stand-ins, 200 ohm a side) ----
Vcme cme 0 {vcc-0.2}
Rinep cme ine_p 200
Rinen cme ine_n 200
Vsq sq 0 pulse(-1 1 {tdel+40p} 30p 30p 170p 400p)
Rsq sq 0 1k
* the amplitude is the voltage of Vamp (dfe_loop.py writes it from summer o's DC gain at the start)
Vamp ampx 0 0.04
Bop inos_p 0 V = {vcc-0.2} + 0.5*v(ampx)*v(sq)
Bon inos_n 0 V = {vcc-0.2} - 0.5*v(ampx)*v(sq)
Rinop inos_p ino_p 200
Rinon inos_n ino_n 200
* ---- half e: summer e, tap 1 from D_o (tap_sel e), D_e samples on the rising edge (cka swapped) ----
xhe ine_p ine_n de_p de_n se_p se_n qdo_p qdo_n qs_p qs_n sel_do
+ cka_n cka_p ckb_p ckb_n qde_p qde_n q2de_p q2de_n vcc cal0 cal0 lee_p lee_n
+ ke1 ke1 ke1 ke1 ke1 k0 k0 k0 k0 k0 k0 k0 pdx
+ k0 k0 k0 k0 k0 k0 k0 pdx
+ ibse ibt1e ibt2e ibtse ibl1e ibl2e ibtre vcc vdd 0 dfe_half
* ---- half o: summer o, tap 1 from D_e (tap_sel o), D_o samples on the falling edge ----
xho ino_p ino_n do_p do_n so_p so_n qde_p qde_n qs_p qs_n sel_de
+ cka_p cka_n ckb_n ckb_p qdo_p qdo_n q2do_p q2do_n vcc cal0 cal0 leo_p leo_n
+ k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 pdx
+ k0 k0 k0 k0 k0 k0 k0 pdx
+ ibso ibt1o ibt2o ibtso ibl1o ibl2o ibtro vcc vdd 0 dfe_half
* ---- error slicers behind their lat_in1 (in the halves) ----
xee lee_p lee_n cka_n cka_p qee_p qee_n k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 pdx ibee ibeet vcc vdd 0 slicer_e
xeo leo_p leo_n cka_p cka_n qeo_p qeo_n k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 pdx ibeo ibeot vcc vdd 0 slicer_e
* ---- spare S on summer e (selb = s_odd low), even edge, as when idle ----
xsp se_p se_n so_p so_n vcc s_odd cal0 cka_p cka_n s_even s_odd qs_p qs_n q2s_p q2s_n
+ k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 k0 pdx ibs1 ibs2 ibst vcc vdd 0 slicer_s
* ---- data_sel e / o: tap 2 of their summer and the demultiplexer (20 fF of route a side) ----
xdse q2de_p q2de_n q2s_p q2s_n sel_de de_p de_n ibdse vcc vdd 0 tap_sel
xdso q2do_p q2do_n q2s_p q2s_n sel_do do_p do_n ibdso vcc vdd 0 tap_sel
Cdep de_p 0 20f
Cden de_n 0 20f
Cdop do_p 0 20f
Cdon do_n 0 20f
* wire estimates between the drawn halves and their neighbours (0.1 fF/um of Metal2/3; inside a
* half the extraction has its wires): 50 um of tap-1 feedback from each half's data latch to the
* other half's tap_sel, 50 um from each L2 to its data_sel, 30 um from each summer to the spare's
* lat_in (as in spice/crestrx_lane.sp; the 20 fF above stand for the route to the demultiplexer)
cwqde1 qde_p 0 5f
cwqde2 qde_n 0 5f
cwqdo1 qdo_p 0 5f
cwqdo2 qdo_n 0 5f
cwq2e1 q2de_p 0 5f
cwq2e2 q2de_n 0 5f
cwq2o1 q2do_p 0 5f
cwq2o2 q2do_n 0 5f
cwse1 se_p 0 3f
cwse2 se_n 0 3f
cwso1 so_p 0 3f
cwso2 so_n 0 3f
.control
set num_threads=1
* gear: the trapezoidal rule crawled at the fast corner (docs/notes/dfe_loop-fast-trapezoidal-stall.md)
option reltol=1e-4 method=gear
* no op here: benches/dfe/dfe_loop.py solves the start, sets Vamp from summer o's DC gain and
* holds the start's nodes by .ic for this transient's operating point
tran 0.25p 2.5n
let vck = v(cka_p) - v(cka_n)
let vde = v(xhe.ld_p) - v(xhe.ld_n)
let vdo = v(xho.ld_p) - v(xho.ld_n)
let vse = v(se_p) - v(se_n)
let vt1 = v(xhe.t1_p) - v(xhe.t1_n)
let vqdo = v(qdo_p) - v(qdo_n)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vck vde vdo vse vt1 vqdo
* HBT Vce: summer e main pair and tap-1 pair A over the run
let vcem1 = v(se_n) - v(xhe.xsum.em1)
let vcet1 = v(se_p) - v(xhe.it1p)
let vcet2 = v(se_n) - v(xhe.it1p)
meas tran vce_m1_min min vcem1 from=0.5n to=2.5n
meas tran vce_t1a_min min vcet1 from=0.5n to=2.5n
meas tran vce_t1a2_min min vcet2 from=0.5n to=2.5n
meas tran vce_t1a_max max vcet1 from=0.5n to=2.5n
let cm_se = (v(se_p) + v(se_n))/2 - v(vcc)
meas tran sum_cm_v avg cm_se from=0.5n to=2.5n
.endc
.end

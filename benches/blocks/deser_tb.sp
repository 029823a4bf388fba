deser4 x8 + wordclk bench: 1.25 GHz CMOS clock, eight 1.25 Gb/s streams, word check at the 312.5 MHz clock
* Stand-in sources for the cml2cmos outputs: 0/{vdd} with 50 ps edges through 200 ohm (data) and
* 100 ohm (clock). Clock rising edges (50 %) at t0 + j T, t0 = 1025 ps, T = 800 ps. The serial PRBS7
* (x^7 + x^6 + 1, seed 1111111) is split so that stream i carries serial bit 8m + i as its bit m, which
* is driven from half a period before edge m to half a period after it (changes on ck's falling edges).
* Next stages: every q goes into one sg13g2_dfrbpq_1 of the retiming logic clocked by ck312.
* Check, for every ck312 rising edge at time tk after the first words: the load edge is
* L = floor((tk - t0)/T) - 2 (ck312 rises two ck cycles after the load), and deser4 i must show
* q0..q3 = bit L-4 .. L-1 of stream i at tk; the retiming flops must show the same word at tk + 2T.
* Printed: words and bits checked, errors on q and on the retimed word, the ld and ck312 timing
* against the ck edge at the bench's clock node, the ld period, and the vdd current.
Vvdd vdd 0 {vdd}
Vck sck 0 PULSE(0 {vdd} 1000p 50p 50p 350p 800p)
Rck sck ck 100
Vd0 sd0 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 3800p 0 3850p {vdd} 4600p {vdd} 4650p 0 5400p 0 5450p {vdd} 7000p {vdd} 7050p 0 8600p 0 8650p {vdd} 11000p {vdd} 11050p 0 11800p 0 11850p {vdd} 12600p {vdd} 12650p 0 13400p 0 13450p {vdd} 14200p {vdd} 14250p 0 15800p 0 15850p {vdd} 19800p {vdd} 19850p 0 20600p 0 20650p {vdd} 21400p {vdd} 21450p 0 24600p 0 24650p {vdd} 27000p {vdd} 27050p 0 29400p 0 29450p {vdd} 30200p {vdd} 30250p 0 31800p 0 31850p {vdd} 32600p {vdd} 32650p 0 34200p 0 34250p {vdd} 35800p {vdd} 35850p 0 36600p 0 36650p {vdd} 38200p {vdd} 38250p 0 39000p 0 39050p {vdd} 39800p {vdd} 39850p 0 40600p 0 40650p {vdd})
Rd0 sd0 d0 200
Vd1 sd1 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 3000p 0 3050p {vdd} 7000p {vdd} 7050p 0 7800p 0 7850p {vdd} 8600p {vdd} 8650p 0 11800p 0 11850p {vdd} 14200p {vdd} 14250p 0 16600p 0 16650p {vdd} 17400p {vdd} 17450p 0 19000p 0 19050p {vdd} 19800p {vdd} 19850p 0 21400p 0 21450p {vdd} 23000p {vdd} 23050p 0 23800p 0 23850p {vdd} 25400p {vdd} 25450p 0 26200p 0 26250p {vdd} 27000p {vdd} 27050p 0 27800p 0 27850p {vdd} 29400p {vdd} 29450p 0 30200p 0 30250p {vdd} 33400p {vdd} 33450p 0 34200p 0 34250p {vdd} 35800p {vdd} 35850p 0 38200p 0 38250p {vdd} 39800p {vdd} 39850p 0 40600p 0 40650p {vdd} 41400p {vdd} 41450p 0)
Rd1 sd1 d1 200
Vd2 sd2 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 3800p 0 3850p {vdd} 4600p {vdd} 4650p 0 6200p 0 6250p {vdd} 7000p {vdd} 7050p 0 8600p 0 8650p {vdd} 10200p {vdd} 10250p 0 11000p 0 11050p {vdd} 12600p {vdd} 12650p 0 13400p 0 13450p {vdd} 14200p {vdd} 14250p 0 15000p 0 15050p {vdd} 16600p {vdd} 16650p 0 17400p 0 17450p {vdd} 20600p {vdd} 20650p 0 21400p 0 21450p {vdd} 23000p {vdd} 23050p 0 25400p 0 25450p {vdd} 27000p {vdd} 27050p 0 27800p 0 27850p {vdd} 28600p {vdd} 28650p 0 30200p 0 30250p {vdd} 31000p {vdd} 31050p 0 31800p 0 31850p {vdd} 34200p {vdd} 34250p 0 35000p 0 35050p {vdd} 37400p {vdd} 37450p 0 39000p 0 39050p {vdd} 40600p {vdd} 40650p 0)
Rd2 sd2 d2 200
Vd3 sd3 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 2200p 0 2250p {vdd} 3800p {vdd} 3850p 0 4600p 0 4650p {vdd} 7800p {vdd} 7850p 0 8600p 0 8650p {vdd} 10200p {vdd} 10250p 0 12600p 0 12650p {vdd} 14200p {vdd} 14250p 0 15000p 0 15050p {vdd} 15800p {vdd} 15850p 0 17400p 0 17450p {vdd} 18200p {vdd} 18250p 0 19000p 0 19050p {vdd} 21400p {vdd} 21450p 0 22200p 0 22250p {vdd} 24600p {vdd} 24650p 0 26200p 0 26250p {vdd} 27800p {vdd} 27850p 0 29400p 0 29450p {vdd} 30200p {vdd} 30250p 0 31000p 0 31050p {vdd} 31800p {vdd} 31850p 0 32600p 0 32650p {vdd} 33400p {vdd} 33450p 0 34200p 0 34250p {vdd} 39800p {vdd} 39850p 0)
Rd3 sd3 d3 200
Vd4 sd4 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 2200p 0 2250p {vdd} 3000p {vdd} 3050p 0 4600p 0 4650p {vdd} 5400p {vdd} 5450p 0 6200p 0 6250p {vdd} 8600p {vdd} 8650p 0 9400p 0 9450p {vdd} 11800p {vdd} 11850p 0 13400p 0 13450p {vdd} 15000p {vdd} 15050p 0 16600p 0 16650p {vdd} 17400p {vdd} 17450p 0 18200p 0 18250p {vdd} 19000p {vdd} 19050p 0 19800p 0 19850p {vdd} 20600p {vdd} 20650p 0 21400p 0 21450p {vdd} 27000p {vdd} 27050p 0 31800p 0 31850p {vdd} 32600p {vdd} 32650p 0 36600p 0 36650p {vdd} 38200p {vdd} 38250p 0 41400p 0 41450p {vdd})
Rd4 sd4 d4 200
Vd5 sd5 0 PWL(0p {vdd} 2200p {vdd} 2250p 0 3800p 0 3850p {vdd} 4600p {vdd} 4650p 0 5400p 0 5450p {vdd} 6200p {vdd} 6250p 0 7000p 0 7050p {vdd} 7800p {vdd} 7850p 0 8600p 0 8650p {vdd} 14200p {vdd} 14250p 0 19000p 0 19050p {vdd} 19800p {vdd} 19850p 0 23800p 0 23850p {vdd} 25400p {vdd} 25450p 0 28600p 0 28650p {vdd} 29400p {vdd} 29450p 0 30200p 0 30250p {vdd} 31000p {vdd} 31050p 0 33400p 0 33450p {vdd} 36600p {vdd} 36650p 0 38200p 0 38250p {vdd} 39000p {vdd} 39050p 0 41400p 0 41450p {vdd})
Rd5 sd5 d5 200
Vd6 sd6 0 PWL(0p {vdd} 1400p {vdd} 1450p 0 6200p 0 6250p {vdd} 7000p {vdd} 7050p 0 11000p 0 11050p {vdd} 12600p {vdd} 12650p 0 15800p 0 15850p {vdd} 16600p {vdd} 16650p 0 17400p 0 17450p {vdd} 18200p {vdd} 18250p 0 20600p 0 20650p {vdd} 23800p {vdd} 23850p 0 25400p 0 25450p {vdd} 26200p {vdd} 26250p 0 28600p 0 28650p {vdd} 29400p {vdd} 29450p 0 30200p 0 30250p {vdd} 31800p {vdd} 31850p 0 33400p 0 33450p {vdd} 35800p {vdd} 35850p 0 36600p 0 36650p {vdd} 37400p {vdd} 37450p 0 38200p 0 38250p {vdd} 39000p {vdd} 39050p 0 40600p 0 40650p {vdd})
Rd6 sd6 d6 200
Vd7 sd7 0 PWL(0p 0 3000p 0 3050p {vdd} 3800p {vdd} 3850p 0 4600p 0 4650p {vdd} 5400p {vdd} 5450p 0 7800p 0 7850p {vdd} 11000p {vdd} 11050p 0 12600p 0 12650p {vdd} 13400p {vdd} 13450p 0 15800p 0 15850p {vdd} 16600p {vdd} 16650p 0 17400p 0 17450p {vdd} 19000p {vdd} 19050p 0 20600p 0 20650p {vdd} 23000p {vdd} 23050p 0 23800p 0 23850p {vdd} 24600p {vdd} 24650p 0 25400p 0 25450p {vdd} 26200p {vdd} 26250p 0 27800p 0 27850p {vdd} 31800p {vdd} 31850p 0 32600p 0 32650p {vdd} 33400p {vdd} 33450p 0 36600p 0 36650p {vdd} 39000p {vdd} 39050p 0 41400p 0 41450p {vdd})
Rd7 sd7 d7 200
XD0 d0 ck ld q00 q01 q02 q03 vdd 0 deser4
XD1 d1 ck ld q10 q11 q12 q13 vdd 0 deser4
XD2 d2 ck ld q20 q21 q22 q23 vdd 0 deser4
XD3 d3 ck ld q30 q31 q32 q33 vdd 0 deser4
XD4 d4 ck ld q40 q41 q42 q43 vdd 0 deser4
XD5 d5 ck ld q50 q51 q52 q53 vdd 0 deser4
XD6 d6 ck ld q60 q61 q62 q63 vdd 0 deser4
XD7 d7 ck ld q70 q71 q72 q73 vdd 0 deser4
XW ck ld ck312 vdd 0 wordclk
XR00 r00 ck312 q00 vdd vdd 0 sg13g2_dfrbpq_1
XR01 r01 ck312 q01 vdd vdd 0 sg13g2_dfrbpq_1
XR02 r02 ck312 q02 vdd vdd 0 sg13g2_dfrbpq_1
XR03 r03 ck312 q03 vdd vdd 0 sg13g2_dfrbpq_1
XR10 r10 ck312 q10 vdd vdd 0 sg13g2_dfrbpq_1
XR11 r11 ck312 q11 vdd vdd 0 sg13g2_dfrbpq_1
XR12 r12 ck312 q12 vdd vdd 0 sg13g2_dfrbpq_1
XR13 r13 ck312 q13 vdd vdd 0 sg13g2_dfrbpq_1
XR20 r20 ck312 q20 vdd vdd 0 sg13g2_dfrbpq_1
XR21 r21 ck312 q21 vdd vdd 0 sg13g2_dfrbpq_1
XR22 r22 ck312 q22 vdd vdd 0 sg13g2_dfrbpq_1
XR23 r23 ck312 q23 vdd vdd 0 sg13g2_dfrbpq_1
XR30 r30 ck312 q30 vdd vdd 0 sg13g2_dfrbpq_1
XR31 r31 ck312 q31 vdd vdd 0 sg13g2_dfrbpq_1
XR32 r32 ck312 q32 vdd vdd 0 sg13g2_dfrbpq_1
XR33 r33 ck312 q33 vdd vdd 0 sg13g2_dfrbpq_1
XR40 r40 ck312 q40 vdd vdd 0 sg13g2_dfrbpq_1
XR41 r41 ck312 q41 vdd vdd 0 sg13g2_dfrbpq_1
XR42 r42 ck312 q42 vdd vdd 0 sg13g2_dfrbpq_1
XR43 r43 ck312 q43 vdd vdd 0 sg13g2_dfrbpq_1
XR50 r50 ck312 q50 vdd vdd 0 sg13g2_dfrbpq_1
XR51 r51 ck312 q51 vdd vdd 0 sg13g2_dfrbpq_1
XR52 r52 ck312 q52 vdd vdd 0 sg13g2_dfrbpq_1
XR53 r53 ck312 q53 vdd vdd 0 sg13g2_dfrbpq_1
XR60 r60 ck312 q60 vdd vdd 0 sg13g2_dfrbpq_1
XR61 r61 ck312 q61 vdd vdd 0 sg13g2_dfrbpq_1
XR62 r62 ck312 q62 vdd vdd 0 sg13g2_dfrbpq_1
XR63 r63 ck312 q63 vdd vdd 0 sg13g2_dfrbpq_1
XR70 r70 ck312 q70 vdd vdd 0 sg13g2_dfrbpq_1
XR71 r71 ck312 q71 vdd vdd 0 sg13g2_dfrbpq_1
XR72 r72 ck312 q72 vdd vdd 0 sg13g2_dfrbpq_1
XR73 r73 ck312 q73 vdd vdd 0 sg13g2_dfrbpq_1
.include $ROOT/spice/deser4.sp
.include $ROOT/spice/wordclk.sp
.tran 5p 42n
.control
set num_threads=1
run
meas tran ivdd AVG i(Vvdd) FROM=5n TO=42n
let deser_ivdd_ma = -ivdd*1e3
linearize v(ck) v(ld) v(ck312) v(vdd) v(q00) v(r00) v(q01) v(r01) v(q02) v(r02) v(q03) v(r03) v(q10) v(r10) v(q11) v(r11) v(q12) v(r12) v(q13) v(r13) v(q20) v(r20) v(q21) v(r21) v(q22) v(r22) v(q23) v(r23) v(q30) v(r30) v(q31) v(r31) v(q32) v(r32) v(q33) v(r33) v(q40) v(r40) v(q41) v(r41) v(q42) v(r42) v(q43) v(r43) v(q50) v(r50) v(q51) v(r51) v(q52) v(r52) v(q53) v(r53) v(q60) v(r60) v(q61) v(r61) v(q62) v(r62) v(q63) v(r63) v(q70) v(r70) v(q71) v(r71) v(q72) v(r72) v(q73) v(r73)
let vhl = mean(v(vdd))/2
let ckn = v(ck) - vhl
let ldn = v(ld) - vhl
let c3n = v(ck312) - vhl
compose bits0 values 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1
compose bits1 values 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0
compose bits2 values 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0
compose bits3 values 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0
compose bits4 values 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
compose bits5 values 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1
compose bits6 values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1
compose bits7 values 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1
let t0 = 1025p
let tp = 800p
let nw = 0
let nbit = 0
let errq = 0
let errr = 0
let k = 1
while k <= 12
  set kk = "$&k"
  meas tran tk TRIG AT=0 TARG c3n VAL=0 RISE=$kk
  let lL = floor((tk - t0)/tp + 0.001) - 2
  if lL ge 4
    if tk + 2*tp lt 41.5n
      let idx = floor(tk/5p + 0.5)
      let idr = floor((tk + 2*tp)/5p + 0.5)
      let bx = bits0[lL-4+0]
      let qv = v(q00)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r00)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits0[lL-4+1]
      let qv = v(q01)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r01)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits0[lL-4+2]
      let qv = v(q02)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r02)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits0[lL-4+3]
      let qv = v(q03)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r03)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits1[lL-4+0]
      let qv = v(q10)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r10)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits1[lL-4+1]
      let qv = v(q11)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r11)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits1[lL-4+2]
      let qv = v(q12)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r12)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits1[lL-4+3]
      let qv = v(q13)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r13)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits2[lL-4+0]
      let qv = v(q20)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r20)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits2[lL-4+1]
      let qv = v(q21)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r21)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits2[lL-4+2]
      let qv = v(q22)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r22)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits2[lL-4+3]
      let qv = v(q23)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r23)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits3[lL-4+0]
      let qv = v(q30)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r30)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits3[lL-4+1]
      let qv = v(q31)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r31)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits3[lL-4+2]
      let qv = v(q32)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r32)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits3[lL-4+3]
      let qv = v(q33)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r33)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits4[lL-4+0]
      let qv = v(q40)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r40)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits4[lL-4+1]
      let qv = v(q41)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r41)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits4[lL-4+2]
      let qv = v(q42)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r42)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits4[lL-4+3]
      let qv = v(q43)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r43)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits5[lL-4+0]
      let qv = v(q50)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r50)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits5[lL-4+1]
      let qv = v(q51)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r51)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits5[lL-4+2]
      let qv = v(q52)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r52)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits5[lL-4+3]
      let qv = v(q53)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r53)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits6[lL-4+0]
      let qv = v(q60)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r60)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits6[lL-4+1]
      let qv = v(q61)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r61)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits6[lL-4+2]
      let qv = v(q62)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r62)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits6[lL-4+3]
      let qv = v(q63)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r63)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits7[lL-4+0]
      let qv = v(q70)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r70)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits7[lL-4+1]
      let qv = v(q71)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r71)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits7[lL-4+2]
      let qv = v(q72)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r72)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let bx = bits7[lL-4+3]
      let qv = v(q73)[idx]
      let errq = errq + ((qv gt vhl) ne bx)
      let rv = v(r73)[idr]
      let errr = errr + ((rv gt vhl) ne bx)
      let nw = nw + 1
      let nbit = nbit + 32
    end
  end
  let k = k + 1
end
echo "deser_words_checked = $&nw"
echo "deser_bits_checked = $&nbit"
echo "deser_q_errors = $&errq"
echo "deser_retimed_errors = $&errr"
* timing of ld and ck312 against the ck edge that launches them (ck at the bench's clock node, 50 %)
meas tran tld2 TRIG AT=0 TARG ldn VAL=0 RISE=2
meas tran tld3 TRIG AT=0 TARG ldn VAL=0 RISE=3
meas tran tldf TRIG AT=0 TARG ldn VAL=0 FALL=3
meas tran tc3 TRIG AT=0 TARG c3n VAL=0 RISE=3
let ejl = floor((tld3 - t0)/tp)
let wordclk_ld_rise_after_ck_ps = (tld3 - t0 - ejl*tp)*1e12
let ejf = floor((tldf - t0)/tp)
let wordclk_ld_fall_after_ck_ps = (tldf - t0 - ejf*tp)*1e12
let ejc = floor((tc3 - t0)/tp)
let wordclk_ck312_rise_after_ck_ps = (tc3 - t0 - ejc*tp)*1e12
let wordclk_ck312_rise_after_ld_rise_cycles = ejc - ejl
let wordclk_ld_period_ps = (tld3 - tld2)*1e12
echo "wordclk_ld_rise_after_ck_ps = $&wordclk_ld_rise_after_ck_ps"
echo "wordclk_ld_fall_after_ck_ps = $&wordclk_ld_fall_after_ck_ps"
echo "wordclk_ck312_rise_after_ck_ps = $&wordclk_ck312_rise_after_ck_ps"
echo "wordclk_ck312_rise_after_ld_rise_cycles = $&wordclk_ck312_rise_after_ld_rise_cycles"
echo "wordclk_ld_period_ps = $&wordclk_ld_period_ps"
echo "deser_ivdd_ma = $&deser_ivdd_ma"
quit
.endc
.end

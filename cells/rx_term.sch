v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: 100 ohm differential input termination, centre-tapped.
Ports (contract order): in_p in_n vtt vss.
- R1, R2: 50 ohm each in rppd, every one four parallel 200 ohm heads-and-body units:
  w = 4 um, l = 2.82 um, m = 4. One unit: 2 heads x 35 ohm.um / 4 um = 17.5 ohm plus
  260 ohm/sq x 2.82 / 4.006 = 183 ohm body, 200.5 ohm; four in parallel 50.1 ohm.
  Measured (0.1 V DC): 49.9 ohm tt, 54.9 ohm slow (wcs, 100 C), 45.3 ohm fast (bcs, 0 C).
  Signal current at 800 mVppd differential is +-4 mA per side over 16 um of width.
- Cdec: vtt decoupled to vss by cap_cmim 3 x (26 x 26 um) = 3.05 pF tt (2.75 / 3.36 pF at
  bcs / wcs); with the 50 ohm halves its common-mode corner is about 1 GHz, and vtt's own
  source (the bias block's divider, a few kohm) sets the low-frequency common mode.
- vtt comes from the bias block (about vcc - 0.5 V, high impedance): the channel reaches the
  pads through AC-coupling capacitors, so the line's DC level is vtt. The DC current here is
  only the CTLE's base current (a few uA per side), flowing from vtt.
- No wire load: no net is driven by this cell (in_p/in_n are driven through the pads, whose
  rx_pad carries the core-side wire; vtt is driven by the bias block).
No HBT or MOS here.} -200 200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=in_p}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=in_n}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vtt}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vtt}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=4e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vtt}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cdec model=cap_cmim w=26e-6 l=26e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vtt}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}

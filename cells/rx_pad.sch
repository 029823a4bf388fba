v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_pad: one receiver input pad (rxp or rxn side) with its ESD and the wire to the core.
Ports (contract order): pad core vcc vss.
- Cpad: bond-pad capacitance. The kit's bondpad model is empty, so the pad is estimated here:
  an 80 x 80 um TopMetal2 pad over substrate, from the kit's Magic extraction rules for
  topmetal2 to substrate (3.233 aF/um2 area, 31.175 aF/um perimeter):
  6400 um2 x 3.233 aF + 320 um x 31.175 aF = 20.7 + 10.0 = 30.7 fF,
  modelled as a cap_cmim of 4.47 x 4.47 um (30.7 fF typical, +-10 % at bcs/wcs).
- ESD: the kit's diodevdd_2kv (pad to vcc) m=4 and diodevss_2kv (pad to vss) m=5.
  Measured at the operating point (pad at vtt = 0.8 vcc, 1 GHz): diodevdd_2kv 25.3 fF and
  diodevss_2kv 21.7 fF each at tt, so 4 x 25.3 + 5 x 21.7 = 210 fF of ESD per side at tt
  (218 fF slow, 205 fF fast); about 287 fF at zero bias. The vss diode sits at 2 V of reverse
  bias and the vcc diode at 0.5 V, hence one more vss diode to reach 200 fF.
- R1: the short pad-to-core wire, an rsil 10 x 2 um (about 2.3 ohm), so that pad (ESD, bond
  pad) and core (termination, CTLE input) are separate nodes of one short wide wire.
- Cw1: wire load on core, 10 fF for about 100 um of Metal3 (0.1 fF/um) from the pad cell to
  the termination and the CTLE input.
- Cw2: wire load on pad, 50 fF for the metal from the bond pad to the nine ESD cells: a 10 um
  wide Metal3 strap (wide for the ESD current) of about 250 um in all (along the row of four
  diodevdd_2kv and the row of five diodevss_2kv cells, each cell about 10 x 37 um, 2 x 110 um,
  plus 30 um to the pad edge). From the kit's Magic extraction rules for metal3 to substrate
  (12.0 aF/um2 area, 31.4 aF/um perimeter): 2500 um2 x 12.0 aF + 520 um x 31.4 aF = 30 + 16 fF,
  plus the via stacks to the diodes and the pad, about 50 fF. An estimate until the pad cell
  is drawn. Return loss with it (frontend_rl.sp): see docs/notes/rx_pad-esd-wire.md.
No HBT or MOS here; the diodes see at most vcc across them.} -200 200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=core}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=vcc}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cpad model=cap_cmim w=4.47e-6 l=4.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 200 0 0 0 {name=D1 model=diodevdd_2kv m=4 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=pad}
C {lab_pin.sym} 170 0 0 0 {name=l5 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 400 0 0 0 {name=D2 model=diodevss_2kv m=5 spiceprefix=X}
C {lab_pin.sym} 370 0 0 0 {name=l6 lab=vcc}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=R1 w=10e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=pad}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=core}
C {capa.sym} 800 0 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=core}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
C {capa.sym} 1000 0 0 0 {name=Cw2 m=1 value=50f}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=vss}

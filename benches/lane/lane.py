#!/usr/bin/env python3
"""The lane bench: the whole receiver on transistors carrying PRBS7 through the channel.

Run by signoff as a command bench (`signoff run` / `signoff sim ... lane`): it writes its own
ngspice deck around $SIGNOFF_HEADER (the corner's kit models, .temp, vdd and vcc) and
$SIGNOFF_NETLIST (every leaf cell's netlist), with the hand-written SPICE levels of spice/, the
channel of channel/ and the bench's own sources:

  transmitter: PRBS7, 800 mVppd into a matched load (Thevenin +-0.4 V per side behind 50 ohm),
               30 ps edges, AC-coupled (board capacitors) into the channel
  clock:       5 GHz differential, 50 ohm per side, 30 ps edges, into clk_buf
  iref:        100 uA into the pin, with 1 Mohm of source resistance
  codes:       static 0 / vdd levels through 1 kohm each
  supplies:    vcc = {vcc}, vdd = {vdd}; their currents give the energy per bit

It runs ngspice (one thread), recovers the bits from d[31:0] at ck312, aligns them with those
sent and prints `name = number` figures: bit_errors, bits_checked, eye_height_mv, eye_width_ui
(summer outputs, worse half) and energy_pj_per_bit. It exits non-zero when the simulation or a
measurement fails.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import tx  # noqa: E402

UI = 100e-12
NBITS = 380            # 38 ns: 12 words at ck312; the first come before the pipeline is full
# A shorter run while designing only (never in CI): CRESTRX_LANE_BITS=96 signoff sim ...
NBITS = int(os.environ.get("CRESTRX_LANE_BITS", NBITS))
SETTLE_WORDS = 3       # words skipped before counting (start-up, pipeline fill)
SEED = 0x7F            # PRBS7 start state
BIT_RATE = 10e9
# PRBS7 repeats every 127 bits, so lags a period apart compare the same bits: the search covers
# one period of latency (0 to 12.6 ns from the transmitter to the word), where the lane's own
# latency lies (about 9 ns), and so finds the one alignment that compares the most bits.
LAGS = range(-126, 1)

# Codes chosen by hand from a first peak-distortion estimate (docs/codes.md), per corner, and
# the bench clock's delay that puts the samplers' edge at the summer eye's centre (there is no
# CDR yet). At tt the delay was moved from 34 ps (the pulse estimate) to 68 ps after a 200-bit
# run found both summers' eye centres 34 ps after the clock edge; slow and fast keep the
# estimate until they are tuned there (lane_codes in signoff/pending).
CODES = {
    "tt":   dict(ctle=10, tap1=26, tap2=-5, dlev=0, ck_delay=68e-12),
    "slow": dict(ctle=10, tap1=26, tap2=-5, dlev=0, ck_delay=34e-12),
    "fast": dict(ctle=10, tap1=26, tap2=-5, dlev=0, ck_delay=34e-12),
}


# The samplers' clock is cka at clk_buf's output: the even summer is sampled on its rising
# edge, the odd one on its falling edge.
VECTORS = dict(measure.LANE_VECTORS, clock=("v(xlane.cka_p)", "v(xlane.cka_n)"))


def bits_of(value, n):
    """Two's complement bits, LSB first."""
    return [(value >> k) & 1 for k in range(n)]


def code_sources(name, value, n, vdd_node="vdd_b"):
    """One 1 kohm-fed static source a bit: NAMEk at 0 or vdd."""
    lines = []
    for k, b in enumerate(bits_of(value & ((1 << n) - 1), n)):
        src = vdd_node if b else "0"
        lines.append(f"r_{name}{k} {src} {name}{k} 1k")
    return lines


STARTUP = ("xdes", "xwck")     # instances of the CMOS deserialiser and its word counter


def preop_ic(run, deck_text):
    """Node voltages for the lane's start: an operating point of the same deck with the eight
    deser4 and the wordclk stood in by 1 kohm loads on their outputs. The TSPC flip-flops'
    dynamic nodes have no DC solution under a static clock (the full lane's own operating point
    failed to converge), so the full run holds every other node at these values while its
    operating point is solved (SPICE .ic without uic) and releases them at t = 0; only the
    deserialiser's own nodes are solved then. The first words, which it fills, are skipped."""
    lane_text = (ROOT / "spice" / "crestrx_lane.sp").read_text()
    lines = []
    for line in lane_text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("xdes"):
            lines += [f"r_{tok[0]}_{q} {q} vss 1k" for q in tok[4:8]]
        elif tok and tok[0].startswith("xwck"):
            lines += ["r_xwck_ckl ckl vss 1k", "r_xwck_ck312 ck312 vss 1k"]
        else:
            lines.append(line)
    (run / "lane_preop.sp").write_text("\n".join(lines) + "\n")
    pre = deck_text.replace(f".include {ROOT / 'spice' / 'crestrx_lane.sp'}",
                            f".include {run / 'lane_preop.sp'}")
    a, b = pre.index(".control"), pre.index(".endc")
    pre = pre[:a] + (".control\nset num_threads=1\nop\nset filetype=ascii\n"
                     f"write {run / 'preop.raw'}\n") + pre[b:]
    # The AC-coupling capacitors must hold the sources' mean (0 V), not their level at t = 0
    # (the first bit, the clock's low level): here the transmitter and the clock are at 0 V.
    keep = []
    for line in pre.splitlines():
        if line.startswith(".ic "):
            continue
        if line.startswith("xtx "):
            keep += ["rtx0p txp 0 50", "rtx0n txn 0 50"]
        elif line.startswith(("vckp ", "vckn ")):
            keep.append(" ".join(line.split()[:3]) + " 0")
        else:
            keep.append(line)
    pre = "\n".join(keep) + "\n"
    (run / "preop.sp").write_text(pre)
    with open(run / "preop.log", "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(run / "preop.sp")], cwd=run, stdout=fh,
                           stderr=subprocess.STDOUT)
    raw = run / "preop.raw"
    if r.returncode != 0 or not raw.exists():
        sys.exit("lane: the operating point without the deserialiser failed, see preop.log")
    names, values, part = [], [], None
    for line in raw.read_text().splitlines():
        if line.startswith("Variables:"):
            part = "vars"
            continue
        if line.startswith("Values:"):
            part = "vals"
            continue
        tok = line.split()
        if part == "vars" and len(tok) >= 3:
            names.append((tok[1], tok[2]))
        elif part == "vals" and tok:
            values.append(float(tok[-1]))
    if len(values) != len(names) or not names:
        sys.exit("lane: preop.raw could not be read")
    ics = []
    skip_out = {f"d{k}" for k in range(32)} | {"ck312", "xlane.ckl"}
    for (name, kind), v in zip(names, values):
        node = name[2:-1] if name.startswith("v(") else name
        if kind != "voltage" or "#" in node or node in skip_out:
            continue
        if any(node.startswith(f"xlane.{p}") for p in STARTUP):
            continue
        ics.append(f"v({node})={v:.6g}")
    if len(ics) < 100:
        sys.exit("lane: too few node voltages in preop.raw")
    return [".ic " + " ".join(ics[k:k + 8]) for k in range(0, len(ics), 8)]


def write_deck(run, header, netlist, corner, codes):
    bits = tx.prbs7(NBITS, SEED)
    (run / "tx_prbs7.sp").write_text("\n".join(tx.pwl_lines(bits, ui=UI, name="tx_prbs7")) + "\n")
    t_stop = NBITS * UI
    lines = [
        "crestrx lane: PRBS7 through the channel, every block on transistors",
        f".include {header}",
        f".include {netlist}",
    ]
    for f in ["slicers.sp", "spare_dec.sp", "demux8.sp", "bias.sp", "crestrx_lane.sp"]:
        lines.append(f".include {ROOT / 'spice' / f}")
    lines.append(f".include {ROOT / 'channel' / 'channel.sp'}")
    lines += [
        "* supplies of the IP (their currents give the energy) and the bench's own supply",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvdd_b vdd_b 0 {vdd}",
        "* wordclk's Johnson counter is a loop of TSPC flip-flops with no DC operating point under",
        "* a static clock: its two state nodes are held at state 00 while the operating point is",
        "* solved, and released when the transient starts (SPICE .ic without uic)",
        ".ic v(xlane.xwck.a)=0 v(xlane.xwck.b)=0",
        "* transmitter: Thevenin +-0.4 V per side behind 50 ohm; the channel; board AC-coupling capacitors",
        f".include {run / 'tx_prbs7.sp'}",
        "xtx txp txn tx_prbs7",
        "xch txp txn chp chn channel",
        "ccp chp rxp 100n",
        "ccn chn rxn 100n",
        "* 5 GHz clock: +-0.25 V a side behind 50 ohm (500 mVppd into clk_buf's 100 ohm), 30 ps edges, AC-coupled",
        f"vckp ckp_s 0 pulse(-0.25 0.25 {codes['ck_delay']:.4e} 30p 30p 70p 200p)",
        f"vckn ckn_s 0 pulse(0.25 -0.25 {codes['ck_delay']:.4e} 30p 30p 70p 200p)",
        "rckp ckp_s ckp_r 50",
        "rckn ckn_s ckn_r 50",
        "cckp ckp_r ck_p 100n",
        "cckn ckn_r ck_n 100n",
        "* reference current into the pin",
        "iiref vdd_b iref 100u",
        "riref vdd_b iref 1meg",
    ]
    lines += code_sources("ctle", codes["ctle"], 4)
    lines += code_sources("tap1_", codes["tap1"], 6)
    lines += code_sources("tap2_", codes["tap2"], 6)
    lines += code_sources("dlev", codes["dlev"], 6)
    for pos in ["de", "do", "ee", "eo", "s"]:
        lines += code_sources(f"trim_{pos}", 0, 6)
    lines += code_sources("spare_pos", 0, 3)
    lines += code_sources("cal", 0, 5)
    lines += code_sources("pd_tap2_", 0, 1)
    lines += code_sources("pd_err_", 0, 1)
    codes_ports = (" ".join(f"ctle{k}" for k in range(4)) + " "
                   + " ".join(f"tap1_{k}" for k in range(6)) + " "
                   + " ".join(f"tap2_{k}" for k in range(6)) + " "
                   + " ".join(f"dlev{k}" for k in range(6)) + " "
                   + " ".join(f"trim_{p}{k}" for p in ["de", "do", "ee", "eo", "s"] for k in range(6)) + " "
                   + " ".join(f"spare_pos{k}" for k in range(3)) + " "
                   + " ".join(f"cal{k}" for k in range(5)) + " pd_tap2_0 pd_err_0")
    outs = " ".join(f"d{k}" for k in range(32)) + " ck312"
    lines.append(f"xlane rxp rxn ck_p ck_n iref vcc vdd 0 {codes_ports} {outs} crestrx_lane")
    vecs = ([f"v(d{k})" for k in range(32)] + ["v(ck312)",
            "v(xlane.se_p)", "v(xlane.se_n)", "v(xlane.so_p)", "v(xlane.so_n)",
            "v(xlane.cka_p)", "v(xlane.cka_n)", "i(vvcc)", "i(vvdd)"])
    lines += [
        "* 1 Gohm from every node to ground (nA at these voltages) keeps no node floating, and KLU",
        "* solves the large matrix faster (docs/notes/lane-simulation-cost.md)",
        ".option rshunt=1e9 klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(vecs),
        f"tran 1p {t_stop:.4e} 0 5p",
        f"wrdata {run / 'lane.dat'} " + " ".join(vecs),
        ".endc",
        ".end",
    ]
    (run / "lane.sp").write_text("\n".join(lines) + "\n")
    return bits


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "lane"))
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = CODES.get(corner, CODES["tt"])
    sent = write_deck(run, header, netlist, corner, codes)
    deck = (run / "lane.sp").read_text()
    ics = preop_ic(run, deck)
    (run / "lane.sp").write_text(deck.replace(".control", "\n".join(ics) + "\n.control", 1))
    log = run / "lane.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(run / "lane.sp")], cwd=run, stdout=fh,
                           stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or "\nError" in text or text.startswith("Error"):
        sys.stderr.write(text[-3000:])
        sys.exit("lane: ngspice failed, see lane.log")
    res = measure.lane_figures(run / "lane.dat", sent, vcc=vcc, vdd=vdd, ui=UI,
                               settle_words=SETTLE_WORDS, bit_rate=BIT_RATE,
                               vectors=VECTORS, lags=LAGS)
    for k in ["bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit"]:
        print(f"{k} = {res[k]:.6g}")
    for k, v in res.items():
        if k.startswith("info_"):
            print(f"# {k}: {v}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The dfe_loop bench as a command bench: benches/dfe/dfe_loop.sp's circuit, with a start.

Why (docs/notes/dfe_loop-op-new-latch-cells.md, docs/notes/dfe_loop-partitioned-start.md): the
deck's own operating point fails with the current latch cells at every corner, with the kit's
self-heating HBTs ("The temperature limiting function received NaN", then gmin, source
stepping and the transient op fail) and also, as one deck, with self-heating off. Each part of
it converges with self-heating off. So, the way the lane's bench starts
(benches/lane/start.py):

  1. the start: the bench's circuit solved in partitions in signal order (PARTITIONS), each an
     `op` with the kit's HBT cards switched to no self-heating (start.no_selfheat_header),
     each partition's inputs from earlier partitions driven by voltage sources behind 100 ohm
     at their solved values, inputs fed back from later partitions at a CML guess
     below vcc (equal on both pins), every lat_in1 / lat_in's cal-short gate sc nodeset at vcc
     (NODESET_AT_VCC). Each partition tries the lane start's attempts (start.ATTEMPTS through
     start.run_attempts: guess depth x solver) in order until one converges; each failed
     attempt is logged and its log kept. When all fail the bench fails. A first pass over
     the clock and half o gives summer o's DC gain to D_o's latch input, which sets the input
     amplitude (as the deck's own `op` did); the second pass solves every partition at that
     amplitude.
  2. the run: the deck's transient with the corner's real header ($SIGNOFF_HEADER: the kit's
     models, self-heating on), every node of the joined solution held by `.ic` (each HBT's
     thermal node at its power x rth) while its transient operating point solves the devices'
     internal nodes; all are released at t = 0, 1.2 ns before the first measured decision.

The figures come from the run alone: loop_measure.py on its waveforms (tap1_loop_ps and the
rest), and the deck's own measures (vce_*, sum_cm_v). start_gain_o_dc is the start's gain
(self-heating off) that set the amplitude; do_input_mv is the input D_o resolved in the run.
Progress goes to progress.log in $SIGNOFF_DIR. Exits non-zero when a partition or the run fails.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
sys.path.insert(0, str(ROOT / "benches" / "dfe"))
import loop_measure  # noqa: E402
import start  # noqa: E402

DECK = ROOT / "benches" / "dfe" / "dfe_loop.sp"
T_STOP = 2.5e-9
# (name, instances, nets the partition drives), in signal order. A net of a partition's
# instances that an earlier partition solved is driven at that value behind 100 ohm.
PARTITIONS = (
    ("clock", ("xckb",), ("cka_p", "cka_n", "ckb_p", "ckb_n")),
    ("half_o", ("xho",), ("so_p", "so_n", "qdo_p", "qdo_n", "q2do_p", "q2do_n", "leo_p", "leo_n")),
    ("half_e", ("xhe",), ("se_p", "se_n", "qde_p", "qde_n", "q2de_p", "q2de_n", "lee_p", "lee_n")),
    ("error", ("xee", "xeo"), ("qee_p", "qee_n", "qeo_p", "qeo_n")),
    ("spare", ("xsp",), ("qs_p", "qs_n", "q2s_p", "q2s_n")),
    ("data_sel", ("xdse", "xdso"), ("de_p", "de_n", "do_p", "do_n")),
)
GAIN_PASS = 2            # partitions of the first pass: clock and half o
# Inputs from a later partition (D_e's decision into half o's tap 1, the spare's outputs into
# the tap and data selectors, data_sel's outputs into tap 2): a CML level below vcc, equal on
# both pins, by the attempt's depth (start.ATTEMPTS).
GUESSED = ("qde_p", "qde_n", "qs_p", "qs_n", "q2s_p", "q2s_n", "de_p", "de_n", "do_p", "do_n")
# The attempts each partition makes, in order, until one converges: the lane's start's
# (start.ATTEMPTS: the guess's depth below vcc x the solver). With the repaired cal short in
# lat_in1/lat_in half o's gain-pass partition at slow found no operating point with the one
# attempt the start made before (docs/notes/dfe_loop-start-cal-short.md).
ATTEMPTS = start.ATTEMPTS
# A nodeset in every partition deck: each lat_in1 / lat_in cell's node sc (the cal short's gate)
# at vcc, its DC value with cal low (MPUC is on and is sc's only DC path to vcc: the cells have no
# resistor on sc since RSC was removed from lat_in1). It only starts the
# Newton iteration there: ngspice releases it before the operating point converges. Without it
# half o's gain-pass partition at slow found no operating point (Sparse, 0.12 V guess); with it
# that partition converged (docs/notes/dfe_loop-start-cal-short.md).
NODESET_AT_VCC = {"lat_in1": ("sc",), "lat_in": ("sc",)}
SUPPLIES = {"0", "vcc", "vdd", "vdb"}
# The start's partitions only: 1 Mohm across each of the bench's bias current sources (the
# 100 uA into every ib pin), a Norton resistance like the lane's iref source has. With ideal
# current sources half o's partition had no operating point at tt (NaN in every node after gmin
# and source stepping, with self-heating off; a 6 uV change in the clock's level decided whether
# it converged); with them gmin stepping converged at once. They move the pins' currents by
# under 1 uA (summer o's gain by 0.1 %). The run holds the ib pins by .ic and has no such
# resistors: its sources are the ideal 100 uA of the deck.
START_NORTON = "1meg"
# and 1 Gohm from every node to ground (as the lane's decks have): at slow half o's partition
# still had no operating point with the Norton resistors alone, and converged with both
START_OPTIONS = ".option rshunt=1e9"
AMP_LINE = re.compile(r"^Vamp\s+ampx\s+0\s+\S+\s*$", re.M)
AMP_TARGET = 0.0222      # V at D_o's latch input: +-20 mV decisions after the clock's spread
FIGURES = ("vce_m1_min", "vce_t1a_min", "vce_t1a2_min", "vce_t1a_max", "sum_cm_v")


class BenchError(Exception):
    """The dfe_loop bench cannot run or cannot judge its run."""


def split_deck(text):
    """(title, circuit lines with continuations joined, control block lines) of the deck."""
    lines = text.splitlines()
    title, body, ctrl, in_ctrl = lines[0], [], [], False
    for line in lines[1:]:
        low = line.strip().lower()
        if low == ".control":
            in_ctrl = True
            continue
        if low == ".endc":
            in_ctrl = False
            continue
        if in_ctrl:
            ctrl.append(line)
        elif line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
    if not ctrl:
        raise BenchError("the deck has no .control block")
    return title, [b for b in body if b.strip().lower() != ".end"], ctrl


def element_nodes(line):
    """(name, nodes) of a circuit line, or None for a comment, a dot line or a blank."""
    tok = line.split()
    if not tok or tok[0].startswith("*") or tok[0].startswith("."):
        return None
    kind = tok[0][0].lower()
    if kind == "x":
        return tok[0].lower(), [t.lower() for t in tok[1:] if "=" not in t][:-1]
    if kind in "rcvibl":
        return tok[0].lower(), [t.lower() for t in tok[1:3]]
    raise BenchError(f"element {tok[0]} of a kind the start does not know")


def instances(body):
    """{instance: nets} of the deck's subcircuit instances, and {instance: cell}."""
    nets, cells = {}, {}
    for line in body:
        e = element_nodes(line)
        if e and e[0][0] == "x":
            nets[e[0]] = e[1]
            cells[e[0]] = [t for t in line.split()[1:] if "=" not in t][-1].lower()
    return nets, cells


def check_partitions(insts):
    """Every instance of the deck is in exactly one partition."""
    for inst in insts:
        owners = [n for n, members, _ in PARTITIONS if inst in members]
        if len(owners) != 1:
            raise BenchError(f"instance {inst} is in {owners or 'no partition'} of the start")
    for name, members, _ in PARTITIONS:
        for m in members:
            if m not in insts:
                raise BenchError(f"partition {name}: no instance {m} in the deck")


def partition_body(body, insts, keep, drive):
    """The circuit lines of a partition: its instances, the bench's own elements whose nodes
    are all bench nodes or nets of the kept instances (each current source with START_NORTON
    across it), and a source behind 100 ohm on each driven net."""
    inst_nets = set(n for ns in insts.values() for n in ns)
    kept_nets = set(n for i in keep for n in insts[i]) | set(drive)
    out = []
    for line in body:
        e = element_nodes(line)
        if e is None:
            out.append(line)
        elif e[0][0] == "x":
            if e[0] in keep:
                out.append(line)
        elif all(n in SUPPLIES or n not in inst_nets or n in kept_nets for n in e[1]):
            out.append(line)
            if e[0][0] == "i":
                out.append(f"rstart_{e[0]} {e[1][0]} {e[1][1]} {START_NORTON}")
    for n, v in sorted(drive.items()):
        out.append(f"vstart_{n} {n}_start 0 {v:.9g}")
        out.append(f"rstart_{n} {n}_start {n} 100")
    return out


def read_raw_op(path):
    """{name: value} of an ascii raw file of one operating point (start.read_raw_op)."""
    return start.read_raw_op(path, BenchError)


def hbt_paths(keep, cells, found):
    """Paths (xhe.xsum.xqm1, ...) of every npn13G2 under the kept instances."""
    return start.hbt_paths_under({i: cells[i] for i in keep}, found, BenchError)


# inner nets of a dfe_half that the deck reads, as named on the schematic and in the flat
# extraction
EXTRACTED_NAMES = {"v(xhe.xsum.em1)": "v(xhe.xsum_em1)"}


def extracted_names(deck_text):
    """The deck with EXTRACTED_NAMES's schematic names of inner nets put as the extraction names
    them; each must be there."""
    for old, new in EXTRACTED_NAMES.items():
        if old not in deck_text:
            raise BenchError(f"the deck reads no {old}")
        deck_text = deck_text.replace(old, new)
    return deck_text


def includes(title, header, netlist, body_lines):
    return [title, f".include {header}", f".include {netlist}"] + body_lines


def cell_paths(keep, cells, found, wanted):
    """{path: cell} of every instance of a cell in wanted under the kept instances (xho.xswd,
    ...), the kept instances included."""
    out = {}

    def walk(path, cell):
        if cell in wanted:
            out[path] = cell
            return
        for inst, name in found.get(cell, ()):
            walk(f"{path}.{inst}", name)

    for inst in keep:
        walk(inst, cells[inst])
    return out


def nodeset_lines(paths, vcc):
    """The `.nodeset` line (eight nodes a line) of NODESET_AT_VCC's nodes at vcc, or []."""
    items = [f"v({p}.{n})={vcc:.9g}" for p, cell in paths.items() for n in NODESET_AT_VCC[cell]]
    return [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def drive_of(nets, outputs, solved, vcc, guess):
    """The partition's driven inputs: earlier partitions' solved values, GUESSED nets at vcc
    minus the guess's depth."""
    drive = {}
    for n in sorted(nets - set(outputs)):
        if n in solved:
            drive[n] = solved[n]
        elif n in GUESSED:
            if vcc is None:
                raise BenchError(f"net {n} is guessed below vcc before vcc is solved")
            drive[n] = vcc - guess
    return drive


def solve(run, deck_text, header_noheat, netlist, pdk_root, partitions, ngspice, log,
          attempts=None):
    """Solves the partitions in order, each by start.run_attempts over attempts (ATTEMPTS by
    default): {node: volts} of the joined solution (the thermal nodes at p x rth), the raw
    solutions {partition: {node: volts}} and {partition: the attempt that converged}."""
    attempts = ATTEMPTS if attempts is None else attempts
    title, body, _ = split_deck(deck_text)
    insts, cells = instances(body)
    check_partitions(insts)
    found = start.subckts("\n".join(includes(title, header_noheat, netlist, body)), pdk_root)
    solved, joined, raws, used, vcc = {}, {}, {}, {}, None
    bench_done = set()
    for name, keep, outputs in partitions:
        nets = set(n for i in keep for n in insts[i]) - SUPPLIES
        paths = hbt_paths(keep, cells, found)
        ns_paths = cell_paths(keep, cells, found, NODESET_AT_VCC)
        if ns_paths and vcc is None:
            raise BenchError(f"partition {name}: a nodeset at vcc before vcc is solved")
        ns = nodeset_lines(ns_paths, vcc) if ns_paths else []
        raw = run / f"start_{name}.raw"

        def deck_for(guess, solver):
            drive = drive_of(nets, outputs, solved, vcc, guess)
            lines = includes(title, header_noheat, netlist,
                             partition_body(body, insts, keep, drive))
            opt = START_OPTIONS + (" klu" if solver == "klu" else "")
            lines += ns + [opt, ".control", "set num_threads=1", "option reltol=1e-4", "op",
                           "set filetype=ascii", f"write {raw}", start.thermal_prints(paths),
                           ".endc", ".end"]
            return "\n".join(lines) + "\n"

        t0 = time.time()
        try:
            k, guess, solver, text = start.run_attempts(run, name, deck_for, ngspice,
                                                        attempts, log)
        except start.StartError as e:
            log(f"start {name}: every attempt failed")
            raise BenchError(str(e)) from e
        drive = drive_of(nets, outputs, solved, vcc, guess)
        used[name] = (k, guess, solver)
        vals = {}
        for key, v in read_raw_op(raw).items():
            if key.startswith("v(") and "#" not in key and not start.hbt_internal(key[2:-1]) \
                    and not key[2:-1].endswith("_start"):
                vals[key[2:-1]] = v
        raws[name] = vals
        if vcc is None:
            vcc = vals.get("vcc")
            if vcc is None:
                raise BenchError(f"partition {name}: no vcc in its solution")
        try:
            rise = start.thermal_rise(text, paths)
        except start.StartError as e:
            raise BenchError(f"partition {name}: {e}") from e
        joined.update(rise)
        for node, v in vals.items():
            top = node.split(".")[0]
            if "." in node:
                if top in keep:
                    joined[node] = v
            elif node in outputs or (node in nets and node not in solved):
                joined[node] = v
                solved[node] = v
            elif node not in nets and node not in drive and node not in bench_done:
                joined[node] = v          # the bench's own nodes, from their first partition
                bench_done.add(node)
        log(f"start {name}: {len(keep)} instances, {len(drive)} inputs driven, {len(paths)} HBTs, "
            f"{len(ns_paths)} sc nodesets, attempt {k} ({solver}, guess vcc - {guess:g} V), "
            f"hottest {max(rise.values(), default=0):.1f} K, {time.time() - t0:.0f} s")
    return joined, raws, used


def attempts_text(used):
    """'clock 1, half_o 1 (sparse 0.12), ...': the attempt each partition converged at."""
    return ", ".join(f"{n} {k} ({s} {g:g})" for n, (k, g, s) in used.items())


def gain_o(vals, amp):
    """Summer o's DC gain to D_o's latch input at the start (the input's sign is -1 there)."""
    try:
        d = vals["xho.ld_p"] - vals["xho.ld_n"]
    except KeyError as e:
        raise BenchError(f"half o's solution has no {e.args[0]}") from None
    g = -d / amp
    if not 0.05 < g < 20:
        raise BenchError(f"summer o's DC gain {g:.4g} is not a gain (ld_p - ld_n = {d:.4g} V)")
    return g


def set_amp(deck_text, amp):
    if len(AMP_LINE.findall(deck_text)) != 1:
        raise BenchError("the deck has no single 'Vamp ampx 0 VALUE' line")
    return AMP_LINE.sub(f"Vamp ampx 0 {amp:.6g}", deck_text)


def run_deck(title, body, ctrl, header, netlist, ics):
    return "\n".join(includes(title, header, netlist, body) + ics
                     + [".control"] + ctrl + [".endc", ".end"]) + "\n"


def figures_from_log(text):
    out = {}
    for name in FIGURES:
        m = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            raise BenchError(f"the run printed no {name}")
        out[name] = float(m[-1])
    return out


def main():
    env = os.environ
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        corner = env["SIGNOFF_CORNER"]
    except KeyError as e:
        sys.exit(f"dfe_loop: {e.args[0]} is not set: run the bench through signoff")
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("dfe_loop: PDK_ROOT is not set: the start needs the kit's HBT library")
    run = Path(env.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "dfe_loop" / corner)).resolve()
    run.mkdir(parents=True, exist_ok=True)
    progress = run / "progress.log"
    progress.write_text("")

    def log(msg):
        with open(progress, "a") as fh:
            fh.write(time.strftime("%H:%M:%S ") + msg + "\n")

    print(f"# progress: {progress}", flush=True)
    ngspice = ("ngspice", "-b")
    try:
        deck_text = DECK.read_text().replace("$ROOT", str(ROOT))
        # the schematic dfe_half, or the drawn half's extraction where the netlist has it
        slicers = f".include {ROOT / 'spice' / 'slicers.sp'}"
        if deck_text.count(slicers) != 1:
            raise BenchError(f"{DECK} has no single '{slicers}' line")
        deck_text = deck_text.replace(slicers, start.slicers_include(netlist, run, ROOT))
        if start.defines_subckt(netlist, "dfe_half"):
            # the extraction is flat: summer e's QM1 emitter, xhe.xsum.em1 on the schematic, is
            # its net xsum_em1 (signoff: x1/n becomes x1_n)
            deck_text = extracted_names(deck_text)
        noheat = start.no_selfheat_header(header, run)
        amp0 = float(AMP_LINE.search(deck_text).group(0).split()[3])
        (run / "gain").mkdir(exist_ok=True)
        _, raws, used_gain = solve(run / "gain", deck_text, noheat, netlist, pdk_root,
                                   PARTITIONS[:GAIN_PASS], ngspice, log)
        g = gain_o(raws["half_o"], amp0)
        amp = AMP_TARGET / g
        log(f"start: summer o's DC gain {g:.4g} (self-heating off), input amplitude {amp * 1e3:.3f} mV")
        deck_text = set_amp(deck_text, amp)
        joined, _, used = solve(run, deck_text, noheat, netlist, pdk_root, PARTITIONS, ngspice, log)
        ics = start.ic_lines(joined)
        title, body, ctrl = split_deck(deck_text)
        (run / "loop.sp").write_text(run_deck(title, body, ctrl, header, netlist, ics))
        log(f"run: {len(joined)} nodes held by .ic, transient with the corner's header")
        t0 = time.time()
        with open(run / "loop.log", "w") as fh:
            r = subprocess.run(list(ngspice) + [str(run / "loop.sp")], cwd=run, stdout=fh,
                               stderr=subprocess.STDOUT)
        text = (run / "loop.log").read_text(errors="replace")
        log(f"run: ngspice exit {r.returncode}, {time.time() - t0:.0f} s")
        if r.returncode != 0 or "\nError" in text or text.startswith("Error"):
            sys.stderr.write(text[-3000:])
            raise BenchError(f"ngspice failed (exit {r.returncode}), see {run / 'loop.log'}")
        if "temperature limiting function received nan" in text.lower():
            log("run: note: ngspice repaired a NaN temperature once (see loop.log)")
        cols = loop_measure.read_table(run / "loop.txt")
        if cols["time"][-1] < T_STOP * (1 - 1e-6):
            raise BenchError(f"the run ends at {cols['time'][-1] * 1e9:.3f} ns, before {T_STOP * 1e9} ns")
        res = loop_measure.measure(cols)
        res.update(figures_from_log(text))
    except (BenchError, start.StartError, ValueError, OSError) as e:
        log(f"failed: {e}")
        sys.exit(f"dfe_loop: {e}")
    out = [f"{k} = {v:.6g}" for k, v in res.items()]
    out.append(f"start_gain_o_dc = {g:.6g}")
    out.append(f"# corner {corner}: schematic, the start's {len(joined)} nodes held by .ic "
               f"(self-heating off in the start only), input amplitude {amp * 1e3:.3f} mV")
    out.append(f"# start attempts (number, solver, guess below vcc): gain pass "
               f"{attempts_text(used_gain)}; {attempts_text(used)}")
    log("done\n" + "\n".join(out))
    print("\n".join(out), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

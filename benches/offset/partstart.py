"""The partitioned start of the clocked half-e decks: one place for what benches/offset/offset.py
(the offset bench) and benches/offset/az_sweep.py (the auto-zero sweep) both run.

With the kit's self-heating on such a deck has no reliable operating point of its own
(docs/notes/offset-bench-operating-point.md). The start solves the bench's circuit in its t = 0
state with the header's HBT library at `selft = 0` (benches/lane/start.py), in partitions in
signal order: the hierarchical levels a Plan names are flattened (the instances keep their
hierarchical names, xhe.xsum, xhe.xd.xl1, ..., so that the nodes are those of the bench's own
run), each partition's inputs from earlier ones are driven by sources behind 100 ohm at their
solved values, a feedback from a later partition at a guess below vcc. The bench's own run (the
real header, self-heating on) holds every node so found by .ic, the thermal nodes at each HBT's
rise p x rth, while it solves its own operating point; all are released at t = 0, and every
figure comes from that run.

A Plan names: lines (the bench's circuit in its t = 0 state), flatten ((instance, subckt), outer
first), texts (the SPICE text the subckts are read from), parts ((name, instances), in signal
order), guess ({net: (the partition that drives it, depth below vcc)}), probes (the prefixes of
the bench's control-loop probes, left out of the start), head (title, header, netlist -> the
deck's first lines), title (the start decks' title) and, optionally, nodeset ({partition: [(node,
depth below vcc)]}): a partition that finds no operating point is solved once more with those
nodes .nodeset there (an initial guess only: the solution is the partition's own operating
point), so that bistable latches whose inputs and clocks are balanced at t = 0 start from one
state; a partition that solves at once is solved exactly as without it.
"""
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lane"))
import start as lane_start  # noqa: E402  (the HBT library without self-heating, thermal prints)

Plan = namedtuple("Plan", "lines flatten texts parts guess probes head title nodeset", defaults=(None,))


def nodeset_lines(nodes, vcc):
    """.nodeset lines for [(node, depth below vcc)], four nodes a line."""
    items = [f"v({n})={vcc - d:.6g}" for n, d in nodes]
    return [".nodeset " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)]


def joined_lines(lines):
    """Netlist lines with their `+` continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def top_instances(lines):
    """{instance: subckt} of the deck's own X lines."""
    out = {}
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX":
            out[tok[0].lower()] = [t for t in tok[1:] if "=" not in t][-1].lower()
    return out


def instance_nets(lines):
    """{instance: set of its nets} of the deck's own X lines."""
    out = {}
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX":
            out[tok[0].lower()] = set(t.lower() for t in [t for t in tok[1:] if "=" not in t][:-1])
    return out


def source_nodes(lines):
    """Nodes that a bench source (V, E or B) drives directly, the supplies among them."""
    out = set()
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "vVeEbB":
            out.add(tok[1].lower())
    return out


def bench_nets(lines, probes):
    """Nets of the bench's own elements (sources, resistors, current sources), its probes left
    out: the start drives none of them from a partition; each partition has them all."""
    out = set()
    for line in joined_lines(lines):
        tok = line.split()
        if not tok or tok[0][0] in "xX*." or tok[0].lower().startswith(probes):
            continue
        out |= set(t.lower() for t in tok[1:3])
        if tok[0][0] in "eE":
            out |= set(t.lower() for t in tok[3:5])
    return out


def partition_plan(lines, parts, guess, probes):
    """[(name, instances, {input net: source of its value})]: an input is a net of the
    partition's instances that an earlier partition's instances own (its value from there) or a
    feedback in guess (its value a guess); the bench's own nets are never inputs.
    Every instance must be in exactly one partition."""
    nets = instance_nets(lines)
    bench = bench_nets(lines, probes)
    placed = [i for _, pre in parts for i in pre if i in nets]
    if sorted(placed) != sorted(nets) or len(set(placed)) != len(placed):
        raise lane_start.StartError(f"start: instances {sorted(nets)} not each in one partition")
    owned, plan = {}, []
    for name, pre in parts:
        mine = [i for i in pre if i in nets]
        if not mine:
            continue
        my = set().union(*(nets[i] for i in mine)) - bench
        inputs = {n: owned[n] for n in sorted(my) if n in owned}
        inputs.update({n: "guess" for n in sorted(my)
                       if n not in owned and n in guess and guess[n][0] != name})
        for n in my - set(inputs):
            owned.setdefault(n, name)
        plan.append((name, mine, inputs))
    return plan


def subckt_body(text, name):
    """(ports, X lines) of subckt `name` in a SPICE text; only subcircuit instances are
    expected in it (a hand-written level), and capacitors (wire estimates), which are left out:
    the partitions solve operating points, where a capacitor is open."""
    ports, body, cur = None, [], False
    for line in joined_lines(text.splitlines()):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1].lower() == name:
            ports, cur = [t.lower() for t in tok[2:]], True
        elif cur and tok[0].lower().startswith(".ends"):
            break
        elif cur:
            if tok[0][0] in "cC":
                continue
            if tok[0][0] not in "xX":
                raise lane_start.StartError(f"subckt {name}: {tok[0]} is not a subcircuit instance")
            body.append(line)
    if ports is None or not body:
        raise lane_start.StartError(f"subckt {name} not found")
    return ports, body


def flatten(lines, inst, ports, body):
    """The X line of `inst` replaced by its subckt's body: each instance named inst.NAME, each
    port by the net connected to it, each internal net inst.NET (ngspice's own names)."""
    out, done = [], False
    for line in joined_lines(lines):
        tok = line.split()
        if not (tok and tok[0].lower() == inst):
            out.append(line)
            continue
        conn = [t.lower() for t in tok[1:] if "=" not in t][:-1]
        if len(conn) != len(ports):
            raise lane_start.StartError(f"{inst}: {len(conn)} nets for {len(ports)} ports")
        net = dict(zip(ports, conn))
        for b in body:
            bt = b.split()
            names = [t for t in bt[1:] if "=" not in t]
            params = [t for t in bt[1:] if "=" in t]
            mapped = [net.get(n.lower(), f"{inst}.{n.lower()}") for n in names[:-1]]
            out.append(" ".join([f"{inst}.{bt[0].lower()}"] + mapped + [names[-1]] + params))
        done = True
    if not done:
        raise lane_start.StartError(f"no instance {inst} to flatten")
    return out


def flat_part(lines, flatten_spec, texts):
    """The circuit `lines` with the instances of flatten_spec ((instance, subckt), outer first)
    flattened, their subckts read from `texts` (the start's partitions)."""
    present = top_instances(lines)
    for inst, cell in flatten_spec:
        if inst.split(".")[0] not in present:
            continue
        ports, body = subckt_body(texts, cell)
        lines = flatten(lines, inst, ports, body)
    return lines


def partition_lines(lines, keep, drive, probes):
    """The bench's circuit with only the instances in keep, without the probes, and a source
    behind 100 ohm at the given value on each driven net."""
    out = []
    for line in joined_lines(lines):
        tok = line.split()
        if tok and tok[0][0] in "xX" and tok[0].lower() not in keep:
            continue
        if tok and tok[0].lower().startswith(probes):
            continue
        out.append(line)
    for n, v in sorted(drive.items()):
        out += [f"vstart_{n} {n}_start 0 {v:.9g}", f"rstart_{n} {n}_start {n} 100"]
    return out


def hbt_paths(instances, found):
    """Hierarchical paths (xhe.xsum.xq1, ...) of every npn13G2 under the top instances
    ({instance: subckt}; lane_start.hbt_paths_under)."""
    return lane_start.hbt_paths_under(instances, found, strict=True)


def start_deck(path, head, body, paths, raw):
    """A start partition's deck: head (the title and includes, the self-heating-off header),
    body (partition_lines) with an `op`, written to raw, and each HBT's power and rth printed."""
    lines = list(head) + list(body)
    lines += [".control", "set num_threads=1", "op", "set filetype=ascii", f"write {raw}"]
    lines += lane_start.thermal_prints(paths).splitlines()
    lines += [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw_op(path):
    """Names and values of an ascii raw file of one operating point (start.read_raw_op)."""
    return lane_start.read_raw_op(path)


def node_values(raw_values):
    """{node: volts} of a raw operating point: node voltages only, lower case; a non-finite
    value raises."""
    out = {}
    for k, v in raw_values.items():
        if not (k.startswith("v(") and k.endswith(")")) or "#" in k:
            continue
        if not np.isfinite(v):
            raise lane_start.StartError(f"start: node {k} is {v}")
        out[k[2:-1].lower()] = v
    return out


def take_nodes(vals, mine, nets_of_mine, inputs, taken):
    """The nodes a partition contributes to the joined solution: the nets of its instances not
    driven here and not taken before (the bench's nets from the first partition that loads
    them), and its instances' internal nodes but the HBTs' own t and s1."""
    out = {}
    for node, v in vals.items():
        if node in nets_of_mine:
            if node not in inputs and node not in taken:
                out[node] = v
        elif any(node.startswith(i + ".") for i in mine) and not lane_start.hbt_internal(node):
            out[node] = v
    return out


def start_ics(joined, skip):
    """.ic lines of the joined solution, the nodes in skip (set by their own sources) left out."""
    held = {k: v for k, v in joined.items() if k not in skip}
    if len(held) < 50:
        raise lane_start.StartError(f"start: only {len(held)} nodes in the solution")
    return lane_start.ic_lines(held)


def _solve_part(run, name, deck, raw, head, body, paths, env):
    """One start partition's op (start_deck) into raw; True when it found an operating point."""
    if raw.exists():
        raw.unlink()
    start_deck(deck, head, body, paths, raw)
    with open(run / f"start_{name}.log", "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=fh,
                           stderr=subprocess.STDOUT, env=env)
    text = (run / f"start_{name}.log").read_text(errors="replace")
    return not (r.returncode != 0 or not raw.exists() or "singular matrix" in text
                or re.search(r"^\s*Error", text, re.M))


def solve_start(run, header, netlist, env, plan):
    """Solve the start's partitions of plan in order; returns the .ic lines and the number of
    HBTs (raises StartError when a partition finds no operating point: the bench's failure). The
    start has the sample's own mismatch (the header's sections and seed) at self-heating off."""
    noheat = lane_start.no_selfheat_header(header, run)
    part = flat_part(plan.lines, plan.flatten, plan.texts)
    head = plan.head("", header, netlist)
    found = lane_start.subckts("\n".join(head), os.environ.get("PDK_ROOT", "/nonexistent"), inline=True)
    insts, nets = top_instances(part), instance_nets(part)
    joined, solved, report, nhbt = {}, {}, [], 0
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    for name, mine, inputs in partition_plan(part, plan.parts, plan.guess, plan.probes):
        drive = {n: (solved[n] if src != "guess" else vcc - plan.guess[n][1]) for n, src in inputs.items()}
        paths = hbt_paths({i: insts[i] for i in mine}, found)
        nhbt += len(paths)
        raw = run / f"start_{name}.raw"
        deck = run / f"start_{name}.sp"
        body = partition_lines(part, set(mine), drive, plan.probes)
        again = ""
        if not _solve_part(run, name, deck, raw, plan.head(plan.title, noheat, netlist), body, paths, env):
            sets = (plan.nodeset or {}).get(name)
            if not sets:
                raise lane_start.StartError(f"start: partition {name} found no operating point with "
                                            f"self-heating off, see {run / f'start_{name}.log'}")
            (run / f"start_{name}.log").rename(run / f"start_{name}_first.log")
            if not _solve_part(run, name, deck, raw, plan.head(plan.title, noheat, netlist),
                               body + nodeset_lines(sets, vcc), paths, env):
                raise lane_start.StartError(f"start: partition {name} found no operating point with "
                                            f"self-heating off, nor with its .nodeset, see "
                                            f"{run / f'start_{name}.log'}")
            again = f", solved again with {len(sets)} nodes .nodeset (start_{name}_first.log)"
        text = (run / f"start_{name}.log").read_text(errors="replace")
        vals = node_values(read_raw_op(raw))
        mynets = set().union(*(nets[i] for i in mine))
        got = take_nodes(vals, set(mine), mynets, inputs, joined)
        rise = lane_start.thermal_rise(text, paths)
        joined.update(got)
        joined.update(rise)
        solved.update({n: v for n, v in got.items() if n in mynets})
        report.append(f"{name}: {len(mine)} instances, {len(drive)} inputs driven "
                      f"({', '.join(f'{n} {v:.4f}' for n, v in drive.items()) or 'none'}), "
                      f"{len(got)} nodes, hottest HBT {max(rise.values(), default=0):.1f} K{again}")
    missing = sorted(n for n in set().union(*nets.values()) - set(joined) - source_nodes(part))
    if missing:
        raise lane_start.StartError(f"start: no value for nets {missing[:5]}")
    (run / "start.txt").write_text("\n".join(report) + "\n")
    return start_ics(joined, source_nodes(part)), nhbt

"""The lane bench's start: the whole lane's DC operating point, solved in partitions.

Why (docs/notes/lane-partitioned-start.md): ngspice finds no operating point for the whole lane
at any corner, while each part of it has one. Two causes were found:
  - the kit's HBTs self-heat (VBIC with a thermal node), and ngspice's thermal limiting repairs a
    NaN in a device's temperature only once a run: in a deck with many HBTs switched off (the off
    side of every steered pair, the parked taps, the steering of a trim DAC at code 0) a second
    NaN goes through and the matrix is singular. With self-heating off a lone slicer, which had
    no operating point, has one.
  - with self-heating off the whole lane's Newton iteration still fails (singular at the tap
    selector's tail resistor, or elsewhere as parts are added or dropped), while each partition
    below converges on its own.
So the start solves the partitions in signal order with self-heating off, each partition's
inputs from earlier ones driven by voltage sources at their solved values, and joins the
solutions. The lane's own transient (self-heating on, the kit's models as given) then holds
every node so found (hold_lines, once `.ic`) while it solves its operating point (only the
devices' internal nodes, and the nodes the lane bench leaves out, are solved then), and releases
them all at t = 0. The electrical nodes then move by what self-heating changes (a few mV of
VBE), within the settling words the bench skips.

A partition deck is the preop deck (the lane's deck with `op`) with its lane subcircuit replaced
by the lane's own with every instance but the partition's dropped; the bias block stays in every
partition (its outputs are the blocks' current references). Every partition must converge: a failure is
the bench's failure, never a fallback.
"""
import re
import subprocess
from pathlib import Path

ALWAYS_BIAS = ("xbias",)

# Partitions in signal order: (name, instance-name prefixes, lane nets the partition drives).
# A net shared with an earlier partition and not driven by this one is an input: it is driven
# by a voltage source at the earlier solution (behind 100 ohm); one that comes from a later
# partition is driven at a guess (GUESSED, at a depth below vcc that ATTEMPTS sets) or, if it
# has none, left open.
PARTITIONS = (
    ("front", ("xpadp", "xpadn", "xterm", "xctle", "xckb"),
     ("in_p", "in_n", "ct_p", "ct_n", "cka_p", "cka_n", "ckb_p", "ckb_n")),
    ("decoder", ("xdec",),
     ("sel_de", "sel_do", "s_odd", "s_even", "s_err", "levs0", "levs1", "levs2", "levs3",
      "levs4", "levs5")),
    ("replica", ("xcre", "xcro"), ("cme", "cmo")),
    ("half_e", ("xhe",),
     ("se_p", "se_n", "qde_p", "qde_n", "q2de_p", "q2de_n", "lee_p", "lee_n")),
    ("half_o", ("xho",),
     ("so_p", "so_n", "qdo_p", "qdo_n", "q2do_p", "q2do_n", "leo_p", "leo_n")),
    ("data_sel", ("xdse", "xdso"), ("de_p", "de_n", "do_p", "do_n")),
    ("error", ("xee", "xeo"), ("qee_p", "qee_n", "qeo_p", "qeo_n")),
    ("spare", ("xsp",), ("qs_p", "qs_n", "q2s_p", "q2s_n")),
    ("demux", ("xdmx", "xc2c"), ()),
    # the CMOS deserialiser and its word counter (static flip-flops): held too, the lane's own
    # operating point then has only device-internal nodes to solve
    ("deser", ("xdes", "xwck"), ("ckl",)),
    # the monitors after the clocks they take (ckb, demux8's mci/mcq/mck, ck125, ckl)
    ("monitor", ("xmon",), ()),
    # last, the bias block alone with every output at its load's solved voltage: the inner
    # (cascode) nodes of its output mirrors, which the other partitions leave unloaded but for
    # their own outputs
    ("bias", ALWAYS_BIAS, ()),
)
# Inputs that come from a later partition: the odd half's decision into the even half's tap 1,
# data_sel's outputs into both halves' tap 2, the spare's outputs into the tap and data
# selectors. In the earlier partition they are driven at a guess, a CML level below vcc (by the
# attempt's depth), equal on both pins; the lane's transient resolves the loop from there.
GUESSED = ("qdo_p", "qdo_n", "de_p", "de_n", "do_p", "do_n", "qs_p", "qs_n", "q2s_p", "q2s_n")
ALWAYS = ALWAYS_BIAS                # in every partition: the current references
# The bias block's output mirrors (bias_out8 in spice/bias.sp): in each partition only the
# outputs into its own blocks are loaded, so the front partition's values of their inner
# (cascode) nodes are not taken: the last partition, "bias", solves them at every output's load;
# the outputs, the blocks' ib pins, are held at the partition that loads them.
BIAS_OUTPUTS = ("xbias.xo",)
FREE = ()                           # instances left to the lane's own operating point: none
SUPPLIES = {"vcc", "vdd", "vss"}


# The attempts a partition makes, in order, until one converges: (the guess's depth below vcc in
# V, the linear solver). At slow, half_e's operating point failed under KLU and converged under
# Sparse (the lane's own run keeps KLU, faster on the whole lane); in the clean-clone CI run of
# 2026-12-19 half_o at slow failed under both at the 0.12 V guess and converged, in scratch
# reruns of its deck under Sparse, at 0.10 and 0.20 V, and with the guess unbalanced by
# +-0.1 V. The guess only sets the held state that the lane's run releases at t = 0.
ATTEMPTS = ((0.12, "sparse"), (0.12, "klu"), (0.10, "sparse"), (0.20, "sparse"),
            (0.10, "klu"), (0.20, "klu"))
SOLVERS = tuple(dict.fromkeys(s for _, s in ATTEMPTS))


def defines_subckt(netlist_path, name):
    """True when the netlist file defines .subckt NAME (the drawn dfe_half's extraction does).
    No file (None, or a path not there): False; the deck's own `.include` of it then fails in
    ngspice."""
    text = Path(netlist_path).read_text() if netlist_path and Path(netlist_path).is_file() else ""
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I) is not None


def slicers_include(netlist_path, run, root):
    """The .include line for spice/slicers.sp in a deck whose cells come from netlist_path.

    spice/slicers.sp ends with `.include dfe_half.sp`, the schematic half. Where the netlist
    defines dfe_half (the drawn half's extraction, signoff's pex), a copy of slicers.sp without
    that line is written to the run folder and included instead, so that the deck has one
    dfe_half, the extracted one.
    """
    src = Path(root) / "spice" / "slicers.sp"
    if not defines_subckt(netlist_path, "dfe_half"):
        return f".include {src}"
    text = src.read_text()
    line = re.compile(r"^\.include\s+dfe_half\.sp\s*$", re.M)
    if len(line.findall(text)) != 1:
        raise StartError(f"{src} has no single '.include dfe_half.sp' line to drop")
    dst = Path(run) / "slicers_extracted_half.sp"
    dst.write_text("* spice/slicers.sp without its '.include dfe_half.sp': the netlist holds the drawn "
                   "dfe_half's extraction (benches/lane/start.py slicers_include)\n" + line.sub("", text))
    return f".include {dst}"


def _with_solver(deck, solver):
    """The deck with its `.option rshunt=1e9 klu` line set for the solver."""
    m = re.search(r"^\.option rshunt=1e9 klu\s*$", deck, re.M)
    if not m:
        raise StartError("the preop deck has no '.option rshunt=1e9 klu' line")
    opt = ".option rshunt=1e9 klu" if solver == "klu" else ".option rshunt=1e9"
    return deck[:m.start()] + opt + deck[m.end():]


class StartError(Exception):
    """A partition of the lane's start found no operating point."""


def read_raw_op(path, error=StartError):
    """{name: value} of an ascii raw file of one operating point (the starts' and the block
    benches' `write`); a file without names, with names and values unequal in number, or with a
    value that is no number raises `error`."""
    names, values, part = [], [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("Variables:"):
            part = "vars"
            continue
        if line.startswith("Values:"):
            part = "vals"
            continue
        tok = line.split()
        if part == "vars" and len(tok) >= 3:
            names.append(tok[1])
        elif part == "vals" and tok:
            try:
                values.append(float(tok[-1]))
            except ValueError:
                raise error(f"{path}: garbled value {tok[-1]!r}") from None
    if not names or len(names) != len(values):
        raise error(f"{path}: {len(names)} names and {len(values)} values")
    return dict(zip(names, values))


def hbt_internal(node):
    """A node inside the kit's npn13G2 subcircuit: its thermal node t (0 K of rise with
    self-heating off: it is held at thermal_rise instead) and its substrate node s1 (left to
    the lane's own start). The cells name every HBT instance XQ..., so these are the nodes
    ....xq<name>.t and .s1."""
    parts = node.split(".")
    return len(parts) >= 2 and parts[-1] in ("t", "s1") and parts[-2].startswith("xq")


def lane_instances(lane_text):
    """{instance: [nets]}, the port list of the crestrx_lane subcircuit and {instance: cell}."""
    insts, ports, cells, cur = {}, [], {}, None
    for line in lane_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            cur, ports = ".subckt", line.split()[2:]
            continue
        if line.startswith("+"):
            if cur == ".subckt":
                ports += line[1:].split()
            elif cur:
                insts[cur] += line[1:].split()
            continue
        tok = line.split()
        cur = tok[0] if tok[0][0] in "xX" else None
        if cur:
            insts[cur] = tok[1:]
    if not insts or not ports:
        raise StartError("no crestrx_lane subcircuit with instances found")
    # an instance's last token (on its last continuation line) is its cell
    for inst in insts:
        cells[inst] = insts[inst][-1]
        insts[inst] = insts[inst][:-1]
    return insts, ports, cells


def _member(inst, prefixes):
    return any(inst.startswith(p) for p in prefixes)


def check_partitions(insts):
    """Every lane instance is in exactly one partition, in ALWAYS or in FREE."""
    for inst in insts:
        owners = [n for n, pre, _ in PARTITIONS if _member(inst, pre) and n != "bias"]
        owners += ["always"] if _member(inst, ALWAYS) else []
        owners += ["free"] if _member(inst, FREE) else []
        if len(owners) != 1:
            raise StartError(f"lane instance {inst} is in {owners or 'no partition'} of the start")


def partition_lane(lane_text, keep, drive):
    """The lane subcircuit with only the instances in keep and sources on the driven nets."""
    out, skip = [], False
    for line in lane_text.splitlines():
        tok = line.split()
        if tok and not line.startswith("+") and not line.startswith("*"):
            skip = tok[0][0] in "xX" and not _member(tok[0], keep)
        if not skip:
            out.append(line)
    text = "\n".join(out)
    # 100 ohm behind each source (about a CML output's resistance): with stiff sources on the
    # latches' inputs and clock pins the dfe partition had no operating point at tt; its base
    # currents (uA) move the driven nets by a fraction of a mV
    src = "\n".join(f"vstart_{n} {n}_start vss {v:.9g}\nrstart_{n} {n}_start {n} 100"
                     for n, v in sorted(drive.items()))
    if ".ends crestrx_lane" not in text:
        raise StartError("the lane subcircuit has no '.ends crestrx_lane'")
    return text.replace(".ends crestrx_lane", (src + "\n" if src else "") + ".ends crestrx_lane") + "\n"


def no_selfheat_header(header, run):
    """A copy of the corner's header whose HBT library has self-heating off, with its model
    files copied into run/hbt_noheat/. The kit's VBIC cards get the VBIC model flag
    `selft = 0` after each `level = 9`: self-heating is off while rth keeps its value, which
    `showmod` then reports (thermal_rise). Only the start's partitions use it."""
    text = Path(header).read_text(errors="surrogateescape")
    m = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)\s*$", text, re.M)
    if not m:
        raise StartError(f"{header}: no cornerHBT.lib line")
    src = Path(m.group(1))
    dst = Path(run) / "hbt_noheat"
    dst.mkdir(parents=True, exist_ok=True)
    corner = src.read_text(encoding="latin-1")
    for inc in sorted(set(re.findall(r"^\.include\s+(\S+)", corner, re.M))):
        body = (src.parent / inc).read_text(encoding="latin-1")
        if inc.endswith("_mod.lib") or inc.endswith("_mod_mismatch.lib"):
            body, n = re.subn(r"^(\+\s*level\s*=\s*9\s*)$", r"\1\n+ selft = 0", body, flags=re.M)
            if n == 0:
                raise StartError(f"{inc}: no VBIC card (level = 9) to switch self-heating off")
        (dst / Path(inc).name).write_text(body, encoding="latin-1")
        corner = re.sub(rf"^\.include\s+{re.escape(inc)}\s*$", f".include {dst / Path(inc).name}",
                        corner, flags=re.M)
    (dst / "cornerHBT.lib").write_text(corner, encoding="latin-1")
    out = Path(run) / "header_noheat.spice"
    out.write_text(text[:m.start()] + f".lib {dst / 'cornerHBT.lib'} {m.group(2)}" + text[m.end():],
                   errors="surrogateescape")
    return out


def subckt_instances(lines, found, include=None):
    """Adds {subckt name: [(instance, subckt or model name)]} of the .subckt blocks in `lines`
    (`+` continuations joined) to found; include(path) is called at each .include line."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cur = None
    for line in joined:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = tok[0].lower()
        if low == ".include":
            if include is not None:
                include(tok[1])
        elif low == ".subckt":
            cur = tok[1].lower()
            found[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            name = [t for t in tok[1:] if "=" not in t][-1].lower()
            found[cur].append((low, name))
    return found


def subckts(deck_text, pdk_root, inline=False):
    """{subckt name: [(instance, subckt or model name)]} from every file the deck includes,
    recursively, except the kit's own files (under pdk_root): the lane's cells and levels.
    inline: the .subckt blocks written in deck_text itself too (over an included one of the same
    name)."""
    seen, found = set(), {}

    def read(path):
        path = Path(path)
        if path in seen or str(path).startswith(str(pdk_root)):
            return
        seen.add(path)
        subckt_instances(path.read_text(errors="replace").splitlines(), found,
                         include=lambda inc: read(Path(inc) if Path(inc).is_absolute()
                                                  else path.parent / inc))

    for line in deck_text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".include":
            read(tok[1])
    if inline:
        found.update(subckt_instances(deck_text.splitlines(), {}))
    return found


def hbt_paths_under(instances, found, error=StartError, strict=False):
    """Hierarchical paths (PATH.xq1, ...) of every npn13G2 under {instance path: subckt};
    found: {subckt: [(instance, subckt or model)]} (subckts). Another HBT raises `error`, and so
    does, when strict, an instance whose subckt is not in found (else it has no HBT)."""
    out = []

    def walk(path, cell):
        for inst, name in found.get(cell, ()):
            if name == "npn13g2":
                out.append(f"{path}.{inst}")
            elif name.startswith("npn13g2") or name.startswith("pnp"):
                raise error(f"{path}.{inst}: HBT {name} is not handled by the start")
            elif name in found:
                walk(f"{path}.{inst}", name)

    for path, cell in instances.items():
        if strict and cell not in found:
            raise error(f"instance {path}: subckt {cell} not found")
        walk(path, cell)
    return out


def hbt_paths(lane_instances_kept, lane_cells, found):
    """Hierarchical paths (xlane.xhe.xsum.xq1, ...) of every npn13G2 under the kept lane
    instances; lane_cells maps each kept instance to its subckt name."""
    return hbt_paths_under({f"xlane.{i.lower()}": lane_cells[i].lower() for i in lane_instances_kept},
                           found)


def thermal_prints(paths):
    """ngspice lines that print each HBT's power and its model's rth."""
    out = []
    for p in paths:
        out.append(f"print @q.{p}.qnpn13g2[p]")
        out.append(f"print @{p}:npn13g2_nx_vbic[rth]")
    return "\n".join(out)


_PRINT = re.compile(r"^@(q\.(\S+)\.qnpn13g2\[p\]|(\S+):npn13g2_nx_vbic\[rth\])\s*=\s*(\S+)\s*$", re.M)


def thermal_rise(log_text, paths):
    """Each HBT's temperature rise p x rth (K: the VBIC thermal node's voltage) at the
    partition's operating point without self-heating: {PATH.t: K}, for every path."""
    power, rth = {}, {}
    for m in _PRINT.finditer(log_text):
        v = float(m.group(4))
        if m.group(2):
            power[m.group(2)] = v
        else:
            rth[m.group(3)] = v
    missing = [p for p in paths if p not in power or p not in rth]
    if missing:
        raise StartError(f"no power or rth printed for {len(missing)} HBTs, first {missing[0]}")
    return {f"{p}.t": power[p] * rth[p] for p in paths}


def partition_deck(run, name, preop_text, lane_text, header, noheat, lane_inc, prefixes, drive, paths):
    """Partition NAME's deck, before its solver's option (solve): the preop deck on the header
    without self-heating (noheat), its lane (the include that lane_inc matched) replaced by the
    lane of the partition's instances and ALWAYS, with sources on the driven nets (written to
    run/start_NAME.lane), its op written to run/start_NAME.raw and each HBT's power and rth
    printed (paths)."""
    lane_p, raw = Path(run) / f"start_{name}.lane", Path(run) / f"start_{name}.raw"
    lane_p.write_text(partition_lane(lane_text, prefixes + ALWAYS, drive))
    deck = preop_text.replace(f".include {header}", f".include {noheat}")
    deck = deck.replace(lane_inc.group(0), f".include {lane_p}")
    return re.sub(r"^write \S+", lambda _m: f"write {raw}\n" + thermal_prints(paths), deck, flags=re.M)


def solve(run, preop_text, lane_text, header, read_raw_op, pdk_root, ngspice=("ngspice", "-b")):
    """Solve the partitions in order; returns {node: volts} of the joined solution (raw names
    without v(), lane nodes as xlane.*), with the nodes of FREE instances left out."""
    run = Path(run)
    insts, ports, cells = lane_instances(lane_text)
    check_partitions(insts)
    touch = {}
    for inst, nets in insts.items():
        for n in nets:
            touch.setdefault(n, set()).add(inst)
    noheat = no_selfheat_header(header, run)
    if f".include {header}" not in preop_text:
        raise StartError("the preop deck does not include the corner's header")
    lane_inc = re.search(r"^\.include\s+(\S*lane_preop\.sp)\s*$", preop_text, re.M)
    if not lane_inc:
        raise StartError("the preop deck does not include lane_preop.sp")
    found = subckts(preop_text, pdk_root)
    solved, joined, log = {}, {}, []
    vcc = None
    for name, prefixes, outputs in PARTITIONS:
        mine = [i for i in insts if _member(i, prefixes)]
        nets = set(n for i in mine for n in insts[i]) - SUPPLIES - set(ports)
        always = [i for i in insts if _member(i, ALWAYS)]
        paths = hbt_paths(mine + (always if name == "front" else []), cells, found)
        raw = run / f"start_{name}.raw"
        used = None
        for guess, solver in ATTEMPTS:
            drive = {}
            for n in sorted(nets - set(outputs)):
                if n in solved:
                    drive[n] = solved[n]
                elif n in GUESSED:
                    drive[n] = vcc - guess
            deck = partition_deck(run, name, preop_text, lane_text, header, noheat, lane_inc,
                                  prefixes, drive, paths)
            if raw.exists():
                raw.unlink()
            (run / f"start_{name}.sp").write_text(_with_solver(deck, solver))
            with open(run / f"start_{name}.log", "w") as fh:
                r = subprocess.run(list(ngspice) + [str(run / f"start_{name}.sp")], cwd=run,
                                   stdout=fh, stderr=subprocess.STDOUT)
            if r.returncode == 0 and raw.exists():
                used = f"{solver}, guess vcc - {guess:g} V"
                break
            (run / f"start_{name}.log").rename(
                run / f"start_{name}.{solver}.{guess:g}.failed.log")
        if used is None:
            raise StartError(f"partition {name} of the start found no operating point in "
                             f"{len(ATTEMPTS)} attempts, see {run}/start_{name}.*.failed.log")
        vals = {}
        for k, v in read_raw_op(raw).items():
            if k.startswith("v(") and "#" not in k and not hbt_internal(k[2:-1]):
                vals[k[2:-1]] = v
        if vcc is None:
            if "vcc" not in vals:
                raise StartError(f"partition {name}: no vcc in its solution")
            vcc = vals["vcc"]
        rise = thermal_rise((run / f"start_{name}.log").read_text(errors="replace"), paths)
        joined.update(rise)
        log.append(f"{name}: {len(mine)} instances, {len(drive)} inputs driven, {used}, "
                   f"hottest HBT {max(rise.values(), default=0):.1f} K")
        # this partition's own nodes: its instances' internals and the nets it drives
        for node, v in vals.items():
            if node.startswith("xlane."):
                rest = node[len("xlane."):]
                if "." in rest:
                    if _member(rest.split(".")[0], prefixes) or (
                            name == "front" and _member(rest.split(".")[0], ALWAYS)
                            and not rest.startswith(BIAS_OUTPUTS)):
                        joined[node] = v
                elif rest in outputs or (rest in nets and rest not in solved):
                    joined[node] = v
                    solved[rest] = v
            elif name == "front":
                joined[node] = v      # the bench's own nodes: transmitter, channel, clock, codes
        if name == "front":
            for node, v in vals.items():
                rest = node[len("xlane."):] if node.startswith("xlane.") else None
                if rest and "." not in rest and touch.get(rest, set()) <= set(
                        i for i in insts if _member(i, ALWAYS)):
                    joined[node] = v          # the bias block's own nets (ib pins, vtt)
                    solved[rest] = v
    (run / "start.log").write_text("\n".join(log) + "\n")
    return joined


# The lane's run holds the joined solution while it solves its own operating point, and releases
# it at t = 0. `.ic` did that at a cost of O(N x K) a Newton iteration: ngspice's CKTload
# enforces each of the K held nodes by ZeroNoncurRow, a search of the node's matrix row over all
# N nodes of the circuit (K ~ 4,700, N ~ 18,600 equations: 4.6 s an iteration and 247
# iterations, 19 min at tt on a loaded machine, docs/notes/lane-partitioned-start.md). The hold
# is instead a behavioural current source from each held node to ground, HOLD_G x (v - value)
# x (1 - u(time)): ngspice's u(0) is 0.5, so HOLD_G / 2 while time = 0 (the transient's
# operating point), and zero for time > 0 (u = 1), where the `.ic` hold was released too: O(K) a
# Newton iteration. A node then sits within its current / (HOLD_G / 2) of its value: at most
# 30 uV from the `.ic` hold (vtt, at slow), with the same Newton path (the same iterations at
# tt, slow and fast): HOLD_G leaves KLU's pivots alone.
HOLD_G = 1e4
# Nodes not held: the channel's inner nodes (the bench's instance xch). The channel is linear;
# with its ends (txp, txn, chp, chn) held its inner nodes take the values that the front
# partition solved.
HOLD_FREE = ("xch.",)
_NODE = re.compile(r"^[A-Za-z0-9_.\[\]<>:-]+$")


def hold_lines(joined, skip=(), g=HOLD_G):
    """The start's hold: one line a node of the joined solution (but skip and HOLD_FREE),
    `bstart_hold<k> NODE 0 i = G*(v(NODE)-(V))*(1-u(time))`."""
    out = []
    for node, v in joined.items():
        if node in skip or node.startswith(HOLD_FREE):
            continue
        if not _NODE.match(node) or node.lower() in ("0", "gnd"):
            raise StartError(f"the start cannot hold node {node!r}")
        if not isinstance(v, float) or v != v or abs(v) > 1e3:
            raise StartError(f"the start's value of {node} is {v!r}")
        out.append(f"bstart_hold{len(out)} {node} 0 i = {g:g}*(v({node})-({v:.9g}))*(1-u(time))")
    return out


def ic_lines(joined, skip=()):
    """`.ic` lines (eight nodes a line) for the joined solution (the dfe_loop and offset benches'
    starts; the lane's run uses hold_lines)."""
    items = [f"v({k})={v:.6g}" for k, v in joined.items() if k not in skip]
    return [".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def run_attempts(run, name, deck_for, ngspice=("ngspice", "-b"), attempts=ATTEMPTS, log=None):
    """One partition's `op`, tried with each of attempts ((guess depth below vcc in V, solver),
    ATTEMPTS by default) in order until one converges, the way solve tries them (the dfe_loop
    bench's start; solve keeps its own loop). deck_for(guess, solver) returns the deck's text,
    which must write run/start_NAME.raw. An attempt converges when ngspice exits 0, the raw
    exists and no log line starts with 'Error'. A failed attempt's log is kept as
    start_NAME.SOLVER.GUESS.failed.log and reported to log(msg) if given. Returns
    (attempt number from 1, guess, solver, the log's text); raises StartError when all fail."""
    run = Path(run)
    deck, raw, out = (run / f"start_{name}.sp", run / f"start_{name}.raw",
                      run / f"start_{name}.log")
    for k, (guess, solver) in enumerate(attempts, 1):
        if solver not in ("sparse", "klu"):
            raise StartError(f"partition {name}: attempt {k} names no known solver ({solver!r})")
        if raw.exists():
            raw.unlink()
        deck.write_text(deck_for(guess, solver))
        with open(out, "w") as fh:
            r = subprocess.run(list(ngspice) + [str(deck)], cwd=run, stdout=fh,
                               stderr=subprocess.STDOUT)
        text = out.read_text(errors="replace")
        if r.returncode == 0 and raw.exists() and not re.search(r"^Error", text, re.M):
            return k, guess, solver, text
        failed = run / f"start_{name}.{solver}.{guess:g}.failed.log"
        out.rename(failed)
        if log:
            log(f"start {name}: attempt {k} of {len(attempts)} ({solver}, guess vcc - {guess:g} V) "
                f"found no operating point (ngspice exit {r.returncode}, raw "
                f"{'written' if raw.exists() else 'missing'}), log kept as {failed.name}")
    raise StartError(f"partition {name} of the start found no operating point in "
                     f"{len(attempts)} attempts, see {run}/start_{name}.*.failed.log")

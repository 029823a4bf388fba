#!/usr/bin/env python3
"""Every bit of the lines into the analog lane comes straight from a flip-flop.

make logic-synth runs it on yosys's netlist (write_json) of crestrx_ctrl on the kit's cells:
each bit of the output ports LANE_PORTS must be driven directly by a flip-flop's output pin (a
cell of the Liberty with an ff group, the pin's function its state), so that the lane's DACs and
switches never see a gate's glitch between two codes. A bit that is constant (a constant in the
netlist, or a tie cell: an output whose function is 0 or 1) passes and is printed. Any other
driver fails, named with the port bit: a gate, a latch, an input port, no driver at all.

    check_ports.py NETLIST.json --liberty LIB [--top crestrx_ctrl] [--ports ctle,tap1,...]

Exit status 0: every bit passes; 1: some bit fails; 2: the netlist or the Liberty can't be read,
the top module or a port is missing.
"""
import argparse
import json
import re
import sys
from pathlib import Path

# the lane lines of crestrx_ctrl (docs/logic.md): the codes, the rotation's selects, the parks
LANE_PORTS = ["ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo",
              "trim_s", "spare_pos", "cal", "pd_tap2", "pd_err"]


class CheckError(Exception):
    """The inputs can't be read or don't hold what the check needs."""


def _block(text, start):
    """The text of the brace block that opens at or after `start` (without the braces) and the
    index just past its closing brace."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        c = text[k]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:k], k + 1
    raise CheckError("unbalanced braces in the Liberty")


CELL_RE = re.compile(r'\bcell\s*\(\s*"?([A-Za-z0-9_$]+)"?\s*\)\s*\{')
PIN_RE = re.compile(r'\bpin\s*\(\s*"?([A-Za-z0-9_\[\]]+)"?\s*\)\s*\{')
FF_RE = re.compile(r'\bff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)')
DIR_RE = re.compile(r'\bdirection\s*:\s*"?(\w+)"?')
FUNC_RE = re.compile(r'\bfunction\s*:\s*"([^"]*)"')


def read_liberty(path):
    """{cell: {"ff_pins": set of flip-flop output pins, "tie": {pin: "0"/"1"}}} of a Liberty."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise CheckError(f"can't read the Liberty {path}: {e}") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells = {}
    pos = 0
    while True:
        m = CELL_RE.search(text, pos)
        if not m:
            break
        body, pos = _block(text, m.end() - 1)
        states = set()
        for f in FF_RE.finditer(body):
            states.update(f.groups())
        ff_pins, tie = set(), {}
        p = 0
        while True:
            pm = PIN_RE.search(body, p)
            if not pm:
                break
            pin_body, p = _block(body, pm.end() - 1)
            d = DIR_RE.search(pin_body)
            if not d or d.group(1) != "output":
                continue
            fm = FUNC_RE.search(pin_body)
            func = re.sub(r"[\s()]", "", fm.group(1)) if fm else ""
            if states and func in states:
                ff_pins.add(pm.group(1))
            elif func in ("0", "1"):
                tie[pm.group(1)] = func
        cells[m.group(1)] = {"ff_pins": ff_pins, "tie": tie}
    if not cells:
        raise CheckError(f"no cell in the Liberty {path}")
    return cells


def read_netlist(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as e:
        raise CheckError(f"can't read the netlist {path}: {e}") from None
    except ValueError as e:
        raise CheckError(f"the netlist {path} is not yosys JSON: {e}") from None
    mods = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(mods, dict) or top not in mods:
        raise CheckError(f"the netlist {path} has no module {top}")
    mod = mods[top]
    if not isinstance(mod.get("ports"), dict) or not isinstance(mod.get("cells"), dict):
        raise CheckError(f"module {top} of {path} has no ports or cells")
    return mod


def bit_name(port, width, i):
    return f"{port}[{i}]" if width > 1 else port


def drivers(mod, lib):
    """{net bit: [driver description]} where a driver is (kind, text): kind "ff", "tie", "port"
    or "other". A gate's text names its input nets too (their names in the netlist, where they
    have one), to find it by."""
    names = {}
    for n, v in mod.get("netnames", {}).items():
        if not v.get("hide_name"):
            bits = v.get("bits", [])
            for i, b in enumerate(bits):
                names.setdefault(b, bit_name(n, len(bits), i))
    drv = {}
    for name, p in mod["ports"].items():
        if p.get("direction") in ("input", "inout"):
            for i, b in enumerate(p["bits"]):
                drv.setdefault(b, []).append(("port", f"input port {bit_name(name, len(p['bits']), i)}"))
    for inst, c in mod["cells"].items():
        ctype = c.get("type", "?")
        dirs = c.get("port_directions", {})
        info = lib.get(ctype, {"ff_pins": set(), "tie": {}})
        for pin, bits in c.get("connections", {}).items():
            if dirs.get(pin) != "output":
                continue
            if pin in info["ff_pins"]:
                kind = "ff"
            elif pin in info["tie"]:
                kind = "tie"
            else:
                kind = "other"
            text = f"{ctype} {inst} pin {pin}"
            if kind == "other":
                ins = [names[b] for q, bs in c.get("connections", {}).items()
                       if dirs.get(q) == "input" for b in bs if b in names]
                if ins:
                    text += " (inputs " + ", ".join(ins[:6]) + (" ..." if len(ins) > 6 else "") + ")"
            for b in bits:
                if isinstance(b, int):
                    drv.setdefault(b, []).append((kind, text))
    return drv


def check(netlist, liberty, top="crestrx_ctrl", ports=LANE_PORTS, out=None):
    """Check each bit of `ports`; returns (ok, fails, consts, n_ff) and prints a line a constant
    bit, a line a failing bit and a summary (to `out`, default stdout)."""
    out = out or sys.stdout
    lib = read_liberty(liberty)
    mod = read_netlist(netlist, top)
    missing = [p for p in ports if p not in mod["ports"]]
    if missing:
        raise CheckError(f"module {top} has no port {', '.join(missing)}")
    not_out = [p for p in ports if mod["ports"][p].get("direction") != "output"]
    if not_out:
        raise CheckError(f"not output ports of {top}: {', '.join(not_out)}")
    drv = drivers(mod, lib)
    fails, consts, n_ff = [], [], 0
    for p in ports:
        bits = mod["ports"][p]["bits"]
        for i, b in enumerate(bits):
            name = bit_name(p, len(bits), i)
            if isinstance(b, str):                       # "0", "1", "x", "z"
                if b in ("0", "1"):
                    consts.append((name, f"constant {b}"))
                else:
                    fails.append((name, f"undefined constant {b}"))
                continue
            d = drv.get(b, [])
            if len(d) != 1:
                fails.append((name, "no driver" if not d else
                              "several drivers: " + "; ".join(t for _, t in d)))
            elif d[0][0] == "ff":
                n_ff += 1
            elif d[0][0] == "tie":
                consts.append((name, d[0][1]))
            else:
                what = "gate" if d[0][0] == "other" else "not a flip-flop"
                fails.append((name, f"driven by a {what}: {d[0][1]}"))
    for name, t in consts:
        print(f"port check: {name} is constant ({t})", file=out)
    for name, t in fails:
        print(f"port check: FAIL {name}: {t}", file=out)
    total = n_ff + len(consts) + len(fails)
    print(f"port check: {total} bits of {len(ports)} lane ports: {n_ff} from flip-flops, "
          f"{len(consts)} constant, {len(fails)} from anything else"
          f" ({'pass' if not fails else 'FAIL'})", file=out)
    return (not fails), fails, consts, n_ff


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist", help="yosys JSON netlist (write_json)")
    ap.add_argument("--liberty", required=True, help="the kit's Liberty (flip-flops, tie cells)")
    ap.add_argument("--top", default="crestrx_ctrl")
    ap.add_argument("--ports", default=",".join(LANE_PORTS),
                    help="comma-separated output ports to check (default: the lane lines)")
    a = ap.parse_args(argv)
    ports = [p for p in a.ports.split(",") if p]
    try:
        ok = check(a.netlist, a.liberty, a.top, ports)[0]
    except CheckError as e:
        print(f"port check: FAIL: {e}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

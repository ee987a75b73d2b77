# ------------------------------------------------------------------
# twins.py  wiring capacitance of twin nets
# ------------------------------------------------------------------
import os
import re

from measure.waveform import MeasureError

PORT_PAIRS  = (("d_p", "d_n"), ("s_p", "s_n"), ("lo_p", "lo_n"), ("if_p", "if_n"))
INNER_PAIRS = (("xq_g_p", "xq_g_n"), ("xgm_g_p", "xgm_g_n"))

RELATIVE = 0.02
ABSOLUTE = 1e-15

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def spice_number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    scale = SUFFIX[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    with open(path, errors="replace") as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}:{number}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text.strip()))
    return lines


def wiring_capacitors(path, cell="mixer_core"):
    """(node, node, farads) of every plain capacitor in the cell, and its ports."""
    capacitors, ports, inside, seen = [], None, False, False
    for number, text in logical_lines(path):
        words = text.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports, seen = words[2:], True
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] != "c":
            continue

        # a capacitor device names its model where a wire gives its value
        if len(words) < 4:
            raise MeasureError(f"{path}:{number}: capacitor without a value: {text}")
        farads = spice_number(words[3])
        if farads is None:
            if re.fullmatch(r"[a-z_][\w.]*", words[3]):
                continue
            raise MeasureError(f"{path}:{number}: unreadable capacitance {words[3]}")
        if farads < 0:
            raise MeasureError(f"{path}:{number}: negative capacitance {words[3]}")
        capacitors.append((words[1], words[2], farads))

    if not seen:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise MeasureError(f"{path}: {cell} holds no wiring capacitance, so it was not extracted with it")
    return capacitors, ports


def _on_net(node, net):
    # a net cut by wire resistance comes in pieces named NET__n
    return node == net or node.startswith(net + "__")


def net_capacitance(capacitors, net):
    total = 0.0
    for a, b, farads in capacitors:
        if _on_net(a, net) != _on_net(b, net):
            total += farads
    return total


def judge(name, c_p, c_n):
    tolerance = max(RELATIVE * min(c_p, c_n), ABSOLUTE)
    difference = abs(c_p - c_n)
    return {"pair": name, "c_p": c_p, "c_n": c_n, "difference": difference,
            "tolerance": tolerance, "verdict": "pass" if difference <= tolerance else "fail"}


def twin_rows(path, cell="mixer_core"):
    capacitors, ports = wiring_capacitors(path, cell)
    nodes = {node for a, b, _ in capacitors for node in (a, b)} | set(ports)

    def present(net):
        return any(_on_net(node, net) for node in nodes)

    rows = []
    for p, n in PORT_PAIRS:
        missing = [net for net in (p, n) if net not in ports]
        if missing:
            raise MeasureError(f"{path}: {cell} has no port {', '.join(missing)}")
        rows.append(judge(f"{p}/{n}", net_capacitance(capacitors, p), net_capacitance(capacitors, n)))

    for p, n in INNER_PAIRS:
        if present(p) != present(n):
            raise MeasureError(f"{path}: {p if present(p) else n} is extracted but its twin is not")
        if present(p):
            rows.append(judge(f"{p}/{n}", net_capacitance(capacitors, p), net_capacitance(capacitors, n)))
    return rows

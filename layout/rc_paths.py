#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

import numpy as np

# The extraction lays resistors of up to 1e13 Ohm beside the real paths, so every figure comes
# from solving a net's whole network, never from one resistor. Magic lists the supply as drain on
# about half the fingers, so a finger's source is its diffusion terminal on the supply net.

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
RING = ["a1", "a2", "a3", "b1", "b2", "b3"]
PMOS = ("sky130_fd_pr__pfet_01v8", 3.6, 0.15)
NMOS = ("sky130_fd_pr__nfet_01v8_lvt", 3.2, 0.15)
CURRENT_MA = 4.6


class RcError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix (1.5k, 2meg, 3e-15, 10ohm)."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_of(node):
    return node.split("__", 1)[0]


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params


class Netlist:
    def __init__(self, ports, resistors, devices):
        self.ports = ports
        self.resistors = resistors      # (name, node, node, ohm)
        self.devices = devices          # Device, MOS only (four nodes)


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RcError(f"no netlist at {path}")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = re.split(r"\s[$;]", raw, 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RcError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    if not lines:
        raise RcError(f"{path} is empty")

    ports, resistors, devices, ended = None, [], [], False
    for number, text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if ports is not None:
                raise RcError(f"{where}: a second .subckt; the extraction should be flat")
            if len(tokens) < 3:
                raise RcError(f"{where}: .subckt with no ports")
            ports = tokens[2:]
            continue
        if head == ".ends":
            ended = ports is not None
            continue
        if head.startswith(".") or ports is None or ended:
            continue
        kind = head[0]
        if not kind.isalpha():
            raise RcError(f"{where}: garbled line: {text[:80]}")
        if kind in "rc":
            if len(tokens) != 4:
                raise RcError(f"{where}: expected 'NAME NODE NODE VALUE': {text[:80]}")
            try:
                value = parse_value(tokens[3].split("=")[-1])
            except ValueError as error:
                raise RcError(f"{where}: {error}") from None
            if kind == "r":
                if not value > 0:
                    raise RcError(f"{where}: resistance {tokens[3]} is not positive")
                resistors.append((tokens[0], tokens[1], tokens[2], value))
        elif kind in "xm":
            positional = [t for t in tokens[1:] if "=" not in t]
            if len(positional) < 2 or any("=" not in t for t in tokens[1 + len(positional):]):
                raise RcError(f"{where}: garbled device line: {text[:80]}")
            if len(positional) == 5:
                params = {}
                for token in tokens[1 + len(positional):]:
                    key, value = token.split("=", 1)
                    try:
                        params[key.lower()] = parse_value(value)
                    except ValueError:
                        params[key.lower()] = value
                devices.append(Device(tokens[0], positional[:4], positional[4], params))
    if ports is None:
        raise RcError(f"{path}: no .subckt line; not an extracted netlist")
    if not ended:
        raise RcError(f"{path}: no .ends; the netlist is cut short")
    if not resistors:
        raise RcError(f"{path}: no resistors; not a resistance-view extraction")
    return Netlist(ports, resistors, devices)


# NETWORK SOLUTION

def solve_grounded(conductance, ground, currents):
    """Node voltages of a resistor network with node `ground` held at 0 V.

    conductance: (n, n) symmetric, off-diagonal entries in siemens (the diagonal is ignored).
    currents: (n, m) current into each node, m cases. Returns (n, m) voltages.
    Gaussian elimination in which each pivot is formed as the sum of the node's remaining
    conductances (to other nodes and to ground) rather than by subtraction, so conductances that
    span fifteen decades lose no precision (Grassmann, Taksar and Heyman's method).
    Returns (voltages, None), or (None, k) when node k is cut off from ground.
    """
    n = conductance.shape[0]
    order = [k for k in range(n) if k != ground] + [ground]
    g = conductance[np.ix_(order, order)].astype(float)
    np.fill_diagonal(g, 0.0)
    b = np.array(currents, dtype=float)[order[:-1]]
    pivots = np.empty(n - 1)
    for k in range(n - 1):
        row = g[k, k + 1:]
        pivot = row.sum()
        if not pivot > 0:
            return None, order[k]
        pivots[k] = pivot
        g[k + 1:, k + 1:] += np.outer(row, row) / pivot
        b[k + 1:] += np.outer(row[:-1], b[k]) / pivot
    v = np.zeros_like(b)
    for k in range(n - 2, -1, -1):
        v[k] = (b[k] + g[k, k + 1:n - 1] @ v[k + 1:]) / pivots[k]
    voltages = np.zeros((n, b.shape[1]))
    voltages[order[:-1]] = v
    return voltages, None


class Net:
    """One net's pieces and the resistors among them."""

    def __init__(self, netlist, name):
        self.name = name
        pieces = {a for _, a, b, _ in netlist.resistors for a in (a, b) if net_of(a) == name}
        pieces |= {node for d in netlist.devices for node in d.nodes if net_of(node) == name}
        if not pieces:
            raise RcError(f"net {name} has no pieces in the netlist")
        self.pieces = sorted(pieces)
        self.edges = []
        for rname, a, b, ohm in netlist.resistors:
            if net_of(a) == name and net_of(b) == name:
                if a != b:
                    self.edges.append((a, b, ohm))
            elif name in (net_of(a), net_of(b)):
                print(f"rc_paths: warning: {rname} joins pieces of two nets ({a}, {b}); left out",
                      file=sys.stderr)

    def port(self):
        if self.name not in self.pieces:
            raise RcError(f"net {self.name} has no port piece (no node named bare '{self.name}')")
        return self.name

    def solve(self, ground_set, currents):
        """Voltages at every piece, the pieces of ground_set shorted and held at 0 V.
        currents: {piece: [A per case]}. Returns {piece: array of volts per case}."""
        ground_set = set(ground_set)
        index = {}
        for piece in self.pieces:
            if piece not in ground_set:
                index[piece] = len(index)
        ground = len(index)
        for piece in ground_set:
            index[piece] = ground
        n = ground + 1
        g = np.zeros((n, n))
        for a, b, ohm in self.edges:
            i, j = index[a], index[b]
            if i != j:
                g[i, j] += 1.0 / ohm
                g[j, i] += 1.0 / ohm
        self.check_connected(g, ground, index)
        cases = len(next(iter(currents.values()))) if currents else 1
        rhs = np.zeros((n, cases))
        for piece, amps in currents.items():
            rhs[index[piece]] += amps
        voltages, cut = solve_grounded(g, ground, rhs)
        if voltages is None:
            raise RcError(f"net {self.name}: singular network at piece "
                          f"{[p for p, i in index.items() if i == cut][0]}")
        return {piece: voltages[i] for piece, i in index.items()}

    def check_connected(self, g, ground, index):
        seen, stack = {ground}, [ground]
        while stack:
            for j in np.nonzero(g[stack.pop()])[0]:
                if j not in seen:
                    seen.add(j)
                    stack.append(j)
        cut = sorted(p for p, i in index.items() if i not in seen)
        if cut:
            shown = ", ".join(cut[:5]) + (f" and {len(cut) - 5} more" if len(cut) > 5 else "")
            raise RcError(f"net {self.name}: {len(cut)} piece(s) not connected to the rest: {shown}")

    def resistance_to(self, ground_set, pieces):
        """Effective resistance from the shorted ground_set to each of pieces, alone."""
        pieces = list(dict.fromkeys(pieces))
        live = [p for p in pieces if p not in set(ground_set)]
        if not live:
            return {p: 0.0 for p in pieces}
        currents = {p: np.eye(len(live))[k] for k, p in enumerate(live)}
        voltages = self.solve(ground_set, currents)
        result = {p: 0.0 for p in pieces}
        result.update({p: float(voltages[p][k]) for k, p in enumerate(live)})
        return result

    def path_shares(self, port, piece):
        """Where the effective resistance from port to piece sits: with 1 A driven between them,
        each resistor's I^2 R, summed over the resistors on the port piece, those on the far
        piece, and the rest (Tellegen: the sum is the effective resistance)."""
        voltages = self.solve([port], {piece: np.ones(1)})
        shares = {"port": 0.0, "last_hop": 0.0, "between": 0.0}
        for a, b, ohm in self.edges:
            power = float(voltages[a][0] - voltages[b][0]) ** 2 / ohm
            key = "port" if port in (a, b) else "last_hop" if piece in (a, b) else "between"
            shares[key] += power
        return shares


# DEVICE CLASSES

def select(netlist, model, width, length, supply, label):
    def close(value, target):
        return isinstance(value, float) and abs(value - target) <= 1e-6 * max(1.0, abs(target))

    chosen = []
    for device in netlist.devices:
        if device.model != model:
            continue
        if "w" not in device.params or "l" not in device.params:
            raise RcError(f"{device.name}: {model} with no w= or l=")
        if close(device.params["w"], width) and close(device.params["l"], length):
            chosen.append(device)
    if not chosen:
        raise RcError(f"no {label} devices: none is {model} w={width:g} l={length:g}")
    fingers = []
    for device in chosen:
        drain, gate, source = device.nodes[0], device.nodes[1], device.nodes[2]
        sources = [node for node in (drain, source) if net_of(node) == supply]
        others = [node for node in (drain, source) if net_of(node) != supply]
        if not sources:
            print(f"rc_paths: warning: {label} {device.name} has no terminal on {supply}; left out",
                  file=sys.stderr)
            continue
        fingers.append({"device": device.name, "sources": sources, "drains": others, "gate": gate})
    if not fingers:
        raise RcError(f"no {label} device has a terminal on {supply}")
    return fingers


def cell_of(drains, ring):
    """Delay cell xK of a finger whose drain is on ring node aK or bK; '-' off the ring."""
    for node in drains:
        digits = re.findall(r"\d+$", net_of(node))
        if net_of(node) in ring and digits:
            return "x" + digits[0]
    return "-"


# ANALYSES

def supply_paths(netlist, fingers, supply, current_a, ring=RING):
    net = Net(netlist, supply)
    port = net.port()
    terminals = [(f["device"], piece, cell_of(f["drains"], ring)) for f in fingers for piece in f["sources"]]
    resistance = net.resistance_to([port], [piece for _, piece, _ in terminals])
    share = current_a / len(terminals)
    sinks = {}
    for _, piece, _ in terminals:
        if piece != port:
            sinks[piece] = sinks.get(piece, np.zeros(1)) - share
    drop = {piece: 0.0 for _, piece, _ in terminals}
    if sinks:
        voltages = net.solve([port], sinks)
        drop.update({piece: -float(voltages[piece][0]) for piece in sinks})
    rows = [{"device": d, "piece": p, "cell": c, "r": resistance[p], "drop": drop[p]} for d, p, c in terminals]
    shorted = net.resistance_to([piece for _, piece, _ in terminals], [port])[port]
    median = sorted(rows, key=lambda row: row["r"])[len(rows) // 2]
    shares = net.path_shares(port, median["piece"]) if median["piece"] != port else None
    return rows, shorted, (median, shares)


def gate_paths(netlist, fingers, ring):
    rows = {}
    for node in ring:
        drivers = [piece for f in fingers for piece in f["drains"] if net_of(piece) == node]
        gates = [(f["device"], f["gate"]) for f in fingers if net_of(f["gate"]) == node]
        if not drivers:
            raise RcError(f"ring node {node}: no selected device drains on it")
        if not gates:
            raise RcError(f"ring node {node}: no selected device has its gate on it")
        resistance = Net(netlist, node).resistance_to(drivers, [piece for _, piece in gates])
        rows[node] = {"drivers": len(drivers),
                      "gates": [{"device": d, "piece": p, "r": resistance[p]} for d, p in gates]}
    return rows


def spread(values):
    return min(values), float(np.median(values)), max(values)


def worst(rows, key):
    """The row with the largest value of key (the first of equals)."""
    return max(rows, key=lambda row: row[key])


def report(netlist_path, pmos, nmos, current_ma, ring):
    netlist = read_netlist(netlist_path)
    lines, table = [("netlist", str(netlist_path)), ("current_ma", f"{current_ma:g}")], []
    classes = []
    for label, (model, width, length, supply) in (("pmos", pmos), ("nmos", nmos)):
        fingers = select(netlist, model, width, length, supply, label)
        classes.append(fingers)
        rows, shorted, (median, shares) = supply_paths(netlist, fingers, supply, current_ma * 1e-3, ring)
        low, mid, high = spread([r["r"] for r in rows])
        highest = worst(rows, "drop")
        farthest = worst(rows, "r")
        lines += [
            (f"{label}_class", f"{model} w={width:g} l={length:g} on {supply}"),
            (f"{label}_fingers", f"{len(fingers)}"),
            (f"{label}_source_terminals", f"{len(rows)} ({len({r['piece'] for r in rows})} distinct pieces)"),
            (f"{label}_source_r_min_ohm", f"{low:.1f}"),
            (f"{label}_source_r_median_ohm", f"{mid:.1f}"),
            (f"{label}_source_r_max_ohm", f"{high:.1f} ({farthest['device']} {farthest['piece']})"),
            (f"{label}_source_r_all_shorted_ohm", f"{shorted:.1f}"),
            (f"{label}_median_path_share",
             "none (the median source is the port piece)" if shares is None else
             f"{median['device']} {median['piece']} {median['r']:.1f} ohm: "
             + ", ".join(f"{key} {100 * value / median['r']:.0f}%" for key, value in shares.items())
             + " (resistor and node names carry no layer)"),
            (f"{label}_drop_worst_mv", f"{highest['drop'] * 1e3:.2f} ({highest['device']} {highest['piece']})"),
        ]
        for cell in sorted({r["cell"] for r in rows}):
            mine = [r for r in rows if r["cell"] == cell]
            cell_low, cell_mid, cell_high = spread([r["r"] for r in mine])
            drops = [r["drop"] * 1e3 for r in mine]
            lines.append((f"{label}_drop_mean_{cell}_mv", f"{np.mean(drops):.2f}"))
            table.append(f"{label:5} {cell:4} {len(mine):4} {cell_low:8.1f} {cell_mid:8.1f} {cell_high:8.1f}"
                         f" {np.mean(drops):9.2f} {max(drops):9.2f}")
    lines.append(("cell_grouping", "by the ring node of each finger's drain (the netlist gives no device positions)"))

    gate_rows = gate_paths(netlist, classes[0] + classes[1], ring)
    everything = [g["r"] for node in ring for g in gate_rows[node]["gates"]]
    low, mid, high = spread(everything)
    lines += [("gate_r_min_ohm", f"{low:.1f}"), ("gate_r_median_ohm", f"{mid:.1f}"),
              ("gate_r_max_ohm", f"{high:.1f}"), ("gate_terminals", f"{len(everything)}")]
    gate_table = []
    for node in ring:
        values = [g["r"] for g in gate_rows[node]["gates"]]
        node_low, node_mid, node_high = spread(values)
        lines.append((f"gate_r_{node}_ohm", f"{node_low:.1f} {node_mid:.1f} {node_high:.1f}"))
        gate_table.append(f"{node:5} {gate_rows[node]['drivers']:7} {len(values):5} "
                          f"{node_low:8.1f} {node_mid:8.1f} {node_high:8.1f}")

    out = "".join(f"{name} = {value}\n" for name, value in lines)
    out += "\nsupply  cell  n    r_min    r_med    r_max  drop_mean  drop_max   (ohm, mV)\n"
    out += "\n".join(table) + "\n"
    out += "\ngates drivers gates    r_min    r_med    r_max   (ohm; min median max per node)\n"
    out += "\n".join(gate_table) + "\n"
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply and gate path resistance of the ring core from its resistance-view extraction.")
    parser.add_argument("netlist", help="resistance-view extraction of cobring_core (Magic, flat)")
    parser.add_argument("--current", type=float, default=CURRENT_MA,
                        help="total current shared by each class's source terminals, mA (default %(default)s)")
    parser.add_argument("--pmos", nargs=3, metavar=("MODEL", "W", "L"), default=list(PMOS),
                        help="ring inverter PMOS fingers (default %(default)s)")
    parser.add_argument("--nmos", nargs=3, metavar=("MODEL", "W", "L"), default=list(NMOS),
                        help="ring inverter NMOS fingers (default %(default)s)")
    parser.add_argument("--pmos-supply", default="vrail", help="net of the PMOS sources")
    parser.add_argument("--nmos-supply", default="vss", help="net of the NMOS sources")
    parser.add_argument("--ring", nargs="+", default=RING, help="ring nodes (default %(default)s)")
    options = parser.parse_args(argv)
    try:
        pmos = (options.pmos[0], float(options.pmos[1]), float(options.pmos[2]), options.pmos_supply)
        nmos = (options.nmos[0], float(options.nmos[1]), float(options.nmos[2]), options.nmos_supply)
    except ValueError as error:
        parser.error(f"W and L must be numbers ({error})")
    if not options.current > 0:
        parser.error("--current must be positive")
    try:
        sys.stdout.write(report(options.netlist, pmos, nmos, options.current, options.ring))
    except RcError as error:
        print(f"rc_paths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Extracted netlist reduced for the whole-loop benches

Usage: python3 scripts/reduce_extracted.py IN.spice OUT.spice SCHEMATIC.spice [MORE.spice ...]
"""
import os
import re
import sys
from collections import namedtuple

MOS = re.compile(r"sky130_fd_pr__[np]fet")
CAP = re.compile(r"sky130_fd_pr__cap_mim")
RES = re.compile(r"sky130_fd_pr__res")
HIGH_PO = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")
COUPLING = 1e-15   # smaller couplings go to ground
GROUND = "vss"
RHEAD = 345.8312   # kit res_high_po heads and sheet
RSHEET = 317.3885
MATCH = 0.002      # strips close on a schematic piece
CONSERVED = 1e-8   # capacitance is written with 9 digits

Strip = namedtuple("Strip", "name nets model params width length line")
Chain = namedtuple("Chain", "start end steps")
Element = namedtuple("Element", "kind name nets model params where")


def params(words):
    """Name=value words as a dict, in order."""
    out = {}
    for w in words:
        if "=" not in w:
            raise ValueError(f"unparsed word {w!r}")
        k, v = w.split("=", 1)
        out[k] = v
    return out


def device(line):
    """Kind, nets, model and parameters of one X line."""
    words = line.split()
    for i, w in enumerate(words[1:], 1):
        if w.startswith("sky130_fd_pr__"):
            return words[0], words[1:i], w, params(words[i + 1:])
    raise ValueError(f"no kit model in {line!r}")


def key(nets, model, p):
    """Devices with equal keys are parallel units."""
    size = (p.get("w"), p.get("l"))
    if MOS.search(model):
        d, g, s, b = nets
        return (model, tuple(sorted((d, s))), g, b, size)
    return (model, tuple(nets), size)


def merge(lines):
    """Netlist lines with parallel units merged and shorted dummies dropped."""
    out, groups, order, ground, inside = [], {}, [], {}, False
    for line in lines:
        if line.startswith(".subckt"):
            inside = True
            out.append(line)
            continue
        if line.startswith(".ends"):
            for k in order:
                out.append(emit(groups[k]))
            for i, net in enumerate(sorted(ground)):
                out.append(f"Cg{i} {net} {GROUND} {ground[net]:.9g}")
            groups, order, ground, inside = {}, [], {}, False
            out.append(line)
            continue
        if inside and line.startswith("C"):
            words = line.split()
            if len(words) != 4:
                raise ValueError(f"unparsed capacitor {line!r}")
            a, b, c = words[1], words[2], float(words[3])
            if GROUND in (a, b):
                net = b if a == GROUND else a
                ground[net] = ground.get(net, 0.0) + c
            elif c < COUPLING:
                ground[a] = ground.get(a, 0.0) + c
                ground[b] = ground.get(b, 0.0) + c
            else:
                out.append(line)
            continue
        if inside and line.startswith("X"):
            name, nets, model, p = device(line)
            if not (MOS.search(model) or CAP.search(model) or RES.search(model)):
                raise ValueError(f"unknown kit device in {line!r}")
            if len(set(nets)) == 1 and not CAP.search(model):
                continue
            if RES.search(model):
                out.append(line)
                continue
            k = key(nets, model, p)
            if k not in groups:
                groups[k] = []
                order.append(k)
            groups[k].append((name, nets, model, p))
            continue
        out.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    return out


def emit(units):
    """One device line for a group of parallel units."""
    name, nets, model, p = units[0]
    n = len(units)
    q = dict(p)
    if MOS.search(model) and "ad" in p:
        # junction area and perimeter summed by net, as units may be flipped
        area, perim = {}, {}
        for _, (d, g, s, b), _, up in units:
            for net, a, pr in ((d, "ad", "pd"), (s, "as", "ps")):
                area[net] = area.get(net, 0.0) + float(up[a])
                perim[net] = perim.get(net, 0.0) + float(up[pr])
        d, s = nets[0], nets[2]
        if d == s:
            area[d] /= 2
            perim[d] /= 2
        q["ad"], q["pd"] = f"{area[d] / n:.6g}", f"{perim[d] / n:.6g}"
        q["as"], q["ps"] = f"{area[s] / n:.6g}", f"{perim[s] / n:.6g}"
    if n > 1:
        q["m"] = str(n)
        q["mult"] = str(n)
    words = [name, *nets, model] + [f"{k}={v}" for k, v in q.items()]
    return " ".join(words)


def head_length(width):
    """Body length J with the resistance of one strip's heads, at a drawn width."""
    weff = width - 0.001
    return 0.247 + RHEAD / (weff + 0.1558) * weff / RSHEET


def strip_width(model, p):
    """Drawn width of a res_high_po strip, from w= or the model's suffix."""
    found = HIGH_PO.match(model)
    if not found:
        raise ValueError(f"no head model for {model}")
    if "w" in p:
        try:
            return float(p["w"])
        except ValueError:
            raise ValueError(f"{model} with w={p['w']}") from None
    if found.group(1):
        return float(f"{found.group(1)}.{found.group(2)}")
    raise ValueError(f"{model} without a width")


def element(words, where):
    """One schematic line inside a .subckt."""
    line = " ".join(words)
    kind = words[0][0].upper()
    resistor = kind == "R" or any(RES.search(w) for w in words)
    if kind == "C" and len(words) >= 4:
        return Element("C", words[0], words[1:3], None, {}, where)
    count = len(words)
    while count > 1 and "=" in words[count - 1]:
        count -= 1
    nets, model = words[1:count - 1], words[count - 1]
    try:
        if kind != "X" or not nets or any("=" in n for n in nets):
            raise ValueError
        p = params(words[count:])
        if resistor:
            if len(nets) != 3 or not RES.search(model):
                raise ValueError
            strip_width(model, p)
            float(p["l"])
        if resistor or not model.startswith("sky130_fd_pr__"):
            if int(p.get("m", "1")) < 1:
                raise ValueError
    except (ValueError, KeyError):
        label = "resistor line" if resistor else "line"
        raise ValueError(f"{where}: unparsed {label} {line!r}") from None
    return Element("X", words[0], nets, model, p, where)


def read_schematic(paths):
    """Subcircuits of the schematic files by name, as ports and elements."""
    cells = {}
    for path in paths:
        if not os.path.isfile(path):
            raise ValueError(f"{path}: no such schematic file")
        with open(path) as f:
            text = f.read()

        # join continuations, drop comments
        lines = []
        for number, raw in enumerate(text.splitlines(), 1):
            line = re.sub(r"\s*=\s*", "=", re.split(r"[;$]", raw)[0]).strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}:{number}: continuation without a line")
                lines[-1][1].extend(line[1:].split())
                continue
            lines.append((number, line.split()))

        # collect the subcircuits
        cell = None
        for number, words in lines:
            where = f"{path}:{number}"
            head = words[0].lower()
            if head == ".subckt":
                if cell is not None or len(words) < 2:
                    raise ValueError(f"{where}: unparsed .subckt")
                cell = words[1]
                if cell in cells:
                    raise ValueError(f"{where}: {cell} defined twice")
                cells[cell] = ([w for w in words[2:] if "=" not in w], [])
            elif head == ".ends":
                if cell is None:
                    raise ValueError(f"{where}: .ends without .subckt")
                cell = None
            elif cell is not None and not head.startswith("."):
                cells[cell][1].append(element(words, where))
        if cell is not None:
            raise ValueError(f"{path}: {cell} has no .ends")
    return cells


def flatten(cells, top):
    """Resistor strips of a schematic cell through its instances, and the nets
    that anything but a resistor end or a capacitor touches."""
    strips, busy = [], set()

    def visit(cell, nets, path, stack):
        ports, elements = cells[cell]
        node = dict(zip(ports, nets))
        for e in elements:
            mapped = [node.get(n, path + n) for n in e.nets]
            if e.kind == "C":
                continue
            if e.model in cells:
                if e.model in stack:
                    raise ValueError(f"{e.where}: {e.model} contains itself")
                if len(mapped) != len(cells[e.model][0]):
                    raise ValueError(f"{e.where}: {e.model} takes {len(cells[e.model][0])} nets")
                copies = int(e.params.get("m", "1"))
                for copy in range(copies):
                    suffix = f".{copy}" if copies > 1 else ""
                    # signoff's flat extraction names an inner net x1/n as x1_n
                    visit(e.model, mapped, f"{path}{e.name.lower()}{suffix}_", stack + [e.model])
            elif RES.search(e.model):
                if len(set(mapped)) == 1:
                    continue
                width, length = strip_width(e.model, e.params), float(e.params["l"])
                for copy in range(int(e.params.get("m", "1"))):
                    strips.append(Strip(path + e.name, mapped, e.model, e.params, width, length, None))
            elif e.model.startswith("sky130_fd_pr__"):
                busy.update(mapped)
            else:
                raise ValueError(f"{e.where}: unknown subcircuit {e.model}")

    visit(top, cells[top][0], "", [top])
    return strips, busy


def chains(strips, ports, busy):
    """Series runs of strips through joints, each from one end net to the other."""
    # keep strips shorted end to end out of every chain
    loops = [s for s in strips if s.nets[0] == s.nets[1]]
    strips = [s for s in strips if s.nets[0] != s.nets[1]]
    busy = busy | {n for s in loops for n in s.nets} | {n for s in strips for n in s.nets[2:]}
    ends = {}
    for i, s in enumerate(strips):
        for net in s.nets[:2]:
            ends.setdefault(net, []).append(i)

    def joint(net):
        return net not in ports and net not in busy and len(ends[net]) == 2

    def extend(first, net):
        steps, current = [], first
        while joint(net):
            k = ends[net][0] if ends[net][1] == current else ends[net][1]
            if k == first:
                raise ValueError(f"strips in a ring through {net}")
            far = strips[k].nets[1] if strips[k].nets[0] == net else strips[k].nets[0]
            steps.append((k, net, far))
            current, net = k, far
        return steps, net

    out, seen = [], set()
    for i, s in enumerate(strips):
        if i in seen:
            continue
        back, start = extend(i, s.nets[0])
        forth, end = extend(i, s.nets[1])
        order = [(k, b, a) for k, a, b in reversed(back)] + [(i, s.nets[0], s.nets[1])] + forth
        seen.update(k for k, _, _ in order)
        steps = [(strips[k], a, b) for k, a, b in order]
        if len({(t.model, t.width, tuple(t.nets[2:])) for t, _, _ in steps}) > 1:
            raise ValueError(f"chain {start} to {end}: strips differ in model, width or body")
        out.append(Chain(start, end, steps))
    return out


def pieces(chain, lengths, join):
    """Runs of a chain's steps whose equivalent lengths close on the pieces in order."""
    runs, run = [], []
    for step in chain.steps:
        if len(runs) == len(lengths):
            raise ValueError(f"strips left after the last of {len(lengths)} pieces")
        run.append(step)
        length = sum(s.length for s, _, _ in run) + (len(run) - 1) * join
        target = lengths[len(runs)]
        if abs(length - target) <= MATCH * target:
            runs.append(run)
            run = []
        elif length > target:
            raise ValueError(f"strips overshoot piece {len(runs) + 1}, l={target:g}, at l={length:.4f}")
    if run or len(runs) < len(lengths):
        raise ValueError(f"strips end inside piece {len(runs) + 1} of {len(lengths)}")
    return runs


def match(chain, drawn, join):
    """The first schematic chain between the same ends whose pieces the strips close on."""
    error = "no schematic chain between these nets"
    width = chain.steps[0][0].width
    for c in drawn:
        lengths = [s.length for s, _, _ in c.steps]
        orders = []
        if (c.start, c.end) == (chain.start, chain.end):
            orders.append(lengths)
        if (c.end, c.start) == (chain.start, chain.end):
            orders.append(lengths[::-1])
        if orders and abs(c.steps[0][0].width - width) > 1e-6:
            error = f"width {width:g} against {c.steps[0][0].width:g} in the schematic"
            continue
        for order in orders:
            try:
                return c, pieces(chain, order, join)
            except ValueError as failure:
                error = str(failure)
    raise ValueError(f"chain {chain.start} to {chain.end}: {error}")


def join_strips(block, cells):
    """Lines of one extracted .subckt with the strips of each schematic piece as
    one resistor, and the capacitance that joints hand to a ground end."""
    header = block[0].split()
    cell, ports = header[1], [w for w in header[2:] if "=" not in w]
    if cell not in cells:
        raise ValueError(f"no schematic subcircuit {cell}")

    # read strips and the nets of other devices
    strips, busy = [], set()
    for index, line in enumerate(block):
        if line.startswith("X"):
            name, nets, model, p = device(line)
            if not RES.search(model):
                busy.update(nets)
                continue
            if len(set(nets)) == 1:
                continue
            try:
                length = float(p["l"])
            except (KeyError, ValueError):
                raise ValueError(f"unparsed resistor {line!r}") from None
            strips.append(Strip(name, nets, model, p, strip_width(model, p), length, index))
        elif line.startswith("C"):
            try:
                _, _, _, value = line.split()
                float(value)
            except ValueError:
                raise ValueError(f"unparsed capacitor {line!r}") from None
        elif line.strip() and not line.startswith(("*", ".")):
            raise ValueError(f"unparsed line {line!r}")

    # pair each extracted chain with a schematic one
    found = chains(strips, ports, busy)
    schematic_strips, schematic_busy = flatten(cells, cell)
    drawn = chains(schematic_strips, cells[cell][0], schematic_busy)
    replace, weights, count = {}, {}, 0
    for chain in found:
        join = head_length(chain.steps[0][0].width)
        used, runs = match(chain, drawn, join)
        drawn.remove(used)
        count += len(runs)

        # write one line a piece, weighting each joint by the resistance to either end
        for run in runs:
            if len(run) == 1:
                continue
            first, start, end = run[0][0], run[0][1], run[-1][2]
            total = sum(s.length + join for s, _, _ in run)
            q = dict(first.params, l=f"{total - join:.4f}")
            words = [first.name, start, end, *first.nets[2:], first.model]
            replace[first.line] = [" ".join(words + [f"{k}={v}" for k, v in q.items()])]
            position = 0.0
            for s, _, joint in run[:-1]:
                position += s.length + join
                weights[joint] = [(start, 1 - position / total), (end, position / total)]
            for s, _, _ in run[1:]:
                replace[s.line] = []
    if drawn:
        raise ValueError(f"schematic chain {drawn[0].start} to {drawn[0].end} has no drawn strips")

    # spread the joints' capacitors over the ends of their pieces
    lost = 0.0
    for index, line in enumerate(block):
        if not line.startswith("C"):
            continue
        name, a, b, value = line.split()
        if a not in weights and b not in weights:
            continue
        parts = []
        for node_a, weight_a in weights.get(a, [(a, 1.0)]):
            for node_b, weight_b in weights.get(b, [(b, 1.0)]):
                part = float(value) * weight_a * weight_b
                lost += part * ((a in weights and node_a == GROUND) + (b in weights and node_b == GROUND))
                if node_a == node_b == GROUND:
                    continue
                # Ground a part with both ends on one node at each end, as a small coupling
                # is, so the node keeps the load it had.
                if node_a == node_b:
                    node_b, part = GROUND, 2 * part
                parts.append(f"{name}_{len(parts)} {node_a} {node_b} {part:.9g}")
        replace[index] = parts

    out = []
    for index, line in enumerate(block):
        out.extend(replace.get(index, [line]))
    total = sum(len(c.steps) for c in found)
    print(f"{cell}: {plural(total, 'strip')} in {plural(len(found), 'chain')} merged into "
          f"{plural(count, 'piece')}, {plural(len(weights), 'joint')} removed")
    return out, lost


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def load(lines):
    """Capacitance on the nets of each .subckt, a coupling counted at both ends."""
    totals, cell = {}, None
    for line in lines:
        if line.startswith(".subckt"):
            cell = line.split()[1]
            totals[cell] = 0.0
        elif line.startswith(".ends"):
            cell = None
        elif cell is not None and line.startswith("C"):
            _, a, b, value = line.split()
            totals[cell] += float(value) * ((a != GROUND) + (b != GROUND))
    return totals


def reduce(lines, cells):
    """Netlist lines with each schematic piece's strips merged, then the parallel units."""
    joined, block, lost = [], None, {}
    for line in lines:
        if line.startswith(".subckt"):
            if block is not None:
                raise ValueError(f"{block[0].split()[1]} has no .ends")
            block = [line]
        elif block is None:
            joined.append(line)
        else:
            block.append(line)
            if line.startswith(".ends"):
                cell = block[0].split()[1]
                if cell in lost:
                    raise ValueError(f"{cell} defined twice")
                try:
                    out, lost[cell] = join_strips(block, cells)
                except ValueError as error:
                    raise ValueError(f"{cell}: {error}") from None
                joined += out
                block = None
    if block is not None:
        raise ValueError(f"{block[0].split()[1]} has no .ends")
    out = merge(joined)

    # check that the nets kept their capacitance
    before, after = load(lines), load(out)
    for cell, total in before.items():
        kept = after[cell] + lost[cell]
        if abs(kept - total) > CONSERVED * total:
            raise ValueError(f"{cell}: {total:.9g} F on the nets before the reduction, {kept:.9g} F after")
    return out


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: reduce_extracted.py IN.spice OUT.spice SCHEMATIC.spice [MORE.spice ...]")
    if not os.path.isfile(argv[1]):
        sys.exit(f"{argv[1]}: no such netlist")
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    if not any(l.startswith(".subckt") for l in lines):
        sys.exit(f"{argv[1]}: no .subckt")
    try:
        out = reduce(lines, read_schematic(argv[3:]))
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as f:
        f.write(f"* Generated by scripts/reduce_extracted.py from {argv[1]}\n")
        f.write("\n".join(out) + "\n")
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)

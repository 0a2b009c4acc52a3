"""Merges the parallel fingers of an extracted netlist into one instance each, with m.

    python3 -m tools.merge_fingers EXTRACTED MERGED

Magic writes every finger of the VCO's unit arrays as a device of its own (585 devices where the
cell has 126), and the macro's transients spend their time in the device models. Fingers with the
same model, gate, bulk, width, length and the same two diffusion nets (either way round, with their
areas and perimeters) carry the same current, so they become one line with m set to their count.
Capacitors, resistors and the subcircuit lines are copied as they are.

Note that a merged instance takes one mismatch draw, which the kit does not scale by m (its formula
reads its own mult parameter), so the merged netlist is for nominal runs only; no row of the
macro runs the VCO under mismatch.
"""
import re
import sys

PARAM = re.compile(r"^(\w+)=(\S+)$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def mos_key(tokens):
    """(key, line parts) of a MOS instance line X.. d g s b model k=v..., or None for another line."""
    if len(tokens) < 6 or "fet" not in tokens[5]:
        return None
    name, d, g, s, b, model = tokens[:6]
    params = {}
    for t in tokens[6:]:
        m = PARAM.match(t)
        if not m:
            raise NetlistError("unparsed parameter %r on %s" % (t, name))
        params[m.group(1).lower()] = m.group(2)
    if "m" in params or "mult" in params:
        raise NetlistError("%s already carries a multiplier" % name)
    for k in ("w", "l", "ad", "as", "pd", "ps"):
        if k not in params:
            raise NetlistError("%s has no %s" % (name, k))
    ends = tuple(sorted([(d, params["ad"], params["pd"]), (s, params["as"], params["ps"])]))
    key = (model, g, b, params["w"], params["l"], ends, tuple(sorted(
        (k, v) for k, v in params.items() if k not in ("ad", "as", "pd", "ps"))))
    return key


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    for i, line in enumerate(lines):
        tokens = line.split()
        if not tokens or not tokens[0][0] in "xX":
            continue
        key = mos_key(tokens)
        if key is None:
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(i)
    drop = set()
    count = {}
    for key in order:
        first, *rest = groups[key]
        drop.update(rest)
        count[first] = len(groups[key])
    out = []
    for i, line in enumerate(lines):
        if i in drop:
            continue
        if count.get(i, 1) > 1:
            line += " m=%d" % count[i]
        out.append(line)
    return "\n".join(out) + "\n", sum(len(v) for v in groups.values()), len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m tools.merge_fingers EXTRACTED MERGED")
    try:
        text = open(argv[1]).read()
        if ".subckt" not in text.lower():
            raise NetlistError("%s holds no subcircuit" % argv[1])
        merged, before, after = merge(text)
    except (OSError, NetlistError) as e:
        print("merge_fingers: %s" % e, file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write("* merged from %s by tools/merge_fingers.py: %d MOS lines into %d\n" % (argv[1], before, after))
        f.write(merged)
    print("merge_fingers: %d MOS lines into %d" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Joins the parallel fingers of a flat extracted netlist: merge_fingers.py IN OUT."""
import re
import sys
from collections import OrderedDict

# Magic writes every finger of a multi-finger device as its own instance. In a capacitance-only
# extraction the fingers of one device share all their nets, so one instance with m=N (and
# mult=N, so the kit draws mismatch for the whole area) is the same circuit, at a fraction of
# the simulation time.
JUNCTIONS = ("ad", "as", "pd", "ps")


def parse(line):
    words = line.split()
    pins = [w for w in words[1:] if "=" not in w]
    params = OrderedDict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], pins[:-1], pins[-1], params


def main(source, target):
    out, groups, order = [], {}, []
    for line in open(source).read().splitlines():
        if not line.startswith("X"):
            out.append(line)
            continue
        name, nets, model, params = parse(line)
        if "m" in params or "mult" in params:
            raise SystemExit(f"merge_fingers.py: {name} already carries m or mult")
        size = (params.get("w"), params.get("l"))
        if re.search(r"[np]fet", model):
            drain, gate, source_net, bulk = nets
            key = (model, size, gate, bulk, frozenset((drain, source_net)))
        else:
            key = (model, size, tuple(nets))
        if key not in groups:
            groups[key] = dict(name=name, nets=nets, model=model, params=params, count=0,
                               sums=dict.fromkeys(JUNCTIONS, 0.0))
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        if "ad" in params:
            swapped = nets[0] != group["nets"][0]
            for field in JUNCTIONS:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[field] if swapped else field
                group["sums"][field] += float(params[other])

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = OrderedDict(group["params"])
        if "ad" in params:
            for field in JUNCTIONS:
                params[field] = "%.6g" % (group["sums"][field] / count)
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        multiple = f" m={count} mult={count}" if count > 1 else ""
        lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {fields}{multiple}")
    open(target, "w").write("\n".join(lines) + "\n")
    print(f"merge_fingers.py: {sum(g['count'] for g in groups.values())} devices into {len(groups)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN OUT")
    main(sys.argv[1], sys.argv[2])

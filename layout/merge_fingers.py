"""Merge the parallel fingers of Magic's extraction into one nf instance per arm."""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")


def parameters(text):
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # Group fingers by gate, body, size and the unordered channel pair
    groups = OrderedDict()
    kept = []
    fingers = 0
    for line in joined:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        fingers += 1
        _, drain, gate, source_net, body, model, rest = match.groups()
        values = parameters(rest)
        pair = tuple(sorted((drain, source_net)))
        key = (pair, gate, body, model, values["l"], values["w"])
        group = groups.setdefault(key, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["nf"] += 1

        # Book the diffusion of each finger to the merged drain and source
        if drain == pair[0]:
            group["ad"] += values.get("ad", 0.0)
            group["pd"] += values.get("pd", 0.0)
            group["as"] += values.get("as", 0.0)
            group["ps"] += values.get("ps", 0.0)
        else:
            group["ad"] += values.get("as", 0.0)
            group["pd"] += values.get("ps", 0.0)
            group["as"] += values.get("ad", 0.0)
            group["ps"] += values.get("pd", 0.0)

    # Write the merged devices just after the subcircuit line
    merged = []
    for index, (key, group) in enumerate(groups.items()):
        (drain, source_net), gate, body, model, length, width = key
        merged.append(
            f"XM{index} {drain} {gate} {source_net} {body} {model} "
            f"l={length:g} w={width * group['nf']:g} nf={group['nf']} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt"))
    output = kept[: start + 1] + merged + kept[start + 1 :]
    with open(target, "w") as handle:
        handle.write("\n".join(output) + "\n")

    capacitors = sum(1 for line in kept if line[:1].upper() == "C")
    print(f"merge_fingers: {fingers} fingers into {len(groups)} devices, {capacitors} capacitors kept, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

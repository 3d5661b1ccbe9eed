"""Merge the parallel fingers of an extracted netlist into one instance each, with m as the finger count.

ngspice builds the kit's model set once per instance, so the bridge's 8,500 fingers as Magic writes them
take gigabytes and many minutes before the first time point. A finger group becomes one device of the
finger's own width with m fingers, so the models see the same bin, and its areas and perimeters are the
group's means, so their totals are kept. Magic gives no diffusion squares, so each device gets the
schematics' nrd and nrs, 0.29 um of contact-to-gate diffusion over the finger width. Every other line passes
through unchanged.
"""

import sys

MOS_PARAMETERS = ("ad", "as", "pd", "ps")
DIFFUSION_LENGTH = 0.29


def merge(lines):
    header, groups, others, footer = [], {}, [], []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0] == ".subckt":
            (header if not (groups or others) else others).append(line)
            continue
        if tokens[0] == ".ends":
            footer.append(line)
            continue
        if tokens[0][0] in "Xx" and len(tokens) > 5 and "fet" in tokens[5]:
            drain, gate, source, bulk, model = tokens[1:6]
            values = dict(token.split("=", 1) for token in tokens[6:])
            key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
            group = groups.setdefault(key, {"nodes": (drain, gate, source, bulk), "count": 0,
                                            "sums": dict.fromkeys(MOS_PARAMETERS, 0.0)})
            group["count"] += 1
            for name in MOS_PARAMETERS:
                group["sums"][name] += float(values.get(name, 0))
            continue
        others.append(line)

    merged = []
    for index, ((model, _, _, _, width, length), group) in enumerate(groups.items()):
        count = group["count"]
        means = " ".join(f"{name}={group['sums'][name] / count:.6g}" for name in MOS_PARAMETERS)
        squares = DIFFUSION_LENGTH / float(width)
        merged.append(f"Xm{index} {' '.join(group['nodes'])} {model} w={width} l={length} m={count} {means} "
                      f"nrd={squares:.6g} nrs={squares:.6g}\n")
    return header + merged + others + footer, sum(group["count"] for group in groups.values()), len(groups)


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    result, fingers, devices = merge(lines)
    with open(target, "w") as handle:
        handle.writelines(result)
    print(f"{fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main()

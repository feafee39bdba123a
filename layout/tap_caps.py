# Wiring capacitance of the taps, gates and tails in an extracted delay_line
import collections
import sys


def read_caps(path):
    """Sum the C cards of a netlist by net and by pair of nets (fF)."""
    totals = collections.defaultdict(float)
    pairs = collections.defaultdict(float)
    count = 0
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if not fields or not fields[0][0] in "Cc":
                continue
            if len(fields) < 4:
                raise ValueError(f"short capacitor card: {line.strip()}")
            a, b, value = fields[1], fields[2], float(fields[3]) * 1e15
            totals[a] += value
            totals[b] += value
            pairs[frozenset((a, b))] += value
            count += 1
    if count == 0:
        raise ValueError(f"no capacitor in {path}")
    return totals, pairs


def stage_figures(totals, pairs, stage):
    """Figures of one line stage: stage k drives tap k (taps 0 to 4 come from dummy3, stage1 to stage4)."""
    name = "xdummy3" if stage == 0 else f"xstage{stage}"
    following = f"xstage{stage + 1}" if stage < 4 else "xend"
    p, n = f"tap{stage}p", f"tap{stage}n"
    for net in (p, n, f"{name}_gp", f"{name}_gn", f"{name}_tail"):
        if net not in totals:
            raise KeyError(f"{net} is not in the netlist")
    pair = lambda a, b: pairs.get(frozenset((a, b)), 0.0)
    return {
        "tap p": totals[p], "tap n": totals[n], "p-n": pair(p, n),
        "gp-outn": pair(f"{name}_gp", n), "gn-outp": pair(f"{name}_gn", p),
        "gp-outp": pair(f"{name}_gp", p), "gn-outn": pair(f"{name}_gn", n),
        "gp": totals[f"{name}_gp"] - pair(f"{name}_gp", pair_input(stage, "p")),
        "gn": totals[f"{name}_gn"] - pair(f"{name}_gn", pair_input(stage, "n")),
        "tail": totals[f"{name}_tail"],
    }


def pair_input(stage, side):
    return f"tap{stage - 1}{side}" if stage > 0 else f"pre2{side}"


def main(path):
    totals, pairs = read_caps(path)
    rows = [stage_figures(totals, pairs, stage) for stage in range(5)]
    print("tap  " + "".join(f"{key:>9}" for key in rows[0]))
    for stage, row in enumerate(rows):
        print(f"{stage:3}  " + "".join(f"{value:9.2f}" for value in row.values()))
    return rows


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/delay_line.spice")

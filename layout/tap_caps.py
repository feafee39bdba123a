# Wiring capacitance of the line's taps, gates and tails from the extracted delay_line
import collections
import sys

COLUMNS = ["tap p", "p wire", "tap n", "n wire", "p-n", "gp-outn", "gn-outp", "gp-outp", "gn-outn",
           "gp", "gn", "tail"]


def read_caps(path):
    """Sum the capacitor cards of a netlist by net and by pair of nets, in fF."""
    totals = collections.defaultdict(float)
    pairs = collections.defaultdict(float)
    count = 0
    ended = False
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if fields and fields[0].lower() == ".ends":
                ended = True
            if not fields or fields[0][0] not in "Cc":
                continue
            if len(fields) != 4:
                raise ValueError(f"capacitor card without two nets and a value: {line.strip()}")
            a, b, value = fields[1], fields[2], float(fields[3]) * 1e15
            totals[a] += value
            totals[b] += value
            pairs[frozenset((a, b))] += value
            count += 1
    if count == 0:
        raise ValueError(f"no capacitor card in {path}")
    if not ended:
        raise ValueError(f"{path} has no .ends, so it is cut short")
    return totals, pairs


def tap_figures(totals, pairs, tap):
    """Figures of the stage that drives tap k (dummy3 for tap 0, stage k otherwise).

    The wire figures leave out the caps that lie along a MIM's own plates: the tap against
    the next stage's gate (beside the coupling cap) and against its own bank's bottom plates."""
    name = "xdummy3" if tap == 0 else f"xstage{tap}"
    following = f"xstage{tap + 1}" if tap < 4 else "xend"
    inputs = {"p": f"tap{tap - 1}p" if tap else "pre2p", "n": f"tap{tap - 1}n" if tap else "pre2n"}
    nets = {"p": f"tap{tap}p", "n": f"tap{tap}n", "gp": f"{name}_gp", "gn": f"{name}_gn", "tail": f"{name}_tail"}
    for net in nets.values():
        if net not in totals:
            raise KeyError(f"{net} is not in the netlist")

    def pair(a, b):
        return pairs.get(frozenset((a, b)), 0.0)

    figures = {}
    for side in ("p", "n"):
        tap_net = nets[side]
        plates = sum(value for key, value in pairs.items() if tap_net in key and any(
            net.startswith(f"xbank{tap}_b") and net.endswith(side) for net in key))
        figures[f"tap {side}"] = totals[tap_net]
        figures[f"{side} wire"] = totals[tap_net] - pair(tap_net, f"{following}_g{side}") - plates
    figures["p-n"] = pair(nets["p"], nets["n"])
    for gate in ("gp", "gn"):
        for side in ("n", "p"):
            figures[f"{gate}-out{side}"] = pair(nets[gate], nets[side])
    for gate, side in (("gp", "p"), ("gn", "n")):
        figures[gate] = totals[nets[gate]] - pair(nets[gate], inputs[side])
    figures["tail"] = totals[nets["tail"]]
    return figures


def main(path):
    totals, pairs = read_caps(path)
    rows = [tap_figures(totals, pairs, tap) for tap in range(5)]
    print("tap" + "".join(f"{key:>9}" for key in COLUMNS))
    for tap, row in enumerate(rows):
        print(f"{tap:3}" + "".join(f"{row[key]:9.2f}" for key in COLUMNS))
    return rows


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/delay_line.spice")

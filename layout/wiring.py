"""Wiring capacitance of res1's signal nets in an extracted netlist: the largest pairs and each net's sum."""
import argparse
import collections
import re

SIGNAL = ("OUTP", "OUTN", "MP", "MN", "XP", "XN", "TP", "TN", "ZP", "ZN")


def signal(net):
    # the trim units' midpoints come out of the extraction as xb3p_a, xg8_b and so on
    return net.upper() in SIGNAL or re.fullmatch(r"x[bg]\d[pn]?_[ab]", net) is not None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist, for example build/signoff/res1/netlists/res1.spice")
    parser.add_argument("--pairs", type=int, default=10)
    args = parser.parse_args()

    pairs, nets = collections.Counter(), collections.Counter()
    for line in open(args.netlist):
        words = line.split()
        if len(words) < 4 or not words[0].startswith("Cw"):
            continue
        value = float(words[3]) * 1e15
        pairs[tuple(sorted(words[1:3]))] += value
        for net in words[1:3]:
            nets[net] += value

    print(f"total {sum(pairs.values()) / 1000:.2f} pF")
    ranked = sorted(((value, pair) for pair, value in pairs.items() if any(signal(net) for net in pair)), reverse=True)
    for value, (first, second) in ranked[:args.pairs]:
        print(f"{first:8s} {second:8s} {value:8.1f} fF")
    print()
    for net in ("OUTP", "OUTN", "zp", "zn", "MP", "MN", "XP", "XN", "tp", "tn"):
        print(f"{net:8s} {nets[net]:8.1f} fF")
    # every trim midpoint, a and b, of Cb's P and N banks and of Cg
    for bank in ("xb{}p", "xb{}n", "xg{}"):
        print(" ".join(f"{bank.format(bit)}_a,b {nets[bank.format(bit) + '_a']:.1f} {nets[bank.format(bit) + '_b']:.1f}" for bit in range(9)))


if __name__ == "__main__":
    main()

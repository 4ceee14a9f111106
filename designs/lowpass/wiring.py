import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build/signoff/lowpass/netlists/lowpass.spice"
NODES = ("inp", "inn", "yp", "yn", "outp", "outn", "sm1", "sm2", "nb", "pb", "cmref", "cmg1", "cmg2")
VALUE = re.compile(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnu]?)\Z")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class WiringError(RuntimeError):
    pass


def read_netlist(path: Path) -> str:
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text netlist") from None
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror or error}") from None


def couplings(text: str) -> dict[tuple[str, str], float]:
    """Capacitance between every two nets of an extracted netlist, in F, over its capacitors (lines C...)."""
    if "\x00" in text:
        raise WiringError("not a text netlist: it holds NUL bytes")
    found = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor without two nets and a value: {line.strip()!r}")
        value = VALUE.match(words[3])
        if not value:
            raise WiringError(f"line {number}: unreadable capacitance {words[3]!r}")
        first, second = sorted(words[1:3])
        found[first, second] += float(value[1]) * SCALE[value[2]]
    if not found:
        raise WiringError("no capacitor in the netlist")
    return dict(found)


def node_table(pairs: dict[tuple[str, str], float], nodes=NODES) -> list[tuple[str, float, str, float]]:
    """Each node's whole wiring capacitance and its largest share, with the net it goes to."""
    rows = []
    for node in nodes:
        shares = {(b if a == node else a): value for (a, b), value in pairs.items() if node in (a, b)}
        if not shares:
            raise WiringError(f"no capacitance on {node}")
        largest = max(sorted(shares), key=lambda net: shares[net])
        rows.append((node, sum(shares.values()), largest, shares[largest]))
    return rows


def main() -> int:
    parser = argparse.ArgumentParser(description="wiring capacitance of the nodes of lowpass's extracted netlist")
    parser.add_argument("netlist", nargs="?", type=Path, default=EXTRACTED)
    arguments = parser.parse_args()
    try:
        rows = node_table(couplings(read_netlist(arguments.netlist)))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("| Node | Wiring (fF) | Largest share (fF) |")
    print("|---|---|---|")
    for node, total, net, share in rows:
        print(f"| {node} | {total * 1e15:.1f} | {share * 1e15:.1f} to {net} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Ring line of the offset deck
import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "regulator_offset.sp"
LEVELS = ("0.90", "0.775", "0.65")

# The nominal line at tt follows from these files alone: the blocks in the regulator bench and
# the script that draws the ring.
SOURCES = ("ip/bias.spice", "ip/filter.spice", "ip/regulator.spice", "ip/ring.spice", "ip/shifter.spice",
           "layout/ring.py")

BEGIN = "* begin ring line"
END = "* end ring line"
FIT = re.compile(r"^regulator: ring at vctrl (\S+) V: (\S+) A at (\S+) V, (\S+) Ohm", re.M)


def blocks_digest(root=ROOT):
    """SHA-256 of the files that set the ring's line, in a fixed order, first 16 hex digits."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (root / name).read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def read_fits(text):
    """Knee and resistance at each window level from a regulator bench log, as (level, knee, ohm)."""
    found = {}
    for level, current, vreg, resistance in FIT.findall(text):
        current, vreg, resistance = float(current), float(vreg), float(resistance)
        if not (0 < current < 0.1 and 0 < vreg < 2 and 0 < resistance < 1e6):
            raise ValueError(f"implausible fit at vctrl {level} V: {current} A, {vreg} V, {resistance} Ohm")
        if level in found:
            raise ValueError(f"two fits at vctrl {level} V")
        found[level] = (vreg - current * resistance, resistance)
    missing = [level for level in LEVELS if level not in found]
    if missing or len(found) != len(LEVELS):
        raise ValueError(f"the log holds fits at {sorted(found)}, not at {list(LEVELS)}")
    return [(level, *found[level]) for level in LEVELS]


def render(fits, commit, digest):
    """The deck's line block: comment, levels, knees and resistances."""
    knees = " ".join(f"{knee:.7g}" for _, knee, _ in fits)
    resistances = " ".join(f"{resistance:.7g}" for _, _, resistance in fits)
    return "\n".join([
        BEGIN,
        f"* From `signoff sim signoff/shrike.toml regulator --corner tt` on commit {commit} (extracted ring),",
        f"* written by benches/offset_line.py. Blocks digest {digest}.",
        f"set levels = ( {' '.join(level for level, _, _ in fits)} )",
        f"set knees = ( {knees} )",
        f"set resistances = ( {resistances} )",
        END,
    ])


def deck_digest(text):
    """The blocks digest that the deck's line block names."""
    block = text[text.index(BEGIN):text.index(END)]
    return re.search(r"Blocks digest ([0-9a-f]{16})\.", block).group(1)


def write(log, commit, deck=DECK):
    fits = read_fits(Path(log).read_text())
    text = deck.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    deck.write_text(text[:start] + render(fits, commit, blocks_digest()) + text[stop:])
    for level, knee, resistance in fits:
        print(f"offset_line: vctrl {level} V, knee {knee:.6f} V, {resistance:.4f} Ohm")
    print(f"offset_line: wrote {deck}")


def check(deck=DECK):
    """True when the deck's line was fitted on the blocks as they are."""
    named, present = deck_digest(deck.read_text()), blocks_digest()
    print(f"offset_line: deck names blocks digest {named}, blocks give {present}")
    return named == present


def main():
    parser = argparse.ArgumentParser(description="Copy the regulator bench's ring line at tt into the offset deck")
    parser.add_argument("log", nargs="?", help="run.log of the regulator bench at tt")
    parser.add_argument("--commit", help="commit that the run was made on")
    parser.add_argument("--check", action="store_true", help="fail if the blocks changed since the line was fitted")
    options = parser.parse_args()
    if options.check:
        sys.exit(0 if check() else 1)
    if not options.log or not options.commit:
        parser.error("give the log and --commit, or --check")
    write(options.log, options.commit)


if __name__ == "__main__":
    main()

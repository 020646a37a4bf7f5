#!/usr/bin/env python3
# Compare whole-macro runs at the shipped step setting with runs at trtol=1
import re
import sys

# Figures that are decisions: they must agree exactly
DECISIONS = ("bit_errors", "valid", "cal_fail", "ref_err", "busy", "kept_tap", "blown_links",
             "disturbed_links", "repair", "pgm_fail")

RESULT = re.compile(r"^(\w+) (\w+)(?: ([^:]+))?: (.+)$")


def read_results(path):
    """Figures of each run that `signoff sim` printed, by (bench, corner and point)."""
    runs = {}
    with open(path) as handle:
        for line in handle:
            match = RESULT.match(line.strip())
            if not match or "=" not in match.group(4):
                continue
            bench, corner, point, text = match.groups()
            figures = {}
            for pair in text.split(", "):
                name, equals, value = pair.partition("=")
                if not equals or not name:
                    raise ValueError(f"{path}: cannot read '{pair}' in: {line.strip()}")
                figures[name] = value
            key = " ".join(part for part in (bench, corner, point) if part)
            runs[key] = figures
    if not runs:
        raise ValueError(f"{path} holds no run's figures")
    return runs


def number(text):
    """The value of a single figure, or None for a range or a word."""
    try:
        return float(text)
    except ValueError:
        return None


def compare(shipped, tight):
    """Lines of a comparison table and the list of disagreeing decisions."""
    lines, disagreements = [], []
    for key in sorted(set(shipped) | set(tight)):
        if key not in shipped or key not in tight:
            disagreements.append(f"{key}: run only in {'shipped' if key in shipped else 'tight'}")
            continue
        for name in sorted(set(shipped[key]) | set(tight[key])):
            ours, theirs = shipped[key].get(name), tight[key].get(name)
            if ours is None or theirs is None:
                disagreements.append(f"{key} {name}: printed only at one setting")
                continue
            a, b = number(ours), number(theirs)
            change = ""
            if a is not None and b is not None and b != 0:
                change = f"{(a - b) / abs(b) * 100:+.3f} %"
            lines.append(f"{key:<24} {name:<18} {ours:>14} {theirs:>14} {change:>10}")
            if name in DECISIONS and ours != theirs:
                disagreements.append(f"{key} {name}: {ours} shipped, {theirs} at trtol=1")
    return lines, disagreements


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        sys.exit("usage: step_check.py SHIPPED_LOG TIGHT_LOG [SHIPPED_LOG TIGHT_LOG ...]")
    shipped, tight = {}, {}
    for ours, theirs in zip(argv[1::2], argv[2::2]):
        shipped |= read_results(ours)
        tight |= read_results(theirs)
    lines, disagreements = compare(shipped, tight)
    print(f"{'run':<24} {'figure':<18} {'shipped':>14} {'trtol=1':>14} {'change':>10}")
    print("\n".join(lines))
    if disagreements:
        print("decisions that disagree:")
        print("\n".join("  " + line for line in disagreements))
        sys.exit(1)
    print("every decision agrees")


if __name__ == "__main__":
    main(sys.argv)

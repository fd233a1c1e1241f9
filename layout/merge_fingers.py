import sys
from collections import OrderedDict

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def finger(words):
    """Key of a transistor card: nodes, model and sizes, with drain and source in a fixed order."""
    drain, gate, source, bulk, model = words[1:6]
    sizes = dict(word.split("=", 1) for word in words[6:])
    if drain > source:
        drain, source = source, drain
        sizes = {SWAPPED.get(name, name): value for name, value in sizes.items()}
    return (drain, gate, source, bulk, model, tuple(sorted(sizes.items())))


def is_finger(words):
    return (len(words) > 6 and words[0][0] in "Xx" and "fet_" in words[5]
            and all("=" in word for word in words[6:])
            and not any(word.split("=")[0].lower() in ("m", "mult", "nf") for word in words[6:]))


def merge(lines):
    """Lines with every group of identical parallel fingers as one card; and the counts."""
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if is_finger(words):
            key = finger(words)
            if key not in groups:
                groups[key] = [words[0], 0]
                out.append(key)
            groups[key][1] += 1
        else:
            out.append(line.rstrip("\n"))

    # The kit's models divide their mismatch by sqrt(w l mult), so a group needs mult as well
    # as m: with m alone each sample would give it the spread of a single finger.
    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        name, count = groups[entry]
        *nodes, sizes = entry
        card = [name, *nodes] + [f"{key}={value}" for key, value in sizes]
        if count > 1:
            card += [f"mult={count}", f"m={count}"]
        text.append(" ".join(card))
    return text, sum(count for _, count in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    with open(source, encoding="utf-8") as stream:
        lines = stream.readlines()
    if not lines or "extracted by Magic" not in lines[0]:
        print(f"{source}: not a netlist extracted by Magic", file=sys.stderr)
        return 1
    if any(line.startswith("+") for line in lines):
        print(f"{source}: continuation lines, which the merge does not read", file=sys.stderr)
        return 1
    text, fingers, cards = merge(lines)
    if not cards:
        print(f"{source}: no transistors", file=sys.stderr)
        return 1
    text[0] += ", identical parallel fingers merged by layout/merge_fingers.py"
    with open(target, "w", encoding="utf-8") as stream:
        stream.write("\n".join(text) + "\n")
    print(f"{target}: {fingers} fingers in {cards} cards")
    return 0


if __name__ == "__main__":
    sys.exit(main())

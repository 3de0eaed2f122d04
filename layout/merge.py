"""Merge the flat Magic extraction of unit_array into one device per group, keeping every capacitor."""

import argparse
import collections
import re


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def read_spice(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    return lines


def ports_of(schematic, cell):
    for line in read_spice(schematic):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"{schematic} holds no .subckt {cell}")


def instances_of(schematic):
    """The m of each schematic device, by its four nets."""
    found = collections.defaultdict(list)
    for line in read_spice(schematic):
        words = line.split()
        if words[0][0].upper() == "X" and len(words) > 5:
            found[tuple(words[1:5])].append(int(parameters(words[6:]).get("m", "1")))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("schematic")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cell", default="unit_array")
    args = parser.parse_args()

    ports = ports_of(args.schematic, args.cell)
    instances = instances_of(args.schematic)
    groups = collections.OrderedDict()
    capacitors = []
    for line in read_spice(args.extraction):
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            nets, model = tuple(words[1:5]), words[5]
            values = parameters(words[6:])
            groups.setdefault((nets, model, values["w"], values["l"]), []).append(values)
        elif letter == "C":
            capacitors.append(words[1:4])

    # DEVICES
    # Units are merged as far as the schematic merges them: the replica's separate
    # instances stay separate, so that each keeps its own mismatch. Magic books a net's
    # whole junction area on one of its devices and none on the rest, so each group takes
    # the value that most of its units carry.
    devices = []
    shorted = 0
    for (nets, model, width, length), units in groups.items():
        if len(set(nets)) == 1:
            shorted += len(units)
            continue
        junction = {}
        for key in ("ad", "as", "pd", "ps"):
            found = collections.Counter(unit[key] for unit in units if not re.fullmatch(r"0+(\.0*)?[a-z]*", unit[key]))
            junction[key] = found.most_common(1)[0][0] if found else "0"
        split = instances.get(nets, [])
        for count in split if sum(split) == len(units) else [len(units)]:
            devices.append((nets, model, width, length, count, junction))

    # OUTPUT
    text = [f".subckt {args.cell} {' '.join(ports)}"]
    for index, (nets, model, width, length, count, junction) in enumerate(devices):
        sizes = " ".join(f"{key}={junction[key]}" for key in ("ad", "as", "pd", "ps"))
        text.append(f"X{index} {' '.join(nets)} {model} w={width} l={length} ng=1 m={count} {sizes}")
    kept = 0
    for index, (first, second, value) in enumerate(capacitors):
        if first == second or float(re.sub(r"[a-z]+$", "", value.lower()) or 0) == 0:
            continue
        text.append(f"C{index} {first} {second} {value}")
        kept += 1
    text += [".ends", ""]
    text[:0] = [f"* {args.cell}: Magic's flat extraction with each group's parallel units merged",
                f"* {sum(count for *_, count, _ in devices)} units in {len(devices)} devices,"
                f" {shorted} shorted dummy units left out, {kept} capacitors"]
    open(args.output, "w").write("\n".join(text))
    print(f"{args.output}: {len(devices)} devices, {kept} capacitors")


if __name__ == "__main__":
    main()

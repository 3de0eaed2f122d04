"""Device count of a SPICE deck, with its subcircuits expanded."""

import re
from collections import Counter
from pathlib import Path


class NetlistError(Exception):
    """A deck that can't be counted."""


def logical_lines(path, seen=None, title=False):
    """Lines of a file and of the files it includes, with continuations joined and comments dropped.
    A deck's first line is its title."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    if not path.is_file():
        raise NetlistError(f"no file {path}")
    seen.add(path.resolve())
    lines = []
    text = path.read_text(errors="replace").splitlines()
    for raw in text[1:] if title else text:
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} starts with a continuation")
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            lines += logical_lines(target if target.is_absolute() else path.parent / target, seen)
            continue
        lines.append(line)
    return lines


def parse(lines):
    """Top-level elements and the body of every subcircuit."""
    top, subcircuits, body, control = [], {}, None, False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            name = line.split()[1].lower()
            body = subcircuits.setdefault(name, [])
        elif word == ".ends":
            body = None
        elif not word.startswith("."):
            (top if body is None else body).append(line)
    return top, subcircuits


def instance_of(line):
    """Subcircuit named by an X line, before any parameters."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def tally(path):
    """Leaf devices of a deck by kind, once its subcircuits are expanded: an element counts under its
    letter, and an instance of a subcircuit that the deck does not define (a kit device) under that
    subcircuit's name."""
    top, subcircuits = parse(logical_lines(path, title=True))
    memo = {}

    def expand(elements, stack):
        total = Counter()
        for line in elements:
            if line[0].lower() != "x":
                total[line[0].lower()] += 1
                continue
            name = instance_of(line)
            if name not in subcircuits:
                total[name] += 1
            elif name in stack:
                raise NetlistError(f"subcircuit {name} instantiates itself")
            else:
                if name not in memo:
                    memo[name] = expand(subcircuits[name], stack | {name})
                total += memo[name]
        return total

    return expand(top, frozenset())


def count(path):
    """Every leaf device of a deck."""
    return sum(tally(path).values())


def main():
    import sys
    for name in sys.argv[1:]:
        print(f"{name}: {count(name)} devices")


if __name__ == "__main__":
    main()

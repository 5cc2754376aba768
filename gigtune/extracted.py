"""Folds the parallel fingers of every transistor in an extracted netlist into few device lines.

Magic extracts each finger as its own device. With capacitance-only extraction every finger of
a switch sits on the same nets, so fingers of one model, length, gate and body whose drain and
source meet the same pair of nets (in either order) are one switch. The kit's PSP model adds its
gate resistance offset RGO once a device instance and m divides it, so a switch is written
either as its drawn generator instances, from the list that the layout script writes (one line
for each finger count, m for the instances that share it), or finger by finger as one line with
m for the fingers. Widths, junction areas and perimeters are shared out by finger count, and
every other line is written back unchanged.
usage: python3 -m gigtune.extracted IN.spice OUT.spice (--instances LIST | --fingers)
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "nf", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix (16u, 0.57p, 1.5e-12)."""
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def spice(value, like=""):
    """A number written back to six significant digits, with the scale suffix of like where it has one."""
    match = NUMBER.match(like)
    if match and match[2] and value != 0:
        return f"{value / SCALE[match[2].lower()]:.6g}{match[2]}"
    if value == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999999:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


class Finger:
    """One transistor instance: its lines in the file, nodes, model and parameters in order."""

    def __init__(self, first_line, line_count, words, scope):
        self.first_line = first_line
        self.line_count = line_count
        self.name = words[0]
        if len(words) < 6:
            raise ExtractedError(f"{self.name}: a transistor needs four nodes and a model")
        self.written = words[1:6]
        self.nodes = [node.lower() for node in words[1:5]]
        self.model = words[5].lower()
        self.params = []
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise ExtractedError(f"{self.name}: '{word}' is no parameter")
            self.params.append((key.lower(), value))
        keys = [key for key, _ in self.params]
        if len(set(keys)) != len(keys):
            raise ExtractedError(f"{self.name}: a parameter is given twice")
        if "w" not in keys or "l" not in keys:
            raise ExtractedError(f"{self.name}: w or l is missing")
        if "ng" in keys and "nf" in keys:
            raise ExtractedError(f"{self.name}: both ng and nf are given")
        if "m" in keys:
            raise ExtractedError(f"{self.name}: m is given, which an extraction never writes")
        self.values = {key: number(value) for key, value in self.params if key in SUMMED}
        self.scope = scope

    def key(self):
        drain, gate, source, body = self.nodes
        fixed = tuple((key, round(number(value), 18) if NUMBER.match(value) else value.lower())
                      for key, value in self.params if key not in SUMMED)
        return (self.scope, self.model, gate, body, frozenset((drain, source)), tuple(sorted(fixed)))

    def oriented(self, drain):
        """Summed values as seen with the given net as drain (junctions swap with the terminals)."""
        if self.nodes[0] == drain:
            return dict(self.values)
        return {SWAPPED.get(key, key): value for key, value in self.values.items()}


def _logical_lines(lines):
    """(first physical line, count, text) for every element, with '+' continuations joined."""
    joined = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][2] is None:
                raise ExtractedError(f"line {index + 1}: continuation with nothing to continue")
            first, count, text = joined[-1]
            joined[-1] = (first, index - first + 1, text + " " + stripped[1:])
        elif not stripped or stripped.startswith("*"):
            joined.append((index, 1, None))
        else:
            joined.append((index, 1, stripped))
    return joined


def read_instances(text):
    """{(model, gate, {net, net}, length in um): [fingers of each drawn instance]} from the layout's list.

    Each line is 'model gate net net length fingers', the nets named as in the schematic and the
    length in um.
    """
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 6 or words[0].lower() not in MOS_MODELS or int(words[5]) < 1:
                raise ValueError
            length = round(float(words[4]), 4)
        except ValueError:
            raise ExtractedError(f"instance list line {line_number}: '{line.strip()}' is not "
                                 "'model gate net net length fingers'") from None
        model, gate, first, second = (word.lower() for word in words[:4])
        found.setdefault((model, gate, frozenset((first, second)), length), []).append(int(words[5]))
    if not found:
        raise ExtractedError("the instance list is empty")
    return found


def by_instance(instances):
    """A split that writes each switch as its drawn instances, one line for each finger count."""
    unused = set(instances)

    def split(head, fingers):
        drain, gate, source, _ = head.nodes
        length = round(number(dict(head.params)["l"]) * 1e6, 4)
        key = (head.model, gate, frozenset((drain, source)), length)
        if key not in instances:
            raise ExtractedError(f"{head.name}: no drawn instance of {head.model} {length:g} um long with gate {gate} "
                                 f"between {drain} and {source} in the instance list")
        unused.discard(key)
        counts = instances[key]
        if sum(counts) != fingers:
            raise ExtractedError(f"{head.name}: {fingers} fingers extracted, {sum(counts)} in the drawn instances")
        return sorted((count, counts.count(count)) for count in set(counts))

    split.unused = unused
    return split


def by_finger(head, fingers):
    """A split that writes each switch finger by finger, as one line with m for its fingers."""
    return [(1, round(fingers))]


def merge(text, split):
    """The netlist with each switch's fingers folded as split shares them out, and
    (transistors before, device lines after, elements before, elements after).

    split(head, fingers) gives [(fingers of an instance, instances of that size)] for one switch.
    """
    lines = text.splitlines(keepends=True)
    fingers = []
    elements = 0
    scope = None
    for first, count, logical in _logical_lines(lines):
        if logical is None:
            continue
        words = re.sub(r"\s*=\s*", "=", logical).split()
        head = words[0].lower()
        if head == ".subckt":
            if scope is not None:
                raise ExtractedError(f".subckt {words[1] if len(words) > 1 else ''} opens inside {scope}")
            if len(words) < 2:
                raise ExtractedError(f"line {first + 1}: .subckt without a name")
            scope = words[1].lower()
        elif head == ".ends":
            if scope is None:
                raise ExtractedError(f"line {first + 1}: .ends with no .subckt")
            scope = None
        elif head.startswith("."):
            continue
        else:
            elements += 1
            if head[0] in "xm" and len(words) > 5 and words[5].lower() in MOS_MODELS:
                fingers.append(Finger(first, count, words, scope))
            elif head[0] in "xm" and any(word.lower() in MOS_MODELS for word in words[1:]):
                raise ExtractedError(f"line {first + 1}: a transistor line that does not read as one: {logical}")
    if scope is not None:
        raise ExtractedError(f".subckt {scope} has no .ends")

    groups = {}
    for finger in fingers:
        groups.setdefault(finger.key(), []).append(finger)

    replace = {}
    drop = set()
    written = 0
    for members in groups.values():
        head = members[0]
        totals = {}
        for finger in members:
            for key, value in finger.oriented(head.nodes[0]).items():
                totals[key] = totals.get(key, 0.0) + value
        for key in SWAPPED:
            if any(key not in finger.values for finger in members) and key in totals:
                raise ExtractedError(f"{head.name}: {key} is given on some fingers only")
        total = sum(finger.values.get("ng", finger.values.get("nf", 1.0)) for finger in members)
        shares = split(head, total)
        fingers_key = "nf" if "nf" in head.values else "ng"
        written += len(shares)
        if shares == [(total, 1)] and len(members) == 1:
            continue

        # each line's share of the summed values, for one of its instances
        out = []
        for index, (size, copies) in enumerate(shares):
            params = []
            for key, value in head.params:
                if key in ("ng", "nf"):
                    continue
                params.append(f"{key}={spice(totals[key] * size / total, value) if key in totals else value}")
            if size > 1:
                params.append(f"{fingers_key}={size}")
            if copies > 1:
                params.append(f"m={copies}")
            name = head.name if index == 0 else f"{head.name}_{size}"
            out.append(" ".join([name, *head.written, *params]))
        original = lines[head.first_line]
        ending = original[len(original.rstrip("\r\n")):] or "\n"
        replace[head.first_line] = "".join(line + ending for line in out)
        drop.update(range(head.first_line + 1, head.first_line + head.line_count))
        for finger in members[1:]:
            drop.update(range(finger.first_line, finger.first_line + finger.line_count))

    unused = getattr(split, "unused", set())
    if unused:
        model, gate, nets, length = sorted(unused, key=str)[0]
        raise ExtractedError(f"the instance list holds {model} {length:g} um long with gate {gate} between "
                             f"{' and '.join(sorted(nets))}, which the extraction does not")

    out = []
    for index, line in enumerate(lines):
        if index in drop:
            continue
        out.append(replace.get(index, line))
    return "".join(out), (len(fingers), written, elements, elements - len(fingers) + written)


def main(argv):
    usage = __doc__.strip().splitlines()[-1]
    if len(argv) < 4 or argv[3] not in ("--instances", "--fingers") or len(argv) != (5 if argv[3] == "--instances" else 4):
        raise SystemExit(usage)
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        listing = Path(argv[4]).read_text() if argv[3] == "--instances" else None
    except OSError as error:
        raise SystemExit(f"extracted: {error}") from None
    try:
        split = by_instance(read_instances(listing)) if listing is not None else by_finger
        merged, (before, after, elements, remaining) = merge(text, split)
    except ExtractedError as error:
        raise SystemExit(f"extracted: {source}: {error}") from None
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    how = "drawn instances" if listing is not None else "fingers"
    print(f"{source.name}: {before} transistors folded by {how} into {after} device lines; "
          f"{elements} elements before, {remaining} after")


if __name__ == "__main__":
    main(sys.argv)

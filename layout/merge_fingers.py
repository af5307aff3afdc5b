"""Merges the parallel fingers of an extracted block into one kit device each."""
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if match is None or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words, card):
    found = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {word} in: {card}")
        found[name.lower()] = text
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in found:
            raise NetlistError(f"no {name} in: {card}")
    return found


# Each drawn finger is its own PSP instance in Magic's netlist, which made the whole-buffer
# benches four times slower. The kit's models take ng as parallel fingers and scale mismatch
# with the total area, so one device with the summed width and the summed drawn junctions
# on each net is the same circuit. Shorted dummies are dropped, as LVS drops them.
def merge(text):
    cards = re.sub(r"\n\+\s*", " ", text).splitlines()
    kept = []
    groups = {}
    fingers = 0
    subcircuits = 0
    for card in cards:
        words = card.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
        if not (words and words[0][:1] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            kept.append(card)
            continue
        drain, gate, source, bulk, model = words[1:6]
        found = parameters(words[6:], card)
        fingers += 1
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), found["l"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "width": 0.0, "count": 0,
                           "area": {}, "perimeter": {}}
            kept.append(key)
        group = groups[key]
        group["width"] += value(found["w"])
        group["count"] += int(value(found.get("ng", "1")))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(found[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(found[perimeter])
    if subcircuits != 1:
        raise NetlistError(f"expected one subcircuit, found {subcircuits}")
    if fingers == 0:
        raise NetlistError("no kit MOS device in the netlist")

    lines = []
    number = 0
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, gate, bulk, _, length = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        # a device with drain and source on one net keeps all of its diffusion as drain
        source_area = group["area"][source] if source != drain else 0.0
        source_perimeter = group["perimeter"][source] if source != drain else 0.0
        number += 1
        lines.append(f"XM{number} {drain} {gate} {source} {bulk} {model} "
                     f"w={group['width']:.6g} l={length} ng={group['count']} "
                     f"ad={group['area'][drain]:.6g} as={source_area:.6g} "
                     f"pd={group['perimeter'][drain]:.6g} ps={source_perimeter:.6g} pre_layout=0")
    return "\n".join(lines) + "\n", fingers, number


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by layout/merge_fingers.py\n")
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

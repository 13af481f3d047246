"""Merge the parallel fingers of a Magic-extracted netlist into multi-finger devices."""

import argparse
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KEPT_ELEMENTS = set("cdqrx")
AREAS = ("ad", "as", "pd", "ps")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number and raw text."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with no line before it")
            first, joined, raws = lines[-1]
            lines[-1] = (first, joined + " " + raw[1:], raws + [raw])
        else:
            lines.append((number, raw, [raw]))
    return lines


# DEVICE LINES
def transistor(tokens, where):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            name, _, text = token.partition("=")
            if not name or not text or name.lower() in params:
                raise NetlistError(f"{where}: bad parameter '{token}'")
            params[name.lower()] = text
        elif params:
            raise NetlistError(f"{where}: '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) != 6:
        raise NetlistError(f"{where}: a transistor needs four nodes and a model, got "
                           f"{' '.join(positional)}")

    missing = [name for name in ("w", "l") + AREAS if name not in params]
    if missing:
        raise NetlistError(f"{where}: no {', '.join(missing)} on {positional[0]}")
    if "ng" in params and "nf" in params:
        raise NetlistError(f"{where}: both ng and nf on {positional[0]}")
    fingers = value(params.pop("ng", params.pop("nf", "1")), where)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: finger count {fingers} on {positional[0]}")
    if value(params.pop("m", "1"), where) != 1:
        raise NetlistError(f"{where}: m other than 1 on {positional[0]} cannot be merged")

    device = {"name": positional[0], "d": positional[1], "g": positional[2], "s": positional[3],
              "b": positional[4], "model": positional[5], "fingers": int(fingers),
              "l_text": params.pop("l")}
    device["l"] = value(device["l_text"], where)
    for name in ("w",) + AREAS:
        device[name] = value(params.pop(name), where)
    device["other"] = tuple(sorted(params.items()))
    return device


def check_two_terminal(tokens, where):
    if len(tokens) < 4 or "=" in "".join(tokens[:4]):
        raise NetlistError(f"{where}: expected a name, two nodes and a value")
    value(tokens[3], where)


def merge_key(device, subcircuit):
    # The kit's model computes all four areas itself when as is zero, so a finger with as=0 must
    # not join one whose areas are given.
    return (subcircuit, device["model"].lower(), device["g"], device["b"],
            round(device["l"] * 1e12), frozenset((device["d"], device["s"])),
            device["as"] > 1e-50, device["other"])


def merged_line(fingers):
    """One device on the first finger's drain and source, each area added on its own net."""
    first = fingers[0]
    total = {name: 0.0 for name in ("w",) + AREAS}
    count = 0
    for finger in fingers:
        swapped = finger["d"] != first["d"]
        total["w"] += finger["w"]
        total["ad"] += finger["as" if swapped else "ad"]
        total["pd"] += finger["ps" if swapped else "pd"]
        total["as"] += finger["ad" if swapped else "as"]
        total["ps"] += finger["pd" if swapped else "ps"]
        count += finger["fingers"]

    fields = [first["name"], first["d"], first["g"], first["s"], first["b"], first["model"],
              f"ad={total['ad'] * 1e12:.6g}p", f"pd={total['pd'] * 1e6:.6g}u",
              f"as={total['as'] * 1e12:.6g}p", f"ps={total['ps'] * 1e6:.6g}u",
              f"w={total['w'] * 1e6:.6g}u", f"l={first['l_text']}", f"ng={count}"]
    fields += [f"{name}={text}" for name, text in first["other"]]
    return " ".join(fields)


def merge(text):
    """Reduced netlist text, the transistor count before and after, and the other devices kept."""
    entries = []
    groups = {}
    depth = 0
    subcircuit = None
    seen_subcircuit = False
    kept = 0

    for number, line, raws in logical_lines(text):
        where = f"line {number}"
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if not tokens or word.startswith("*"):
            entries.append(raws)
        elif word == ".subckt":
            if depth or len(tokens) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            depth, subcircuit, seen_subcircuit = 1, tokens[1], True
            entries.append(raws)
        elif word == ".ends":
            if not depth:
                raise NetlistError(f"{where}: .ends with no .subckt")
            depth = 0
            entries.append(raws)
        elif word.startswith("."):
            entries.append(raws)
        elif word[0] not in KEPT_ELEMENTS:
            raise NetlistError(f"{where}: not a line of an extracted netlist: {line.strip()[:60]}")
        elif not depth:
            raise NetlistError(f"{where}: device outside a subcircuit")
        elif word[0] == "x" and any(token.lower() in MOS_MODELS for token in tokens):
            device = transistor(tokens, where)
            if device["model"].lower() not in MOS_MODELS:
                raise NetlistError(f"{where}: the model of {device['name']} is not last "
                                   "before its parameters")
            key = merge_key(device, subcircuit)
            if key not in groups:
                groups[key] = []
                entries.append(key)
            groups[key].append((device, raws))
        else:
            if word[0] in "cr":
                check_two_terminal(tokens, where)
            entries.append(raws)
            kept += 1

    if depth:
        raise NetlistError("the file ends inside a subcircuit (no .ends)")
    if not seen_subcircuit:
        raise NetlistError("no .subckt in the file")
    if not groups:
        raise NetlistError("no transistor in the file")

    out = []
    for entry in entries:
        if isinstance(entry, list):
            out += entry
        elif len(groups[entry]) == 1:
            out += groups[entry][0][1]
        else:
            out.append(merged_line([device for device, _ in groups[entry]]))

    before = sum(len(members) for members in groups.values())
    return "\n".join(out) + "\n", before, len(groups), kept


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by the extraction")
    parser.add_argument("reduced", help="netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.extracted, encoding="utf-8") as source:
            text = source.read()
        reduced, before, after, kept = merge(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {args.extracted}: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: {args.extracted}: {error}", file=sys.stderr)
        return 1

    with open(args.reduced, "w", encoding="utf-8") as target:
        target.write(reduced)
    print(f"{args.extracted}: {before} transistors merged into {after}, "
          f"{kept} other devices kept, written to {args.reduced}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

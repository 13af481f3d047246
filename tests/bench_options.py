import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/enarep.toml", "signoff/rx_core.toml", "crossings/crossings.toml"]
MODEL_DECKS = "benches/model/*.sp"
SETTING = ["method=gear", "rshunt=1e12"]

# Decks allowed one more option, each with the failure note that names its device and cause
EXCEPTIONS = {
    "benches/hyst.sp": ("reltol=1e-4", "stage-1 latch of rx_core stalls at the trip, doc/failures.md, "
                        "Operating points and the one bench setting"),
    "benches/rx_hyst.sp": ("reltol=1e-4", "as benches/hyst.sp"),
    "benches/model/rx_trip.sp": ("reltol=1e-4", "as benches/hyst.sp"),
}

# MACRO PINS
MACROS = {"enarep", "enarep_normal"}
IBIAS_PIN = 9
LOGIC_PINS = range(10, 19)
HOST_PINS_LOGIC = range(9, 18)


def config_decks(path, seen=None):
    seen = set() if seen is None else seen
    path = ROOT / path
    if path in seen:
        return []
    seen.add(path)
    config = tomllib.loads(path.read_text())
    decks = []
    if "include" in config:
        for included in [config["include"]] if isinstance(config["include"], str) else config["include"]:
            decks += config_decks(included, seen)
    decks += [bench["deck"] for bench in config.get("bench", []) if "deck" in bench]
    return decks


def all_decks():
    decks = []
    for config in CONFIGS:
        decks += config_decks(config)
    decks += sorted(str(path.relative_to(ROOT)) for path in ROOT.glob(MODEL_DECKS))
    return list(dict.fromkeys(decks))


def cards(text, title=True):
    """Top-level deck lines with continuations joined, comments and subcircuit bodies dropped."""
    lines = text.splitlines()[1:] if title else text.splitlines()
    joined = []
    depth = 0
    for line in lines:
        line = line.split(" ;")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if depth == 0 and joined:
                joined[-1] += " " + stripped[1:].strip()
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            joined.append(stripped)
    return joined


def with_includes(path, text, title=True):
    """The deck's cards and those of the project files it includes."""
    result = []
    for card in cards(text, title):
        include = re.match(r"\.include\s+\$ROOT/(\S+)", card, re.IGNORECASE)
        if include and not include.group(1).startswith("build/"):
            included = ROOT / include.group(1)
            if not included.is_file():
                raise FileNotFoundError(f"{path}: included file {include.group(1)} is missing")
            result += with_includes(included, included.read_text(), title=False)
        else:
            result.append(card)
    return result


def problems(path, text, extra=None):
    found = []
    deck_cards = with_includes(path, text)
    options = []
    in_control = False
    for card in deck_cards:
        lower = card.lower()
        words = lower.split()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if words[0] in (".option", ".options"):
            options += re.sub(r"\s*=\s*", "=", " ".join(words[1:])).split()
        elif words[0] in (".nodeset", ".ic"):
            found.append(f"{words[0]} in the deck")
        elif in_control and words[0] in ("option", "options"):
            settings = re.sub(r"\s*=\s*", "=", " ".join(words[1:])).split()
            found += [f"solver option {setting} in the control block" for setting in settings
                      if not setting.startswith("temp=")]
        if re.search(r"\bklu\b", lower) and words[0] not in (".option", ".options"):
            found.append("klu named outside the options card")
    setting = SETTING + [extra] if extra else SETTING
    if options != setting:
        found.append(f"options {' '.join(options) or 'missing'}, not {' '.join(setting)}")
    found += host_problems(deck_cards)
    return found


def host_problems(deck_cards):
    instances = []
    for card in deck_cards:
        if card[0] in "xX":
            words = [word for word in card.split() if "=" not in word]
            instances.append((words[0], words[-1].lower(), words[1:-1]))
    logic_driven, bias_driven = set(), set()
    for _, name, pins in instances:
        if name in ("host_logic", "host_tester"):
            logic_driven.add(pins[1].lower())
        elif name == "host_pins":
            logic_driven |= {pins[index].lower() for index in HOST_PINS_LOGIC}
        elif name == "host_bias":
            bias_driven.add(pins[0].lower())
    found = []
    for instance, name, pins in instances:
        if name in MACROS:
            found += [f"logic pin {index - 9} of {instance} on {pins[index]}, not through host_logic"
                      for index in LOGIC_PINS if pins[index].lower() not in logic_driven]
            if pins[IBIAS_PIN].lower() not in bias_driven:
                found.append(f"IBIAS of {instance} on {pins[IBIAS_PIN]}, not from host_bias")
        elif name == "bias" and pins[0].lower() not in bias_driven:
            found.append(f"IBIAS of {instance} on {pins[0]}, not from host_bias")
    return found


def main():
    failed = 0
    decks = all_decks()
    for deck in decks:
        extra, reason = EXCEPTIONS.get(deck, (None, None))
        found = problems(deck, (ROOT / deck).read_text(), extra)
        if found:
            failed += 1
            print(f"differs   {deck}: {'; '.join(found)}")
        elif extra:
            print(f"exception {deck}: {extra} ({reason})")
        else:
            print(f"read      {deck}")
    print(f"{len(decks)} decks read, {failed} differ, {len(EXCEPTIONS)} exceptions")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Parallel MOS fingers of an extracted netlist, merged."""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    """The netlist is missing or a MOS line in it is garbled."""


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line, number):
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise NetlistError(f"line {number}: a MOS needs drain, gate, source, bulk and model: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"line {number}: '{word}' is not a parameter")
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"line {number}: a MOS needs w and l: {line}")
    numbers = {key: value(parameters.get(key, "0")) for key in SUMMED}
    numbers["ng"] = value(parameters.get("ng", "1"))
    fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED and key != "ng"))
    return name, drain, gate, source, bulk, model, numbers, fixed


def merge(text):
    """Returns the netlist with parallel MOS fingers as one device each, and the counts before and after."""
    out = []
    groups = {}
    count = 0
    for number, line in enumerate(joined_lines(text), start=1):
        words = line.split()
        if not (line[:1].lower() == "x" and len(words) > 5 and words[5] in MOS_MODELS):
            if line[:1].lower() == "x" and any(word in MOS_MODELS for word in words[1:5]):
                raise NetlistError(f"line {number}: a MOS with too few terminals: {line}")
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, numbers, fixed = parse_mos(line, number)
        count += 1

        # Order the diffusions by name, so that both orientations of a finger meet
        if source < drain:
            drain, source = source, drain
            numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
            numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
        key = (drain, gate, source, bulk, model, fixed)
        if key not in groups:
            groups[key] = {"name": name, "numbers": dict.fromkeys(list(SUMMED) + ["ng"], 0.0), "at": len(out)}
            out.append(None)
        for item, amount in numbers.items():
            groups[key]["numbers"][item] += amount

    for (drain, gate, source, bulk, model, fixed), group in groups.items():
        numbers = group["numbers"]
        words = [group["name"], drain, gate, source, bulk, model,
                 f"w={numbers['w']:.6g}", f"ng={round(numbers['ng'])}"]
        words += [f"{key}={numbers[key]:.6g}" for key in ("as", "ad", "ps", "pd")]
        words += [f"{key}={text}" for key, text in fixed]
        out[group["at"]] = " ".join(words)
    return "\n".join(out) + "\n", count, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source} does not exist")
        text, before, after = merge(source.read_text())
        if before == 0:
            raise NetlistError(f"{source} holds no MOS")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"merge_fingers: {before} MOS fingers of {source} written as {after} devices to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Magic's extracted residue_stage, reduced for the whole-converter runs.

Magic writes every finger of a wide or multiplied transistor as its own device. Each one brings
the kit model's inner nodes, so the converter runs took three times as long as on the schematic.
Fingers of the same model, width and length with the same gate and bulk between the same two
nets become one device with m set to their count and the mean junction areas and perimeters,
each finger turned to the first one's drain side. The kit's models are binned by finger width,
so the width itself must not change.

Most of Magic's 3,100 capacitors are couplings under 1 fF, which together hold about an eighth of
the wiring capacitance but fill the matrix. Each of them is moved to ground on both of its nets,
summed into one capacitor a net. Larger couplings, devices and every other line pass unchanged.
Couplings on the top plates are kept whatever their size, because each top plate floats with its
sample while the other bank's switches move.
"""

import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SMALL_COUPLING = 1e-15
FLOATING = {"TA", "TB"}
SUPPLIES = {"VDD", "VSS"}
GROUND = "VSS"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(RuntimeError):
    pass


def number(text, line):
    if not NUMBER.match(text):
        raise NetlistError(f"unparsed value {text!r} in: {line}")
    return float(text)


def parse_device(line):
    """(name, nets, model, parameters) of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"unparsed parameter {field!r} in: {line}")
        parameters[match.group(1).lower()] = number(match.group(2), line)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the counts before and after."""
    lines = text.splitlines()
    merged, output = {}, []
    before = 0
    for line in lines:
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device
        key = (frozenset((drain, source)), gate, bulk, model, parameters["l"], parameters["w"],
               parameters.get("m", 1.0), parameters.get("nf", 1.0))
        if key not in merged:
            merged[key] = [name, [drain, gate, source, bulk], model, dict(parameters), 1]
            output.append(key)
            continue
        entry = merged[key]
        first = entry[3]
        same_side = drain == entry[1][0]
        for mine, other in (("ad", "ad" if same_side else "as"), ("as", "as" if same_side else "ad"),
                            ("pd", "pd" if same_side else "ps"), ("ps", "ps" if same_side else "pd")):
            first[mine] = first.get(mine, 0.0) + parameters.get(other, 0.0)
        entry[4] += 1
    if before == 0:
        raise NetlistError("no transistor in the netlist")
    output, lumped = lump_small_capacitors(output)
    text_lines = []
    for entry in output:
        if isinstance(entry, str):
            text_lines.append(entry)
            continue
        name, nets, model, parameters, count = merged[entry]
        if count > 1:
            for key in ("ad", "as", "pd", "ps"):
                if key in parameters:
                    parameters[key] /= count
            parameters["m"] = parameters.get("m", 1.0) * count
        values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        text_lines.append(f"{name} {' '.join(nets)} {model} {values}")
    ends = [index for index, line in enumerate(text_lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends in the netlist")
    text_lines[ends[-1]:ends[-1]] = [f"Cground{index} {net} {GROUND} {value:.6g}"
                                     for index, (net, value) in enumerate(sorted(lumped.items()))]
    return "\n".join(text_lines) + "\n", before, len(merged)


def lump_small_capacitors(lines):
    """Lines without the small capacitors, and the capacitance that each net takes to ground."""
    kept, lumped = [], {}
    for line in lines:
        fields = line.split() if isinstance(line, str) else []
        if len(fields) != 4 or fields[0][:1] not in "Cc":
            kept.append(line)
            continue
        value = number(fields[3], line)
        if value >= SMALL_COUPLING or FLOATING & set(fields[1:3]):
            kept.append(line)
            continue
        for net in fields[1:3]:
            if net not in SUPPLIES:
                lumped[net] = lumped.get(net, 0.0) + value
    return kept, lumped


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    print(f"{target}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce_extracted.py EXTRACTED REDUCED")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_extracted: {error}")

#------------------------------------------------------------------------------
# shared_models.py  kit logic devices on models shared by every instance
#------------------------------------------------------------------------------
"""usage: python3 tools/shared_models.py HEADER.spice OUT.spice [DEVICE ...]

The kit's FET subcircuits hold their binned model cards inside, so ngspice
builds every bin again for each instance: a few thousand logic cells take
gigabytes and many minutes to set up. This writes OUT.spice, a copy of the
bench header whose include of the kit's models_fet.spice points to a copy
(beside OUT.spice) in which each named device's cards are taken out of its
subcircuit, once for all instances. The one card value that depends on the
instance, the diffusion sheet resistance rsh = {P} of an instance parameter
P, becomes rsh = 1 with nrd and nrs multiplied by P, which gives the same
source and drain resistances (rgeomod 0). Any other card value that reads an
instance parameter is an error.
"""
import pathlib
import re
import sys

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
MODELS = "models_fet.spice"
SHARED = "models_fet_shared.spice"


class ModelError(Exception):
    """The kit's models can't be shared as this tool does it."""


def statements(lines):
    """Joins continuation lines; comment and blank lines drop out."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ModelError("continuation line without a statement")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def assignments(text):
    """name = value pairs; a value is a braced expression or one word."""
    return re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)", text)


def names_in(expression):
    return set(re.findall(r"[A-Za-z_]\w*", expression))


def share(text, device):
    """The models file with one device's cards taken out of its subcircuit."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(device)}\s", line, re.I)]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} subcircuits {device}, one expected")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ModelError(f"{device}: no .ends")

    body = statements(lines[start:end])
    header, body = body[0], body[1:]
    parameters = {name for name, _ in assignments(header)}
    for line in body:
        if line.lower().startswith(".param"):
            parameters |= {name for name, _ in assignments(line[6:])}
    devices = [line for line in body if line[0] in "Mm"]
    cards = [line for line in body if line.lower().startswith(".model")]
    if len(devices) != 1 or not cards:
        raise ModelError(f"{device}: {len(devices)} MOSFETs and {len(cards)} model cards")
    words = devices[0].split()
    if len(words) < 6:
        raise ModelError(f"{device}: unread MOSFET line")
    base = words[5]
    shared = f"{device}__shared"

    sheet = set()
    moved = []
    for card in cards:
        match = re.match(rf"\.model\s+{re.escape(base)}(\.\d+)\s+([np]mos)\b(.*)$", card, re.I)
        if not match:
            raise ModelError(f"{device}: card '{card[:50]}' is not a bin of {base}")
        rest = match.group(3)
        for name, value in assignments(rest):
            used = names_in(value) & parameters if value.startswith("{") else set()
            if not used:
                continue
            if name.lower() == "rsh" and re.fullmatch(r"\{\s*[A-Za-z_]\w*\s*\}", value):
                sheet |= used
                continue
            raise ModelError(f"{device}: {name} = {value} reads the instance parameters "
                             f"{', '.join(sorted(used))}")
        rest = re.sub(r"\brsh\s*=\s*\{\s*[A-Za-z_]\w*\s*\}", "rsh = 1", rest, flags=re.I)
        moved.append(f".model {shared}{match.group(1)} {match.group(2)}{rest}")
    if len(sheet) > 1:
        raise ModelError(f"{device}: rsh reads {', '.join(sorted(sheet))} in different bins")

    device_line = " ".join(words[:5] + [shared] + words[6:])
    if sheet:
        factor = sheet.pop()
        for terminal in ("nrd", "nrs"):
            pattern = rf"\b{terminal}\s*=\s*\{{\s*{terminal}\s*\}}"
            if len(re.findall(pattern, device_line)) != 1:
                raise ModelError(f"{device}: no {terminal} = {{{terminal}}} on the MOSFET")
            device_line = re.sub(pattern, f"{terminal} = {{{terminal}*{factor}}}", device_line)

    kept = [line for line in body if line not in cards and line not in devices]
    subcircuit = [header, *kept, device_line, lines[end]]
    return "\n".join(lines[:start] + subcircuit + lines[end + 1:] + moved) + "\n"


def main(argv):
    if len(argv) < 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    header_path, out_path = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    devices = argv[3:] or DEVICES
    try:
        if not header_path.is_file():
            raise ModelError(f"missing header {header_path}")
        header = header_path.read_text()
        includes = re.findall(rf"^\.include\s+\"?([^\"\n]*/{re.escape(MODELS)})\"?\s*$", header, re.M | re.I)
        if len(includes) != 1:
            raise ModelError(f"{header_path}: {len(includes)} includes of {MODELS}, one expected")
        models_path = pathlib.Path(includes[0])
        if not models_path.is_file():
            raise ModelError(f"missing {models_path}")
        text = models_path.read_text(errors="replace")
        for device in devices:
            text = share(text, device)
    except ModelError as error:
        print(f"shared_models: {error}", file=sys.stderr)
        return 1
    shared_path = out_path.resolve().parent / SHARED
    shared_path.write_text(f"* {SHARED}: {models_path}, with {', '.join(devices)} on shared models "
                           f"(tools/shared_models.py)\n" + text)
    out_path.write_text(header.replace(includes[0], str(shared_path)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

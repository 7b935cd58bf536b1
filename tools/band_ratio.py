#------------------------------------------------------------------------------
# band_ratio.py  extracted against schematic frequency of every band
#------------------------------------------------------------------------------
# usage: python3 tools/band_ratio.py [CORNER ...] > doc/band_ratio.md
# Runs the oscillator bench at each corner on the drawn vco's extraction and
# with --schematic, one after the other, and prints the ratio of extracted to
# schematic frequency for each band at both window taps.
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/didfabricpll.toml"
RUN_LOG = pathlib.Path("build/signoff/didfabricpll.sim.oscillator/spec/oscillator")
BANDS = range(8)
TAPS = ("low", "high")
CORNERS = ("tt", "ss_hot", "ff_cold")


class RatioError(RuntimeError):
    """A band's frequency is missing from a run."""


def band_frequencies(text):
    """{(band, tap): MHz} from an oscillator run's printed figures; every band and tap must be there."""
    found = {}
    for band, tap, value in re.findall(r"^band(\d)_(low|high)_mhz = (\S+)\s*$", text, re.M):
        try:
            found[(int(band), tap)] = float(value)
        except ValueError:
            raise RatioError(f"unparsed frequency {value}") from None
    missing = [f"band{band}_{tap}" for band in BANDS for tap in TAPS if (band, tap) not in found]
    if missing:
        raise RatioError("missing " + ", ".join(missing))
    if any(value <= 0 for value in found.values()):
        raise RatioError("a frequency is not positive")
    return found


def ratios(extracted, schematic):
    """Extracted over schematic frequency, band by band and tap by tap."""
    return {key: extracted[key] / schematic[key] for key in schematic}


def run(corner, schematic):
    command = ["signoff", "sim", CONFIG, "oscillator", "--corner", corner] + (["--schematic"] if schematic else [])
    log = RUN_LOG / corner / "command.log"
    log.unlink(missing_ok=True)
    # a row that the bare schematic misses still leaves every band's figure;
    # a bench that failed leaves them short, which band_frequencies refuses
    result = subprocess.run(command, capture_output=True, text=True)
    if not log.is_file() or "exited with" in result.stdout:
        raise RatioError(f"{' '.join(command)} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return band_frequencies(log.read_text())


def table(corner, extracted, schematic):
    ratio = ratios(extracted, schematic)
    lines = [f"Oscillator bench at {corner}, at the window's low and high taps (MHz; extracted is the drawn",
             "vco's extraction, schematic the same bench with --schematic).", "",
             "| Band | Schematic low | Extracted low | Ratio low | Schematic high | Extracted high | Ratio high |",
             "|---|---|---|---|---|---|---|"]
    for band in BANDS:
        cells = []
        for tap in TAPS:
            key = (band, tap)
            cells += [f"{schematic[key]:.1f}", f"{extracted[key]:.1f}", f"{ratio[key]:.3f}"]
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    corners = argv[1:] or CORNERS
    print("<!-- written by tools/band_ratio.py (make band-ratio); do not edit -->")
    print("# Band frequencies, extracted against schematic\n")
    try:
        for corner in corners:
            schematic = run(corner, schematic=True)
            extracted = run(corner, schematic=False)
            print(table(corner, extracted, schematic) + "\n")
    except RatioError as error:
        print(f"band_ratio.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ---------------------------------------------------------------------------
# spice_run.py    ngspice runs of a bench body on signoff's netlists
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                         r"is not a valid .* line|^\s*undefined parameter|unable to open|too (few|many) parameters",
                         re.IGNORECASE | re.MULTILINE)


def spice_errors(text):
    return [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]


def run_spice(folder, name, title, body, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = spice_errors(text)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasurementError(f"ngspice run {name} failed: {reason}; see {log}")
    return text


def expand_deck(path, root, parents=()):
    """The deck's text with $ROOT filled in and its project includes written out.

    ngspice does not fill in $ROOT inside an included file, so every include
    under the root is written into the text.
    """
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and match[1].startswith(str(root)):
            included = Path(match[1])
            if included in parents:
                raise MeasurementError(f"{included} includes itself")
            lines += expand_deck(included, root, (*parents, Path(path))).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_body(path, root):
    """A bench deck without its title line and .end, with $ROOT filled in."""
    lines = expand_deck(path, root).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this through signoff or give the option")
    return value

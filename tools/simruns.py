# Sign-off simulation runs

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/corners.toml"
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<body>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>[^:]+): (?P<detail>.*)$")


class RunFailed(RuntimeError):
    pass


def parse(text):
    """Figures by (bench, where) and the row lines of one signoff sim output."""
    figures, rows, failures = {}, [], []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append((row["row"], row["verdict"], row["detail"]))
            continue
        match = FIGURES.match(line)
        if not match or match["bench"] == "row":
            continue
        values = {}
        for field in match["body"].split(", "):
            figure = FIGURE.match(field.strip())
            if not figure:
                values = None
                break
            try:
                values[figure["name"]] = float(figure["value"])
            except ValueError:
                values = None
                break
        key = (match["bench"], match["where"].strip())
        if values is None:
            failures.append((key, match["body"]))
        else:
            figures[key] = values
    return figures, rows, failures


PRINTED = re.compile(r"(?m)^(?P<name>[A-Za-z_]\w*) = (?P<value>[-+0-9.eE]+)$")


def printed(out, bench, where):
    """Every figure a bench printed at one corner, read from its own log in the run folder,
    because signoff's summary line shortens long lists."""
    folder = ROOT / out / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            return {match["name"]: float(match["value"]) for match in PRINTED.finditer(path.read_text())}
    return None


def sim(benches, corner, out, at=None, jobs=2, schematic=False):
    """Run benches at one corner and return its figures, row lines and failed runs."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    print(f"running {' '.join(benches)} at {corner}{' ' + at if at else ''}", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.txt").write_text(text)
    figures, rows, failures = parse(text)
    if not figures and not failures:
        raise RunFailed(f"signoff sim printed nothing usable at {corner}: {text.strip().splitlines()[-1:]}")
    return figures, rows, failures

"""Runs a bench deck outside signoff, with the amplifier swapped for a case netlist."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from corners import corners, header  # noqa: E402
from spice import simulate  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def bench_deck(bench, amplifier, corner="typical"):
    """benches/BENCH.sp with ip/thovra.spice replaced by AMPLIFIER, ready to run in any folder."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include ../ip/thovra.spice", f".include {Path(amplifier).resolve()}")
    for name in ("limiting_amp.spice", "ac_setup.spice"):
        body = body.replace(f".include {name}", f".include {ROOT / 'benches' / name}")
    return f"{title}\n{header(corners()[corner])}{body}"


def run_deck(bench, amplifier, corner="typical"):
    """Figures printed by benches/BENCH.sp with ip/thovra.spice replaced by AMPLIFIER, and the ngspice log."""
    result, _ = simulate(bench_deck(bench, amplifier, corner), timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, log

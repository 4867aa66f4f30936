import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "test_cases"


def pytest_sessionstart(session):
    # raw inputs are made from the decks in tests/cases, never committed
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH, and the raw test inputs are made with it")
    GENERATED.mkdir(parents=True, exist_ok=True)
    for path in GENERATED.glob("*.raw"):
        path.unlink()
    decks = sorted(DECKS.glob("meas_*.cir"))
    if not decks:
        raise RuntimeError(f"no decks in {DECKS}")
    for deck in decks:
        result = subprocess.run(
            [ngspice, "-b", str(deck)], cwd=GENERATED, capture_output=True, text=True, timeout=120
        )
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck.name}:\n{result.stdout}{result.stderr}")

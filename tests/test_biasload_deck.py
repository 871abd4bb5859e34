import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_deck_matches_generator(tmp_path):
    out = tmp_path / "biasload.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/biasload_deck.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/biasload.sp").read_text()


def test_deck_loads_every_amplifier():
    deck = (ROOT / "benches/biasload.sp").read_text().splitlines()
    amplifiers = [line for line in deck if line.startswith("xs") and line.endswith("weiro_sense")]
    assert len(amplifiers) == 48
    assert sum(line.endswith("weiro_dummy") for line in deck) == 48

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import standby_deck  # noqa: E402

SMALL_COLUMN = """\
.subckt weiro_column BL WL0 WL1 SEN VBN VBP VDD VSS
* CELLS
xcell0 BL WL0 VDD VSS weiro_bitcell
xcell1 BL WL1
+ VDD VSS weiro_bitcell
xsense BL REF OUT SEN VBN VBP VDD VSS weiro_sense
xdummy REF SEN VDD VSS weiro_dummy
xwire BL VSS cparasitic C=8.3f
.ends
"""

SMALL_SPLIT = [
    ".subckt weiro_column_split BL WL0 WL1 SEN VBN VBP PWR_CELLS PWR_SENSE VSS",
    "* CELLS",
    "xcell0 BL WL0 PWR_CELLS VSS weiro_bitcell",
    "xcell1 BL WL1",
    "+ PWR_CELLS VSS weiro_bitcell",
    "xsense BL REF OUT SEN VBN VBP PWR_SENSE VSS weiro_sense",
    "xdummy REF SEN PWR_SENSE VSS weiro_dummy",
    "xwire BL VSS cparasitic C=8.3f",
    ".ends",
]


def split_small(text):
    return standby_deck.split_subckt(text, "weiro_column", "weiro_column_split",
                                     ["PWR_CELLS", "PWR_SENSE"], standby_deck.COLUMN_RULES)


def test_small_column_splits_by_block():
    assert split_small(SMALL_COLUMN) == SMALL_SPLIT


@pytest.mark.parametrize("garble", [
    ("weiro_dummy", "weiro_dumy"),                     # unknown cell
    (".ends\n", ""),                                    # no end
    ("VBP VDD VSS\n", "VBP VSS\n"),                    # no supply port
    ("xwire BL VSS", "xwire VDD VSS"),                  # a load on the supply
    ("xdummy REF SEN VDD VSS", "xdummy REF SEN VSS"),  # a cell without its supply
    ("* CELLS", "rshort VDD BL 1k"),                    # a device the blocks do not cover
])
def test_garbled_column_fails(garble):
    with pytest.raises(ValueError):
        split_small(SMALL_COLUMN.replace(*garble))


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        split_small(SMALL_COLUMN.replace("weiro_column", "weiro_col"))


def test_committed_deck_matches_generator(tmp_path):
    out = tmp_path / "standby.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/standby_deck.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches/standby_split.sp").read_text()


def test_deck_puts_every_block_on_its_own_branch():
    deck = (ROOT / "benches/standby_split.sp").read_text().splitlines()
    tokens = [line.split() for line in deck if line.startswith(("x", "+"))]
    assert not any(token.upper() == "VDD" for line in tokens for token in line)
    for _, supply, figure in standby_deck.BLOCKS:
        assert f"v{figure.removesuffix('_ua')} VDD {supply} 0" in deck
        assert any(f'echo "{figure} = ' in line for line in deck)
    assert sum(line.endswith("PWR_CELLS VSS weiro_bitcell") for line in deck) == 16
    assert sum(line.endswith("weiro_column_split") for line in deck) == 16
    assert sum(line.endswith("PWR_LATCH VSS sg13g2_dlhq_1") for line in deck) == 48

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import beta_ratio  # noqa: E402


def test_triple_port_example_of_the_memorandum():
    # p = 0.5, q = 1.15, r = 1.6, three ports, 5 V, VT = 0.85 V, bitline at 2.5 V: about 0.52 V
    assert beta_ratio.rnm_high(1.6, 0.5, 1.15, 3, 5.0, 0.85, 2.5) == pytest.approx(0.52, abs=0.03)
    assert beta_ratio.wnm_low(1.6, 0.5, 1.15, 5.0, 0.85) == pytest.approx(0.52, abs=0.06)


def test_read_margin_grows_with_r_and_write_margin_falls_with_p():
    low = beta_ratio.rnm_low(1.5, 0.25, 2, 1.2, 0.384, 0.6)
    high = beta_ratio.rnm_low(3.0, 0.25, 2, 1.2, 0.384, 0.6)
    assert high > low + 0.02
    assert beta_ratio.wnm_low(3.0, 0.12, 0.12, 1.2, 0.384) > beta_ratio.wnm_low(3.0, 0.2, 0.2, 1.2, 0.384) + 0.02


def test_more_readers_lower_the_read_margin():
    one = beta_ratio.rnm_low(3.0, 0.15, 1, 1.2, 0.384, 0.6)
    two = beta_ratio.rnm_low(3.0, 0.15, 2, 1.2, 0.384, 0.6)
    assert one > two


def test_ratios_from_sizes():
    r, p = beta_ratio.ratios((0.15, 0.13), (0.45, 0.13), (0.15, 0.13), kn=2.0, kp=1.0)
    assert r == pytest.approx(3.0)
    assert p == pytest.approx(1 / 6)
    r, p = beta_ratio.ratios((0.45, 0.13), (0.15, 0.13), (0.15, 0.13), kn=2.0, kp=1.0)
    assert r == pytest.approx(1 / 3)


def test_chosen_cell_prints_positive_margins(capsys):
    assert beta_ratio.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("rnm_l_mv", "rnm_h_mv", "wnm_l_mv"):
        assert 100 < float(lines[name]) < 600


@pytest.mark.parametrize("arguments", [(0.0, 0.15, 2, 1.2, 0.384, 0.6), (3.0, 0.15, 2, 1.2, 0.384, 1.0)])
def test_bad_inputs_fail(arguments):
    with pytest.raises(ValueError):
        beta_ratio.rnm_low(*arguments)


def test_zero_size_fails():
    with pytest.raises(ValueError):
        beta_ratio.ratios((0.0, 0.13), (0.45, 0.13), (0.15, 0.13))
    assert not math.isnan(beta_ratio.margins(3.0, 0.15)["rnm_l"])

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import readcheck  # noqa: E402
import weiro_pattern  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402


def main(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(folder / f"{name}.raw")
    if name == "pattern":
        checks = [c for c in weiro_pattern.expected_checks(weiro_pattern.pattern_program()) if c.address is not None]
        print(f"bit_errors = {readcheck.bit_errors(data, checks, vdd)}")
        print(f"access_ns = {readcheck.access_ns(data, checks, vdd):.4f}")
        print(f"swing_mv = {readcheck.swing_mv(data, checks, vdd):.2f}")
    elif name == "hazards":
        checks = weiro_pattern.expected_checks(weiro_pattern.hazards_program())
        print(f"bit_errors = {readcheck.bit_errors(data, checks, vdd)}")
    else:
        raise SystemExit(f"unknown program {name}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (RawError, readcheck.CheckError, OSError, KeyError) as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        sys.exit(1)

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import readcheck  # noqa: E402
import weiro_pattern  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402

PROGRAMS = {"pattern": weiro_pattern.pattern_program, "hazards": weiro_pattern.hazards_program,
            "rwa": weiro_pattern.rwa_program, "wake": weiro_pattern.wake_program}


def main(name):
    if name not in PROGRAMS:
        raise readcheck.CheckError(f"unknown program {name}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(folder / f"{name}.raw")
    checks = weiro_pattern.expected_checks(PROGRAMS[name]())
    reads = [check for check in checks if check.address is not None]

    # the pattern's bit count covers its reads only
    if name == "pattern":
        checks = reads
    print(f"bit_errors = {readcheck.bit_errors(data, checks, vdd)}")
    print(f"access_ns = {readcheck.access_ns(data, reads, vdd):.4f}")
    if name == "pattern":
        print(f"swing_mv = {readcheck.swing_mv(data, reads, vdd):.2f}")
    print(f"dout_glitches = {readcheck.dout_glitches(data, reads, vdd)}")
    print(f"bl_offset_at_wl_mv = {readcheck.bl_offset_at_wl_mv(data, reads, vdd):.2f}")

    # leads over the selected wordline
    for label, lines in (("dwl", readcheck.DUMMY_WORDLINE), ("sen", readcheck.SENSE_ENABLE)):
        leads = readcheck.lead_ns(data, reads, vdd, lines)
        for port in weiro_pattern.PORTS:
            print(f"{label}_lead_{port.lower()}_ns = {leads[port]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (RawError, readcheck.CheckError, OSError, KeyError, ValueError) as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        sys.exit(1)

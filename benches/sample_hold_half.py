"""The sample-and-hold deck at full and half amplitude, so the spur can be seen to fall as distortion."""

import os
import subprocess
import sys

import foysar_run as run
from foysar_run import BenchError

FULL_ONLY = "foreach amplitude 0.5\n"


def main():
    corner = run.Corner.from_environment()
    text = (run.ROOT / "benches" / "sample_hold.sp").read_text()
    if text.count(FULL_ONLY) != 1:
        raise BenchError("sample_hold.sp has no single full-amplitude loop to extend")
    title, body = text.split("\n", 1)
    deck = "\n".join([
        title + ", full and half amplitude",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param vdd={corner.vdd} vref={corner.vref}",
        body.replace(FULL_ONLY, "foreach amplitude 0.5 0.25\n"),
    ])
    path = corner.folder / "sample_hold.sp"
    (log,) = run.run_decks([(path, deck)])
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(("start_margin_ns", "tran_points")):
            print(line)
    result = subprocess.run([sys.executable, str(run.ROOT / "benches" / "sample_hold_fft.py"), "--half"],
                            env=dict(os.environ, SIGNOFF_DIR=str(path.parent)))
    if result.returncode:
        raise BenchError("the spectra could not be read")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sample_hold_half: {error}", file=sys.stderr)
        sys.exit(1)

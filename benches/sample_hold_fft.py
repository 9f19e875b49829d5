import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import fft  # noqa: E402

SAMPLES = 128
SIGNAL_BIN = 63


def main(arguments):
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    half_asked = arguments == ["--half"]
    if arguments and not half_asked:
        print(f"sample_hold: unknown arguments {arguments}", file=sys.stderr)
        return 1
    results = {}
    for scale in ("full", "late_full") + (("half",) if half_asked else ()):
        path = directory / f"held_{scale}.txt"
        try:
            samples = fft.load_samples(path)
            if len(samples) != SAMPLES:
                raise fft.SpectrumError(f"{path}: {len(samples)} samples, expected {SAMPLES}")
            results[scale] = fft.analyse(samples, SIGNAL_BIN)
        except fft.SpectrumError as error:
            print(f"sample_hold: {error}", file=sys.stderr)
            return 1

    full = results["full"]
    print(f"sfdr_db = {full['sfdr_db']:.2f}")
    print(f"sndr_db = {full['sndr_db']:.2f}")
    print(f"spur_full_dbc = {full['spur_dbc']:.2f}")
    if half_asked:
        half = results["half"]
        print(f"spur_half_dbc = {half['spur_dbc']:.2f}")
        print(f"spur_fall_db = {full['spur_dbc'] - half['spur_dbc']:.2f}")
    print(f"sfdr_5ns_db = {results['late_full']['sfdr_db']:.2f}")
    print(f"amplitude_v = {full['amplitude']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

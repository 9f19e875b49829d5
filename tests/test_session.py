import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import session  # noqa: E402

DECK = """rc step
vin in 0 pwl(0 0 10p 1)
vtimer timer 0 pwl(0 0 1 1)
r1 in out 1k
c1 out 0 1p
.end
"""

# the library loads once a process, so the session runs in a process of its own
SCRIPT = """
import json, sys
sys.path.insert(0, {root!r})
from tools import session, waveform
folder = {folder!r}
result = {{}}
spice = session.Session(folder + "/session.log")
spice.command("source " + folder + "/rc.sp")
spice.command("save v(out) v(timer)")
spice.command("stop when v(timer) > 2n when v(out) > 0.5")

def run(name):
    spice.command("tran 10p 10n")
    spice.command("set wr_singlescale")
    spice.command("set wr_vecnames")
    spice.command("wrdata " + folder + "/" + name + ".txt v(out)")
    spice.command("destroy all")
    waves = waveform.read(folder + "/" + name + ".txt")
    result[name] = [waves.time[-1], waves["v(out)"][-1]]

run("first")
spice.command("alter @vin[pwl] = [ 0 0 10p 2 ]")
run("altered")
spice.command("alter @vin[pwl] = [ 0 0 10p 1 ]")
run("again")
for text in ("alter @vnone[pwl] = [ 0 0 10p 1 ]", "nosuchcommand"):
    try:
        spice.command(text)
        result[text] = "passed"
    except session.SessionError:
        result[text] = "failed"
try:
    session.Session(folder + "/second.log")
    result["second"] = "loaded"
except session.SessionError:
    result["second"] = "refused"
print(json.dumps(result))
"""


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session")
    (folder / "rc.sp").write_text(DECK)
    text = SCRIPT.format(root=str(ROOT), folder=str(folder))
    done = subprocess.run([sys.executable, "-c", text], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_stop_condition_ends_the_analysis(outcome):
    # 1 ns time constant: past 0.5 V at 0.7 ns, so the first point after 2 ns stops it, near 1 - exp(-2)
    when, level = outcome["first"]
    assert 2e-9 < when < 2.3e-9
    assert level == pytest.approx(0.865, abs=0.02)


def test_alter_changes_the_next_run_and_back(outcome):
    when, level = outcome["altered"]
    assert level == pytest.approx(2 * 0.865, abs=0.04)
    assert outcome["again"] == outcome["first"]


def test_errors_fail(outcome):
    assert outcome["alter @vnone[pwl] = [ 0 0 10p 1 ]"] == "failed"
    assert outcome["nosuchcommand"] == "failed"


def test_one_library_a_process(outcome):
    assert outcome["second"] == "refused"


def test_stall_is_recognised():
    assert session.stalled(["doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1.25e-21: trouble with node \"vref\""])
    assert not session.stalled(["Transient timepoints = 100", "tran simulation interrupted"])


def test_output_prefix_is_removed(tmp_path):
    printer = session.Session.__new__(session.Session)
    printer.lines = []
    printer.log = open(tmp_path / "log", "w")
    printer._print(b"stdout Circuit: rc step", 0, None)
    printer._print(b"stderr Error: no such device", 0, None)
    printer._print(b"plain line", 0, None)
    printer.log.close()
    assert printer.lines == ["Circuit: rc step", "Error: no such device", "plain line"]

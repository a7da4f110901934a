import shutil
import subprocess

import pytest

from benches import readout


@pytest.fixture
def ngspice():
    # a test that cannot simulate fails rather than skips
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.fixture
def continued_runs(tmp_path, ngspice):
    """Runs circuit (title first, node a probed) to stop with the commands of settings first,
    saves it by snsave at save_at, continues it as it is under the name first, if given, and
    then for each (name, commands) loads the saved run by snload, runs commands and continues
    it. Returns v(a) at probe of each continued run, by name."""
    def run(circuit, save_at, stop, probe, reloads, first=None, settings=""):
        (tmp_path / "deck.cir").write_text(circuit + ".end\n")
        reload = "setplot const\nremcirc\ndestroy all\nsnload deck.cir deck.snap\n"
        end = f'meas tran probed find v(a) at={probe}\necho "{{name}} = $&probed"\n'
        control = f"{settings}stop when time > {save_at}\ntran 0.1n {stop}\nsnsave deck.snap\n"
        if first is not None:
            control += "delete all\nresume\n" + end.format(name=first)
        for name, commands in reloads:
            control += reload + commands + "resume\n" + end.format(name=name)
        (tmp_path / "deck.sp").write_text(circuit + ".control\n" + control + ".endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        names = ([] if first is None else [first]) + [name for name, _ in reloads]
        return readout.parse_figures(result.stdout, names)
    return run

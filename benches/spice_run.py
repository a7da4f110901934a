"""ngspice runs of the command benches, with one retry on a collapsed time step."""

import re
import subprocess

COLLAPSE = "Timestep too small"
METHOD = re.compile(r"^\.option\b.*\bmethod\s*=\s*(\w+)", re.I | re.M)


def other_method(deck):
    """The deck with its integration method changed, gear to trap or trap to gear.

    The last .option line that names a method decides; with none, ngspice integrates by trap.
    """
    methods = METHOD.findall(deck)
    current = methods[-1].lower() if methods else "trap"
    switched = "trap" if current == "gear" else "gear"
    lines = deck.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise ValueError("deck has no .end line")
    lines.insert(ends[-1], f".option method={switched}")
    return "\n".join(lines) + "\n", switched


def run(deck, folder, name):
    """Run deck in folder; return (stdout, method of a retry or None).

    The time step of the PSP devices can collapse to a few ulp at a phase edge or a strobe,
    and any change of the step sequence moves or removes it. A run that collapses is run
    once more with the other integration method, and its log is kept beside the retry's.
    """
    text, code = _once(deck, folder, name)
    method = None
    if COLLAPSE in text:
        retry, method = other_method(deck)
        name = f"{name}_{method}"
        text, code = _once(retry, folder, name)
        if COLLAPSE in text:
            raise RuntimeError(f"ngspice time step collapsed on {name} with both methods")
    if code != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return text, method


def _once(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    return text, result.returncode

"""ngspice runs of the command benches, with one retry on a collapsed time step."""

import pathlib
import re
import subprocess

COLLAPSE = "Timestep too small"
METHOD = re.compile(r"^\.option\b.*\bmethod\s*=\s*(\w+)", re.I | re.M)


def current_method(deck, folder=None):
    """The integration method that ngspice would use for deck.

    The last .option line that names a method decides, in the order ngspice reads them,
    with the files of .include lines read in place (relative paths from folder). With none,
    ngspice integrates by trap. An include that cannot be read raises.
    """
    methods = []
    for line in deck.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip('"'))
            if not path.is_absolute() and folder is not None:
                path = pathlib.Path(folder) / path
            methods.append(current_method(path.read_text(), folder))
        else:
            methods.extend(match.lower() for match in METHOD.findall(line))
    named = [method for method in methods if method is not None]
    return named[-1] if named else None


def other_method(deck, folder=None):
    """The deck with its integration method changed, gear to trap or trap to gear."""
    current = current_method(deck, folder) or "trap"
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
        retry, method = other_method(deck, folder)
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

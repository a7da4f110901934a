"""ngspice runs of the command benches, with one retry on a collapsed time step."""

import pathlib
import re
import subprocess

COLLAPSE = "Timestep too small"
METHOD = re.compile(r"^\.option\b.*\bmethod\s*=\s*(\w+)", re.I | re.M)

# a deck that reruns a collapsed transient itself prints one such line before each rerun
DECK_RETRY = re.compile(r"^retry: ", re.M)

# the line by which a deck that continues saved runs takes gear before with_method sets it
GEAR_LINE = "let gear_first = 1\n"

SNLOAD = re.compile(r"^\s*snload\b", re.I | re.M)

# what ngspice prints when snsave or snload did not do their work
SNAPSHOT_FAULTS = ("snsave not implemented", "Command 'snsave' is ignored",
                   "Only saving of tran analysis", "Couldn't open", "Unable to read",
                   "snapshot saved with different version", "Some error in the CKT setup",
                   "there is already a circuit loaded", "but got", "zero written",
                   "size for vector")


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


def with_method(deck, method):
    """A deck that continues saved runs and sets gear_first, told the header's integration
    method, which it leaves for the other one when a run collapses; another deck as it is."""
    if GEAR_LINE not in deck:
        return deck
    if deck.count(GEAR_LINE) != 1:
        raise ValueError("the deck sets gear_first more than once")
    return deck.replace(GEAR_LINE, f"let gear_first = {1 if method == 'gear' else 0}\n")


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


def circuit_only(deck):
    """The deck without its .control blocks, which snload sources as the circuit."""
    lines = []
    inside = False
    for line in deck.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            if inside:
                raise ValueError(".control inside a .control block")
            inside = True
        elif word == ".endc":
            if not inside:
                raise ValueError(".endc without .control")
            inside = False
        elif not inside:
            lines.append(line)
    if inside:
        raise ValueError(".control block without .endc")
    return "\n".join(lines)


def deck_retries(text):
    """Transients that the deck ran again itself after a collapsed time step."""
    return len(DECK_RETRY.findall(text))


def check_collapses(text, name):
    """Raise if a collapse was left without a rerun of the deck's own.

    Each rerun that a deck makes answers exactly one collapse, so a collapse more than the
    deck's reruns is a rerun that collapsed as well.
    """
    collapses = text.count(COLLAPSE)
    retries = deck_retries(text)
    if collapses > retries:
        raise RuntimeError(f"ngspice time step collapsed on {name} with both methods")
    if retries > collapses:
        raise RuntimeError(f"{name} reran {retries} transients for {collapses} collapses")


def run(deck, folder, name):
    """Run deck in folder; return (stdout, method of a retry or None).

    The time step of the PSP devices can collapse to a few ulp at a phase edge or a strobe,
    and any change of the step sequence moves or removes it. A deck that reruns its own
    collapsed transients (the trip-point searches) is never run twice, and fails when a
    rerun collapses too. Any other run that collapses is run once more with the other
    integration method, and its log is kept beside the retry's.
    """
    text, code = _once(deck, folder, name)
    method = None
    if deck_retries(text):
        check_collapses(text, name)
    elif COLLAPSE in text:
        retry, method = other_method(deck, folder)
        name = f"{name}_{method}"
        text, code = _once(retry, folder, name)
        if COLLAPSE in text:
            raise RuntimeError(f"ngspice time step collapsed on {name} with both methods")
    if code != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    faults = [fault for fault in SNAPSHOT_FAULTS if fault in text]
    if faults and SNLOAD.search(deck):
        raise RuntimeError(f"ngspice snapshot failed on {name} ({faults[0]}), see {name}.log")
    return text, method


def _once(deck, folder, name):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    command = ["ngspice", "-b", str(path)]
    # a deck that reloads saved runs finds its circuit and names its snapshots by the stem
    snapshots = SNLOAD.search(deck) is not None
    if snapshots:
        (folder / f"{name}.cir").write_text(circuit_only(deck))
        command[1:1] = ["-D", f"stem={name}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if snapshots:
        for snapshot in folder.glob(f"{name}_*.snap"):
            snapshot.unlink()
    return text, result.returncode

"""Command bench around a trip-point search deck.

Runs the deck through the sign-off header and netlist in one ngspice process and prints the
figures named on the command line, which the deck must print as 'name = number'.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readout  # noqa: E402
import spice_run  # noqa: E402


def inline(text, root):
    """text with each '.include $ROOT/...' replaced by that file's inlined text."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline((root / words[1][len("$ROOT/"):]).read_text(), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def build(deck_text, root, header, netlist):
    """The deck with the header and netlist after its title line and its includes inlined."""
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", inline(body, root)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("figures", nargs="+")
    options = parser.parse_args()

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = build((root / options.deck).read_text(), root,
                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    text, retried = spice_run.run(deck, folder, pathlib.Path(options.deck).stem)
    figures = readout.parse_figures(text, options.figures)
    for name in options.figures:
        print(f"{name} = {figures[name]:.6g}")
    print(f"retries = {spice_run.deck_retries(text) + (0 if retried is None else 1)}")
    if retried:
        print(f"integration retried with method={retried}", file=sys.stderr)


if __name__ == "__main__":
    main()

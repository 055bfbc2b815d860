"""Run a block bench from benches/blocks/ at one corner, outside signoff."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

from decal import spice

BENCHES = spice.ROOT / "benches" / "blocks"
CONFIG = spice.ROOT / "signoff" / "decal.toml"
SIGNOFF_ONLY = {"cosim_check"}
ECHOED = re.compile(r'^\s*echo\s+"?([A-Za-z_]\w*)\s*=\s*\$&', re.MULTILINE)


def bench_path(name):
    if name in SIGNOFF_ONLY:
        raise ValueError(f"{name} runs under signoff only")
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no block bench {path}")
    return path


def library(config=CONFIG):
    """Cell names and their schematic paths, and the simulator options, as signoff reads them."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    pattern = settings["library"]["schematic"]
    cells = {name: spice.ROOT / pattern.format(cell=name) for name in settings["library"]["cells"]}
    return cells, settings.get("spice", {}).get("options", "")


def instantiated(text):
    """Subcircuit names that the deck's X lines call, in order of first use."""
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            name = words[-1].lower()
            if name not in names:
                names.append(name)
    return names


def assemble(text, corner_header, cells, options):
    """The deck with the corner, options and called cells inserted after its title line."""
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(spice.ROOT))
    used = instantiated(body)
    head = [title, corner_header.rstrip("\n")]
    if options:
        head.append(f".options {options}")
    if any(name.startswith("sg13g2_") for name in used):
        head.append(f".include {spice.STDCELL_SPICE}")
    head += [f".include {cells[name]}" for name in used if name in cells]
    return "\n".join(head) + "\n" + body


def expected(text):
    """Figure names that the deck echoes."""
    names = ECHOED.findall(text)
    if not names:
        raise ValueError("the deck echoes no figure")
    return list(dict.fromkeys(names))


def figures(log, names):
    """Each named figure from the log; a missing or garbled one raises."""
    values = {}
    for name in names:
        lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise spice.SimulationError(f"no value printed for {name}")
        text = lines[-1].split("=", 1)[1].strip()
        try:
            value = float(text)
        except ValueError:
            raise spice.SimulationError(f"{name} printed as {text!r}") from None
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} printed as {text!r}")
        values[name] = value
    return values


def run(name, corner, folder=None):
    path = bench_path(name)
    text = path.read_text()
    cells, options = library()
    deck = assemble(text, spice.corner_header(corner), cells, options)
    folder = pathlib.Path(folder) if folder else spice.ROOT / "build" / "blocks" / name / corner
    log = spice.run(deck, folder, name)
    return figures(log, expected(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="file stem in benches/blocks/")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    for key, value in run(args.name, args.corner, args.folder).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())

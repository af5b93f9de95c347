"""A deck's independent runs as concurrent ngspice processes, one folder each, judged by ctank.post."""
import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ctank import post, spice

INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# deck

def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match[1].lower() for line in spice.logical_lines(text) if (match := SUBCKT.match(line))}


def inline(path, cells, parents=()):
    """The deck with every include put in place, and without its own copies of the given cells."""
    path = Path(path).resolve()
    if path in parents:
        raise RunError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None

    lines = []
    depth = 0
    for line in text.splitlines():
        stripped = line.strip()
        if depth:
            if SUBCKT.match(stripped):
                depth += 1
            elif ENDS.match(stripped):
                depth -= 1
            continue
        opened = SUBCKT.match(stripped)
        if opened and opened[1].lower() in cells:
            depth = 1
            continue
        included = INCLUDE.match(stripped)
        if included:
            name = next(group for group in included.groups() if group)
            lines.append(inline(path.parent / name, cells, parents + (path,)))
            continue
        lines.append(line)
    if depth:
        raise RunError(f"{path}: a subcircuit has no .ends")
    return "\n".join(lines)


def flat_cells(netlist):
    """Cells of the netlist that place no subcircuit of their own netlist, as an extraction does."""
    defined = subcircuits(netlist)
    bodies = {}
    current = None
    for line in spice.logical_lines(netlist):
        opened = SUBCKT.match(line)
        if opened:
            current = opened[1].lower()
            bodies[current] = []
        elif ENDS.match(line):
            current = None
        elif current and line[:1] in "xX":
            bodies[current].append(line)
    flat = set()
    for cell, lines in bodies.items():
        masters = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}
        if not masters & defined:
            flat.add(cell)
    return flat


def flat_nodes(deck, cells):
    """Inner nets of a flat cell written as x1.x2_net, the name that the extraction gives them."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def set_parameters(deck, settings):
    """The deck with each NAME=VALUE given in place of the value on its .param line."""
    lines = deck.split("\n")
    for name, value in settings.items():
        pattern = re.compile(rf"(?i)(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)")
        places = [index for index, line in enumerate(lines)
                  if line.strip().lower().startswith(".param") and pattern.search(line)]
        if len(places) != 1:
            raise RunError(f"parameter {name} is set on {len(places)} .param lines of the deck, not one")
        lines[places[0]] = pattern.sub(f"{name}={value}", lines[places[0]], count=1)
    return "\n".join(lines)


def build(deck, header, netlist, settings):
    cells_text = inline(netlist, set())
    cells = subcircuits(cells_text)
    if not cells:
        raise RunError(f"{netlist} defines no subcircuit")
    text = inline(deck, cells)
    text = flat_nodes(text, flat_cells(cells_text) & cells)
    title, _, body = text.partition("\n")
    body = set_parameters(body, settings)
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist)]
    return "\n".join([title, *includes, body]) + "\n"


# runs

def run_one(text, folder, name, record):
    """One deck in a folder of its own; its record moves up beside the others as NAME.txt."""
    place = folder / name
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir()
    (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        log = spice.run(text, place, name)
    except spice.SpiceError as error:
        raise RunError(str(error)) from None
    written = place / record
    if not written.is_file():
        raise RunError(f"{name}: ngspice wrote no {record}; see {place / (name + '.log')}")
    written.rename(folder / f"{name}.txt")
    return log


def run_all(decks, folder, record, jobs):
    """Runs {name: text} at most jobs at a time and returns their logs; every failure is reported."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_one, text, folder, name, record) for name, text in decks.items()}
    logs, failures = {}, []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            logs[name] = future.result()
        elif isinstance(error, (RunError, OSError)):
            failures.append(str(error))
        else:
            raise error
    if failures:
        raise RunError("; ".join(failures))
    return logs


def worst(logs, name):
    """The largest of the values that every run printed as 'name = number'."""
    if not logs:
        raise RunError("no runs")
    values = []
    for run, log in logs.items():
        try:
            values.append(spice.printed(log, name))
        except spice.SpiceError as error:
            raise RunError(f"{run}: {error}") from None
    return max(values)


# command

def _setting(text):
    settings = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name.strip()) or not value.strip():
            raise argparse.ArgumentTypeError(f"not NAME=VALUE: {item!r}")
        settings[name.strip()] = value.strip()
    return settings


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m ctank.runs",
        usage="%(prog)s DECK --run NAME=VALUE[,...] [--run ...] [--worst NAME] [--jobs N] -- POST_ARGS",
        description="Run a deck once for each --run, at the same time and each in its own folder under "
                    "$SIGNOFF_DIR, then print the figures of ctank.post with POST_ARGS. Run K writes the "
                    "record named after the post's bench, which becomes BENCH_K.txt.",
        allow_abbrev=False)
    parser.add_argument("deck")
    parser.add_argument("--run", type=_setting, action="append", required=True,
                        help="the deck's parameters in one run")
    parser.add_argument("--worst", action="append", default=[],
                        help="a figure that every run prints; the largest is printed")
    parser.add_argument("--jobs", type=int, help="runs at once (default: $CTANK_JOBS, or every run)")
    return parser


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv:
        print("ctank.runs: error: no post arguments after --", file=sys.stderr)
        return 2
    split = argv.index("--")
    args = _parser().parse_args(argv[:split])
    post_argv = argv[split + 1:]
    if not post_argv or post_argv[0] not in post.BENCHES:
        print(f"ctank.runs: error: the post arguments name no bench of ctank.post: {post_argv}", file=sys.stderr)
        return 2
    bench = post_argv[0]

    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RunError(f"not set: {' '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise RunError(f"run folder {folder} does not exist")
        jobs = args.jobs or int(os.environ.get("CTANK_JOBS") or len(args.run))
        if jobs < 1:
            raise RunError(f"jobs must be at least 1, not {jobs}")

        decks = {f"{bench}_{index}": build(args.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], settings)
                 for index, settings in enumerate(args.run)}
        logs = run_all(decks, folder, f"{bench}.txt", jobs)
        worsts = [(name, worst(logs, name)) for name in args.worst]
    except (RunError, ValueError, OSError) as error:
        print(f"ctank.runs: error: {error}", file=sys.stderr)
        return 1

    status = post.main(post_argv + ["--dir", str(folder)])
    if status:
        return status
    for name, value in worsts:
        if not math.isfinite(value):
            print(f"ctank.runs: error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

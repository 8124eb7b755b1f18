import argparse
import sys
import time
from pathlib import Path

from lutrim import config as config_module
from lutrim.errors import DataError, LutrimError

# the exit status of a characterisation that left a cell out of its library
LEFT_OUT = 3

# commands whose unit of work is the stage, each holding its own run folder
DEVICE_STAGES = ("targets", "bank", "screen", "train", "fit", "speed")


def _card(args, config):
    from lutrim import cards, paths
    from lutrim.kits import adapter
    kit = adapter(config)
    if args.name == "fit":
        if args.multipliers or args.set:
            raise DataError("the fit card is written from the committed fit record alone; "
                            "give neither --multipliers nor --set")
        print(f"  card written to {cards.write_fit(config)}")
        return
    if args.multipliers:
        if args.set is not None:
            raise DataError("--set and --multipliers exclude each other; a record names "
                            "its own parameters")
        params, multipliers = cards.read_record(args.multipliers, config)
        about = f"rebuilt from {args.multipliers}"
    else:
        multipliers, about = {}, "all multipliers 1"
        if args.set in (None, "seven"):
            params = list(config.bounds["seven"])
        else:
            from lutrim import screen
            params = screen.load(config)["present"]
    path = cards.write(kit, paths.cards(config.kit), args.name, multipliers, params,
                       literal=args.literal, about=about)
    print(f"  card written to {path}")


def _targets(args, config):
    from lutrim import targets
    targets.run(config)


def _bank(args, config):
    from lutrim import bank
    bank.run(config, args.profile, args.set)


def _screen(args, config):
    from lutrim import screen
    screen.run(config)


def _train(args, config):
    from lutrim import surrogate
    surrogate.run(config, args.set)


def _fit(args, config):
    from lutrim import fit
    for set_name in [args.set] if args.set else ["seven", "screened"]:
        print(f"  {set_name} set:", flush=True)
        fit.run(config, set_name)
    if args.set is None:
        fit.final(config)


def _speed(args, config):
    from lutrim import speed
    speed.run(config, args.profile)


def _report(args, config):
    if args.only == "cells":
        from lutrim.cells import report as cells_report
        print(f"  report written to {cells_report.write(config)}")
        return
    if args.only == "paths":
        from lutrim.cells import proof
        print(f"  report written to {proof.write(config)}")
        return
    from lutrim import report
    for path in report.write(config):
        print(f"  report written to {path}")
    if not report.timed(config):
        print(f"  throughput section not run: the build holds no speed.json (lutrim speed "
              f"--kit {config.kit} times the runner)")


def _figures(args, config):
    from lutrim import figures
    print("\n".join(figures.lines(config, args.only)))


def _netlists(args, config):
    from lutrim.cells import netlists
    for path in netlists.write(config, args.cells):
        print(f"  netlist written to {path}")


def _char(args, config):
    from lutrim.cells import char
    if args.sample and args.cells:
        raise DataError("--sample and --cells exclude each other")
    cells = config.section("cells")["ci_sample"] if args.sample else args.cells
    found, left_out = char.run(config, args.corner, cells, committed=args.grids == "committed")
    if left_out:
        # a script must see that a cell is missing from the library
        print(f"lutrim: {len(left_out)} of {len(found)} cells left out of the {args.corner} "
              f"library: " + "; ".join(char.miss(*entry) for entry in left_out),
              file=sys.stderr)
        return LEFT_OUT


def _map(args, config):
    from lutrim import paths
    from lutrim.cells import mapping
    from lutrim.config import ROOT
    design, top = args.design, args.top
    if design is None:
        design, top = "designs/adder4.v", top or "adder4"
    elif top is None:
        raise DataError(f"--design {design} needs --top, the name of its top module")
    folder = args.libs or ROOT / "libs" / config.kit / args.corner
    libs = sorted(str(path) for path in Path(folder).glob("*.lib"))
    if not libs:
        raise DataError(f"no libraries in {folder}")
    name = Path(design).stem
    # a folder a design, since sign-off may map the adder and the counter at once
    try:
        found = mapping.check(design, libs, top,
                              paths.build(config.kit) / "map" / args.corner / name)
    except mapping.MappingFailure as failure:
        if not args.figures:
            raise
        # a design that does not map is a figure for sign-off to judge, not a crash
        print(f"lutrim: {failure}", file=sys.stderr)
        print(f"{name}_mapped = 0")
        return
    if args.figures:
        print(f"{name}_mapped = 1")
        print(f"{name}_cells = {sum(found.values())}")
        return
    print(f"  {design} mapped at {args.corner} with {len(libs)} libraries: "
          + ", ".join(f"{count} {name}" for name, count in sorted(found.items())))


def _paths(args, config):
    from lutrim.cells import proof
    record = proof.run(config, args.corner, where=args.libs)
    if args.figures:
        for name, value in record["figures"].items():
            print(f"{name} = {value:.6g}")
        return
    for sense in proof.SENSES:
        found = record["paths"][sense]
        print(f"  Q {sense}: OpenSTA {found['opensta_ns'] * 1e3:.2f} ps, ngspice "
              f"{found['ngspice_ns'] * 1e3:.2f} ps ({found['error_pct']:.2f}%)")
    found = record["ring"]
    print(f"  ring: ngspice {found['ngspice_ns'] * 1e3:.2f} ps, Liberty "
          f"{found['estimate_ns'] * 1e3:.2f} ps ({found['error_pct']:.2f}%)")


def _pending(args):
    from lutrim import pending
    if args.left_out:
        if args.kit is None:
            raise DataError("--left-out needs --kit, whose build holds the records")
        _left_out(args, config_module.load(args.kit, args.config))
    from lutrim.config import ROOT
    rows = pending.check(args.file, ROOT / "tests")
    listed = sum(reason.startswith(pending.LISTED) for _, _, reason in rows)
    print(f"{args.file}: {len(rows)} open rows, each an unbuilt part, a tool row, a listed "
          f"miss or a sign-off key that is no accuracy gate")
    print(f"{args.file}: every strict expected failure in tests/ ({listed}) stands as a "
          f"listed miss")


def _left_out(args, config):
    from lutrim import pending
    from lutrim.cells import char, netlists
    count = pending.left_out(args.file, Path(netlists.CONFIGURATION).stem, args.left_out,
                             char.left_out(config, args.left_out))
    print(f"{args.file}: every cell left out of the {args.left_out} library ({count}) "
          f"stands with its measured error")


def _run(args, config):
    stages = [("targets", _targets, None), ("bank", _bank, "seven"), ("screen", _screen, None),
              ("bank", _bank, "screened"), ("train", _train, "seven"),
              ("train", _train, "screened"), ("fit", _fit, None)]
    for name, stage, set_name in stages:
        start = time.monotonic()
        args.set = set_name
        print(f"{name}{' --set ' + set_name if set_name else ''}:", flush=True)
        with _held(config, name):
            stage(args, config)
        print(f"{name} done ({time.monotonic() - start:.1f} s)", flush=True)


def _held(config, stage):
    """The lock on a device stage's run folder, which is its unit of work."""
    from lutrim import paths
    from lutrim.ngspice import hold
    return hold(paths.runs(config.kit, stage))


def parser():
    top = argparse.ArgumentParser(prog="lutrim", description="Refit transistor model cards.")
    sub = top.add_subparsers(dest="command", required=True)

    def add(name, func, help_text, profile=False):
        p = sub.add_parser(name, help=help_text, description=help_text)
        p.add_argument("--kit", required=True, help="kit name, whose settings are configs/KIT.toml")
        p.add_argument("--config", help="a configuration file in place of configs/KIT.toml")
        if profile:
            p.add_argument("--profile", default="ci", help="bank profile (default ci)")
        p.set_defaults(func=func)
        return p

    card = add("card", _card, "write a card, from a multiplier record or with every multiplier 1")
    card.add_argument("--name", required=True, help="card name, also the device name suffix")
    card.add_argument("--multipliers", help="card record (JSON) whose parameters and "
                                            "multipliers the card takes")
    card.add_argument("--set", choices=["seven", "screened"],
                      help="parameter set of a card without a record (default seven)")
    card.add_argument("--literal", action="store_true", help="fold the multipliers in")
    add("targets", _targets, "simulate the reference card and write the targets")
    bank = add("bank", _bank, "simulate the anchor and a Latin-hypercube bank", profile=True)
    bank.add_argument("--set", default="seven", choices=["seven", "screened"],
                      help="parameter set (default seven)")
    add("screen", _screen, "screen the BSIM4 DC parameters from the anchor")
    train = add("train", _train, "train the surrogate of a parameter set")
    train.add_argument("--set", default="seven", choices=["seven", "screened"],
                       help="parameter set (default seven)")
    search = add("fit", _fit, "search and select each set, then write the final card sel")
    search.add_argument("--set", choices=["seven", "screened"],
                        help="one set's search and selection alone, with no final card")
    add("speed", _speed, "time the runner and the uncached bank on two pinned cores",
        profile=True)
    reports = add("report", _report, "write the release reports and the I-V plots")
    reports.add_argument("--only", choices=["cells", "paths"],
                         help="the cell timing report (reports/KIT_cells.md) or the timing "
                              "proof's (reports/KIT_paths.md) alone")
    shown = add("figures", _figures, "print the sign-off figures")
    shown.add_argument("--only", choices=["devices", "fit", "cells"],
                       help="the bank, fit or cell figures alone")
    add("run", _run, "run every stage from targets to the fit in order", profile=True)
    cells = add("netlists", _netlists, "extract the cells and write their netlists for each corner")
    cells.add_argument("--cells", nargs="+", help="some cells only (default all)")
    char = add("char", _char, "characterise cells at one corner and write their Liberty")
    char.add_argument("--corner", required=True, choices=["tt", "ref", "fit"])
    char.add_argument("--cells", nargs="+", help="some cells only (default all)")
    char.add_argument("--sample", action="store_true",
                      help="the cells that CI characterises afresh ([cells] ci_sample)")
    char.add_argument("--grids", choices=["grown", "committed"], default="grown",
                      help="grow every grid by the centre check (default), or take the "
                           "grids of the committed libraries in libs/KIT/CORNER unchecked")
    mapped = add("map", _map, "map a design with Yosys and one corner's libraries")
    mapped.add_argument("--corner", required=True, choices=["tt", "ref", "fit"])
    mapped.add_argument("--libs", type=Path, help="folder of the libraries "
                                                  "(default libs/KIT/CORNER)")
    mapped.add_argument("--design", help="Verilog file of the design "
                                          "(default designs/adder4.v, whose top is adder4)")
    mapped.add_argument("--top", help="top module, needed with --design")
    mapped.add_argument("--figures", action="store_true",
                        help="print name = number lines for sign-off, 0 when it does not map")
    timed = add("paths", _paths, "time the chain in OpenSTA, replay it in ngspice and run "
                                 "the ring oscillator at one corner")
    timed.add_argument("--corner", required=True, choices=["tt", "ref", "fit"])
    timed.add_argument("--libs", type=Path, help="folder of the libraries "
                                                 "(default libs/KIT/CORNER)")
    timed.add_argument("--figures", action="store_true",
                       help="print name = number lines for sign-off")
    check = sub.add_parser("pending", help="check the pending list's rows by key",
                           description="check the pending list's rows by key")
    check.add_argument("file", nargs="?", default="signoff/pending",
                       help="the list (default signoff/pending)")
    check.add_argument("--left-out", choices=["tt", "ref", "fit"], metavar="CORNER",
                       help="also require a row with its measured error for every cell "
                            "that the build's last characterisation left out at CORNER")
    check.add_argument("--kit", help="kit of the build (with --left-out)")
    check.add_argument("--config", help="a configuration file in place of configs/KIT.toml")
    check.set_defaults(func=_pending)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "pending":
            return args.func(args) or 0
        config = config_module.load(args.kit, args.config)
        if args.command in DEVICE_STAGES:
            with _held(config, args.command):
                return args.func(args, config) or 0
        return args.func(args, config) or 0
    except LutrimError as exc:
        print(f"lutrim: {exc}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("lutrim: interrupted; finished sets are cached, so a rerun resumes",
              file=sys.stderr)
        return 130

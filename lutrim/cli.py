import argparse
import sys
import time

from lutrim import config as config_module
from lutrim.errors import LutrimError


def _card(args, config):
    from lutrim import cards, paths
    from lutrim.kits import adapter
    kit = adapter(config)
    multipliers = cards.read_multipliers(args.multipliers, config) if args.multipliers else {}
    params = list(config.bounds[args.set])
    path = cards.write(kit, paths.cards(config.kit), args.name, multipliers, params,
                       literal=args.literal)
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


def _report(args, config):
    from lutrim import report
    print(f"  report written to {report.release1(config)}")
    print(f"  report written to {report.release2(config)}")


def _figures(args, config):
    from lutrim import figures
    print("\n".join(figures.lines(config)))


def _pending(args):
    from lutrim import pending
    rows = pending.check(args.file)
    print(f"{args.file}: {len(rows)} open rows, none names an accuracy gate")


def _run(args, config):
    stages = [("targets", _targets, None), ("bank", _bank, "seven"), ("screen", _screen, None),
              ("bank", _bank, "screened"), ("train", _train, "seven"),
              ("train", _train, "screened"), ("report", _report, None)]
    for name, stage, set_name in stages:
        start = time.monotonic()
        args.set = set_name
        print(f"{name}{' --set ' + set_name if set_name else ''}:", flush=True)
        stage(args, config)
        print(f"{name} done ({time.monotonic() - start:.1f} s)", flush=True)


def parser():
    top = argparse.ArgumentParser(prog="lutrim", description="Refit transistor model cards.")
    sub = top.add_subparsers(dest="command", required=True)

    def add(name, func, help_text, profile=False):
        p = sub.add_parser(name, help=help_text)
        p.add_argument("--kit", required=True)
        p.add_argument("--config", help="a configuration file in place of configs/KIT.toml")
        if profile:
            p.add_argument("--profile", default="ci")
        p.set_defaults(func=func)
        return p

    card = add("card", _card, "write a card from a multiplier file")
    card.add_argument("--name", required=True)
    card.add_argument("--multipliers", help="JSON file with a multipliers table")
    card.add_argument("--set", default="seven")
    card.add_argument("--literal", action="store_true", help="fold the multipliers in")
    add("targets", _targets, "simulate the reference card and write the targets")
    bank = add("bank", _bank, "simulate the anchor and a Latin-hypercube bank", profile=True)
    bank.add_argument("--set", default="seven", choices=["seven", "screened"])
    add("screen", _screen, "screen the BSIM4 DC parameters from the anchor")
    train = add("train", _train, "train the surrogate of a parameter set")
    train.add_argument("--set", default="seven", choices=["seven", "screened"])
    add("report", _report, "write the release report and plots")
    add("figures", _figures, "print the sign-off figures")
    add("run", _run, "run every stage in order", profile=True)
    check = sub.add_parser("pending", help="check that the pending list names no accuracy gate")
    check.add_argument("file", nargs="?", default="signoff/pending")
    check.set_defaults(func=_pending, kit=None)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.kit is None:
            args.func(args)
        else:
            config = config_module.load(args.kit, args.config)
            args.func(args, config)
    except LutrimError as exc:
        print(f"lutrim: {exc}", file=sys.stderr)
        return 1
    return 0

import argparse
import sys
import time

from lutrim import config as config_module
from lutrim.errors import DataError, LutrimError


def _card(args, config):
    from lutrim import cards, paths
    from lutrim.kits import adapter
    kit = adapter(config)
    if args.name == "fit":
        # the fit card comes from the committed record alone, never from a run's selection
        if args.multipliers or args.set:
            raise DataError("the fit card is written from the committed fit record alone; "
                            "give neither --multipliers nor --set")
        args.multipliers = str(paths.committed_fit(config.kit))
        args.literal = True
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
    from lutrim import report
    for path in report.write(config):
        print(f"  report written to {path}")


def _figures(args, config):
    from lutrim import figures
    print("\n".join(figures.lines(config, args.only)))


def _pending(args):
    from lutrim import pending
    rows = pending.check(args.file)
    print(f"{args.file}: {len(rows)} open rows, each an unbuilt part, a tool row or a "
          f"sign-off key that is no accuracy gate")


def _run(args, config):
    stages = [("targets", _targets, None), ("bank", _bank, "seven"), ("screen", _screen, None),
              ("bank", _bank, "screened"), ("train", _train, "seven"),
              ("train", _train, "screened"), ("fit", _fit, None)]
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
    add("report", _report, "write the release reports and the I-V plots")
    shown = add("figures", _figures, "print the sign-off figures")
    shown.add_argument("--only", choices=["devices", "fit"],
                       help="the bank figures or the fit figures alone")
    add("run", _run, "run every stage from targets to the fit in order", profile=True)
    check = sub.add_parser("pending", help="check the pending list's rows by key",
                           description="check the pending list's rows by key")
    check.add_argument("file", nargs="?", default="signoff/pending",
                       help="the list (default signoff/pending)")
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
    except KeyboardInterrupt:
        print("lutrim: interrupted; finished sets are cached, so a rerun resumes",
              file=sys.stderr)
        return 130
    return 0

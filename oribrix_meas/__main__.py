import argparse
import math
import sys

from . import MeasError, dnl, imbalance, settle, span, top


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def parser():
    main = argparse.ArgumentParser(prog="python3 -m oribrix_meas")
    commands = main.add_subparsers(dest="command", required=True)

    command = commands.add_parser("span", help="bridge span error over temperature")
    command.add_argument("zero", help="raw file at zero strain")
    command.add_argument("full", help="raw file at full strain")
    command.add_argument("--a", default="v(leg_a)", help="leg A voltage vector")
    command.add_argument("--b", default="v(leg_b)", help="leg B voltage vector")

    command = commands.add_parser("weights", help="trim DAC linearity from its bit weights")
    command.add_argument("raw", help="transient raw file of the static codes")
    command.add_argument("--b", default="i(vmb)", help="leg B current vector")
    command.add_argument("--a", default="i(vma)", help="leg A current vector")
    command.add_argument("--no-leg-a", action="store_true",
                         help="the bench has no leg A: no LSB in percent and no reach, the LSB in nA")

    command = commands.add_parser("settle", help="settling time after enable")
    command.add_argument("raws", nargs="+", help="transient raw files")
    command.add_argument("--en", type=number, required=True, help="enable time (s)")
    command.add_argument("--vector", action="append", required=True, dest="vectors")
    command.add_argument("--final", type=number, help="final time (s), default enable + 20e-6")
    command.add_argument("--band", type=number, default=settle.BAND, help="relative band")
    command.add_argument("--delay", nargs=2, metavar=("FIRST", "SECOND"),
                         help="also print the delay from FIRST to SECOND, each at half its final value")
    command = commands.add_parser("imbalance", help="trimmed leg imbalance over temperature")
    command.add_argument("raws", nargs="+", help="raw files of trimmed temperature sweeps")
    command.add_argument("--a", default="v(leg_a)", help="leg A voltage vector")
    command.add_argument("--b", default="v(leg_b)", help="leg B voltage vector")
    command = commands.add_parser("top", help="ready margin and leg error over the wakes of a run")
    command.add_argument("raw", help="transient raw file of the whole circuit")
    command.add_argument("--nominal", required=True,
                         help="leg current of each wake in amperes, comma separated, 0 where not judged")
    command.add_argument("--applied", help="range:code captured by each wake, comma separated, such as 0:57,1:32")
    return main


def nominal_list(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasError(f"--nominal is not a list of numbers: {text!r}") from None
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise MeasError(f"--nominal must hold finite values of 0 or more: {text!r}")
    return values


def settings_list(text):
    settings = []
    for part in text.split(","):
        try:
            value_range, code = (int(value) for value in part.split(":"))
        except ValueError:
            raise MeasError(f"--applied is not a list of range:code pairs: {text!r}") from None
        if value_range not in (0, 1) or not 0 <= code < 64:
            raise MeasError(f"--applied needs a range of 0 or 1 and a code of 0 to 63: {part!r}")
        settings.append((value_range, code))
    return settings


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "span":
            figures = span.from_files(args.zero, args.full, args.a, args.b)
        elif args.command == "weights":
            figures = dnl.from_transient(args.raw, args.b, None if args.no_leg_a else args.a)[0]
        elif args.command == "top":
            settings = settings_list(args.applied) if args.applied is not None else None
            figures = top.from_file(args.raw, nominal_list(args.nominal), settings)
        elif args.command == "imbalance":
            figures = imbalance.from_files(args.raws, args.a, args.b)
        else:
            figures = settle.from_files(args.raws, args.vectors, args.en, args.final, args.band,
                                         args.delay)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is not finite")
    except MeasError as exc:
        print(f"oribrix_meas {args.command}: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

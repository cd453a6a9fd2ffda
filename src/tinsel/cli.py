import argparse
import sys

# Steps of the flow that are not built yet, with their pending rows
NOT_BUILT = {
    "layout": ("the block's layout from its netlist and sizing", "brief:layout"),
}


def parser():
    top = argparse.ArgumentParser(
        prog="tinsel", description="Continuous-time delta-sigma front ends on IHP SG13G2.",
        epilog="not built yet: " + ", ".join(NOT_BUILT) + " (see signoff/pending)")
    commands = top.add_subparsers(dest="command", metavar="COMMAND")
    commands.add_parser("loop", help="H(s), H(z) for the delayed pulse, NTF and STF of a loop", add_help=False)
    commands.add_parser("design", help="run the design decks of tinsel_qdac on the schematic", add_help=False)
    commands.add_parser("size", help="netlists and sizing table from a specification file", add_help=False)
    commands.add_parser("delay", help="DAC pulses measured by the delay testbench at every corner (SPEC, or --from run folders)", add_help=False)
    commands.add_parser("tune", help="the loop file of a specification tuned on the measured pulses, or the ELD paper's DR descent", add_help=False)
    for name, (what, _) in NOT_BUILT.items():
        commands.add_parser(name, help=f"not built yet: {what}", add_help=False)
    return top


def main(argv=None):
    options, arguments = parser().parse_known_args(argv)
    if options.command is None:
        parser().print_help()
        return 2
    if options.command == "loop":
        from tinsel.loop import command
        return command.main(arguments)
    if options.command == "design":
        from tinsel import design
        return design.main(arguments)
    if options.command == "size":
        from tinsel import size
        return size.main(arguments)
    if options.command == "delay":
        from tinsel import delay
        return delay.main_pulses(arguments)
    if options.command == "tune" and arguments and arguments[0].endswith(".toml"):
        from tinsel import tuning
        return tuning.main(arguments)
    if options.command == "tune":
        from tinsel import tune
        return tune.main(arguments)
    what, row = NOT_BUILT[options.command]  # its arguments are not read
    print(f"tinsel {options.command}: not built yet ({what}); pending row {row}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

import argparse
import importlib
import sys

from kick.errors import KickError

# Each command lives in its own module, which gives `add_arguments(parser)` and `run(args)`
COMMANDS = {
    "lut": ("kick.sweep", "sweep sg13_lv_nmos and sg13_lv_pmos into gm/ID tables in build/lut"),
    "plot": ("kick.plot", "draw the gm/ID charts of the tables as PNG files"),
    "size": ("kick.design", "size vco_core from the specification into design/sizes.toml"),
    "apply": ("kick.schematic", "write the sizes of design/sizes.toml into the xschem schematic"),
    "verify": ("kick.verify", "check each relation against ngspice into doc/predicted_vs_ngspice.rst"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="kick", description="Sizing tool of the class-C VCO")
    commands = parser.add_subparsers(dest="command", required=True)
    chosen = argv[0] if argv and argv[0] in COMMANDS else None
    for name, (module_name, summary) in COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=summary)
        sub.set_defaults(module_name=module_name)
        # only the chosen command's module is imported, so that one command's imports never slow another
        if name == chosen:
            importlib.import_module(module_name).add_arguments(sub)
    args = parser.parse_args(argv)
    try:
        return importlib.import_module(args.module_name).run(args) or 0
    except KickError as error:
        print(f"kick: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

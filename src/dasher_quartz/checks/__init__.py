"""Layout checks for SG13G2 rules outside the kit deck."""

import argparse


def layout_parser(module, description):
    """The command-line parser of a check that reads a layout file and its top cell."""
    parser = argparse.ArgumentParser(prog=f"python3 -m dasher_quartz.checks.{module}", description=description)
    parser.add_argument("gds", help="GDS or OASIS file")
    parser.add_argument("top", help="top cell name")
    return parser

# ---------------------------------------------------------------------------
# sp.py  sp bench post: gain, mu and bandwidth
# ---------------------------------------------------------------------------
"""Print s21_db, mu_min and bw3db_ghz for every S-parameter plot given.

Relative paths are taken in $SIGNOFF_DIR when it is set.  Each file gives
its own set of figures, so signoff judges the worst of them.  A file named
as FILE:3,4,5,6 is read as the network of those ports of a larger sweep.
"""

import sys

from dhatu import MeasurementError, cli, raw, sparam

PROGRAM = "dhatu.sp"


def measure(paths, notes):
    results = []
    for argument in paths:
        path, numbers = split_ports(argument)
        plots = [plot for plot in raw.read(cli.resolve(path))
                 if sparam.has_sparameters(plot)]
        if not plots:
            raise MeasurementError(f"{path}: no plot holds S vectors")

        for plot in plots:
            try:
                figures = sparam.figures(plot, numbers)
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from None
            ports = len(sparam.port_numbers(plot, numbers))
            kind = "4-port single-ended" if ports == 4 else "2-port differential"
            values = ", ".join(f"{name} {value:.4f}"
                               for name, value in figures.items())
            notes.append(f"{path}: plot '{plot.name}', {kind}, {values}")
            results.extend(figures.items())
    return results


def split_ports(argument):
    """FILE or FILE:P1,P2,... with port numbers from 1."""
    path, colon, ports = argument.rpartition(":")
    if not colon or not ports.replace(",", "").isdigit():
        return argument, None
    return path, [int(port) for port in ports.split(",")]


def main(argv=None):
    parser = cli.Parser(prog=PROGRAM, description=__doc__.splitlines()[0])
    parser.add_argument("rawfiles", nargs="+", metavar="RAWFILE",
                        help="ngspice raw file with frequency and s_i_j")
    arguments = parser.parse_args(argv)
    return cli.run(PROGRAM, lambda notes: measure(arguments.rawfiles, notes))


if __name__ == "__main__":
    sys.exit(main())

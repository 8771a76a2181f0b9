from measure import sparam
from measure.report import Parser, emit, run


def isolation_figures(network):
    figures = sparam.off_figures(network)
    figures["iso_3g_db"] = sparam.off_figures(network, point=sparam.BAND_STOP)["iso_1g_db"]
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="measure.isolation", description="Isolation and match, switch off, with 3 GHz isolation.")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    emit(isolation_figures(sparam.network_from_raw(arguments.raw)))


if __name__ == "__main__":
    run("measure.isolation", main)

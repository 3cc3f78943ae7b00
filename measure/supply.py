# Supply current over whole TRIP cycles

from measure.regulation import COLUMNS, measure
from measure.waveform import run_measurement


def main(argv=None):
    return run_measurement("measure.supply", "supply.txt", (*COLUMNS, "ivdd"), measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())

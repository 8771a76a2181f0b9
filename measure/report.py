import argparse
import math
import sys


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run(prog, main, argv=None):
    try:
        main(argv)
    except (MeasureError, OSError) as error:
        fail(prog, str(error))
    except Exception as error:
        fail(prog, f"internal error, {type(error).__name__}: {error}")


def fail(prog, message):
    message = " ".join(message.split())
    print(f"{prog}: error: {message}", file=sys.stderr)
    sys.exit(1)

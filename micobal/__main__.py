"""Command line: python -m micobal tone RAW VECTOR FREQUENCY."""

import sys

from . import raw, spectrum


def main(arguments):
    if len(arguments) != 4 or arguments[0] != "tone":
        print("usage: python -m micobal tone RAW VECTOR FREQUENCY", file=sys.stderr)
        return 2
    _, path, name, frequency = arguments
    try:
        vectors = raw.read(path)
        amplitude = spectrum.tone(raw.vector(vectors, "time"), raw.vector(vectors, name), float(frequency))
    except (raw.RawFileError, spectrum.NoValue) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"amplitude = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

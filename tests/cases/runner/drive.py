#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drive.py    calls transient.py's functions for runner.test
# ----------------------------------------------------------------------------

# Usage: drive.py seconds TEXT, drive.py deck BENCH [NAME=VALUE ...] or
# drive.py run BENCH FOLDER [PROGRAM]. The run uses the stand-in ngspice in
# this folder unless another program is named.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import transient  # noqa: E402


def main(arguments):
    command, *rest = arguments
    try:
        if command == "seconds":
            print(f"{transient.seconds(rest[0]):.6g}")
        elif command == "deck":
            parameters = [tuple(item.split("=", 1)) for item in rest[1:]]
            sys.stdout.write(transient.deck(rest[0], ROOT, parameters))
        elif command == "run":
            program = rest[2:] or [sys.executable, os.path.join(HERE, "ngspice")]
            text = transient.deck(rest[0], ROOT)
            stem = os.path.splitext(os.path.basename(rest[0]))[0]
            log, notes = transient.run(text, rest[1], stem, runner=(*program, "-b"))
            for note in notes:
                print(f"note: {note}")
            sys.stdout.write(log)
        else:
            print(f"drive.py: no command {command}", file=sys.stderr)
            return 2
    except transient.RunError as error:
        print(f"drive.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

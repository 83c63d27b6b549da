"""Step bench: the settling run of the loop bench through a reference frequency step, with the model beside it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

if __name__ == "__main__":
    sys.exit(loop.main(["--bench", "step", *sys.argv[1:]]))

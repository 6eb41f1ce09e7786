# ---------------------------------------------------------------------------
# noise.py    input-referred noise in both modes
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import decks  # noqa: E402
from measure import noise  # noqa: E402

# mode: suffix of its files and figures, GAIN
MODES = {"high": ("", True), "low": ("_low", False)}

# |Zt| at 100 MHz refers the output noise to the input
DECK = """
.control
{mode}
ac lin 1 100meg 100meg
let zt = mag(v(outp) - v(outn))
wrdata zt{suffix}.txt zt
noise v(outp, outn) IPH dec 40 1meg 10g
setplot previous
wrdata onoise{suffix}.txt onoise_spectrum
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shared = decks.corner()
    for name, (suffix, gain) in MODES.items():
        deck = (decks.COMMON.format(what=f"noise, GAIN {name}", **shared) + decks.static_sources()
                + DECK.format(mode=decks.set_gain(gain), suffix=suffix))
        decks.run_sparse(deck, folder, f"noise{suffix}")
        arguments = [str(folder / f"onoise{suffix}.txt"), str(folder / f"zt{suffix}.txt")]
        if noise.main(arguments + (["--mode", name] if suffix else [])) != 0:
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, KeyError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

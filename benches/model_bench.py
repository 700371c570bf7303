"""Model bench: fit the model at one corner or sample, then its spectrum and DNL."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model_blocks import Corner, characterise, write_params  # noqa: E402
from measure.spectrum import enob  # noqa: E402
from measure.wrdata import DataError  # noqa: E402
from model import run  # noqa: E402


def main():
    try:
        corner = Corner()
        params = characterise(corner)
        origin = (f"fitted by benches/model_bench.py at seed {corner.seed}" if corner.seed
                  else "fitted by benches/model_bench.py")
        path = corner.folder / "model_params.txt"
        write_params(path, params, corner, origin)
        for name, value in sorted(params.items()):
            print(f"parameter {name} {value:.6e}")

        # model noise draws from a fixed seed, one for each mismatch sample
        seed = run.DEFAULT_SEED + (corner.seed or 0)
        image = run.build(corner.folder)
        _, sndr_db, linearity = run.measure(image, path, corner.folder, seed)
    except (DataError, OSError, ValueError) as error:
        print(f"model: {error}")
        return 1
    print(f"enob_bits = {enob(sndr_db):.3f}")
    print(f"inl_lsb = {linearity.worst_inl:.4f}")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"dnl_lsb = {linearity.worst_dnl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

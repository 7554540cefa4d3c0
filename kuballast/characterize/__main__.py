# Characterisation command

import argparse
import sys
import time
from pathlib import Path

from kuballast import kit, spec
from kuballast.characterize import cells, decks, liberty, measure, ngspice, run


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m kuballast.characterize",
                                     description="Characterise cells at every corner and write Liberty files.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the area")
    parser.add_argument("--table", default="cells/cells.toml", help="functions and kit cells")
    parser.add_argument("--cdl", default="cells", help="folder of CELL.cdl, for the ports")
    parser.add_argument("--limits", default=spec.DEFAULT_PATH, help="specification with the corners")
    parser.add_argument("--work", default="build/characterize", help="run folders")
    parser.add_argument("--out", default="build/lib", help="folder for kuio_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        limits = spec.load(args.limits)
        specs = [cells.load(name, Path(args.table), Path(args.cdl) / f"{name}.cdl", Path(args.lef) / f"{name}.lef")
                 for name in args.cells]
        netlists = {name: Path(args.netlists) / f"{name}.spice" for name in args.cells}
        for name, path in netlists.items():
            if not path.is_file():
                raise decks.DeckError(f"{path}: no such netlist; 'signoff extract signoff/kuio.toml' writes it")
        found = run.characterize(specs, limits.corners, netlists, Path(args.work), args.jobs)

        # write one library for each corner
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in limits.corners:
            text = liberty.write(corner, list(found[corner.name].values()), f"{args.netlists}/*.spice")
            target = out / f"{liberty.library_name(corner)}.lib"
            target.write_text(text)
            print(f"wrote {target}", flush=True)
    except (spec.SpecError, cells.CellError, kit.KitError, decks.DeckError, ngspice.SimulationError,
            measure.MeasureError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(specs)} cells at {len(limits.corners)} corners in "
          f"{time.monotonic() - start:.1f} s on {args.jobs or ngspice.workers()} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

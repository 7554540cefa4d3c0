# Characterisation command

import argparse
import sys
import time
from pathlib import Path

from kuballast import kit, nwell_lvs, spec
from kuballast.characterize import blocks, cells, decks, liberty, measure, ngspice, run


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
    parser.add_argument("--config", default=str(nwell_lvs.CONFIG),
                        help="signoff configuration whose extracted entries name the blocks' own netlists")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    try:
        limits = spec.load(args.limits)
        # tell the pad-pitch blocks, which name their supplies, from the row cells
        table = cells.read_table(Path(args.table))
        names = [name for name in args.cells if not isinstance(table.get(name), dict) or "supplies" not in table[name]]
        block_names = [name for name in args.cells if name not in names]
        levels = {key for key, value in vars(limits.corners[0]).items()
                  if key.startswith("vdd") and isinstance(value, float)}
        specs = [cells.load(name, Path(args.table), Path(args.cdl) / f"{name}.cdl", Path(args.lef) / f"{name}.lef")
                 for name in names]
        block_specs = [cells.load_block(name, Path(args.table), Path(args.cdl) / f"{name}.cdl",
                                        Path(args.lef) / f"{name}.lef", levels) for name in block_names]
        if not specs:
            raise cells.CellError("a library needs at least one row cell beside its blocks")

        # take each block's netlist from its extracted entry, the one path that every tool reads
        netlists = {name: Path(args.netlists) / f"{name}.spice" for name in names}
        block_netlists = {name: nwell_lvs.own_netlist_path(name, Path(args.config)) for name in block_names}
        for name, path in netlists.items():
            if not path.is_file():
                raise decks.DeckError(f"{path}: no such netlist; 'signoff extract signoff/kuio.toml' writes it")
        for name, path in block_netlists.items():
            if not path.is_file():
                raise decks.DeckError(f"{path}: no such netlist; 'make nwell_lvs' writes it")
        # run the row cells' and the blocks' decks in one pool, the blocks' longest decks first
        models = kit.spice_models()
        init = decks.spiceinit(models)
        cell_runs, cell_plans = run.plan_runs(specs, limits.corners, netlists, Path(args.work), models, init)
        block_runs, block_plans = blocks.plan_runs(block_specs, limits.corners, block_netlists, Path(args.work),
                                                   models, init)
        jobs = args.jobs or ngspice.workers()
        print(f"running {len(cell_runs)} decks of {len(specs)} row cells and {len(block_runs)} decks of "
              f"{len(block_specs)} blocks on {jobs} workers", flush=True)
        results = ngspice.run_all(block_runs + cell_runs, jobs, lambda line: print(line, flush=True))
        found = run.assemble(specs, limits.corners, cell_plans, results)
        block_found = blocks.assemble(block_plans, results)
        if block_specs:
            seconds = sum(results[one.name].seconds for one in block_runs)
            print(f"the blocks' decks took {seconds:.1f} s of ngspice time, "
                  f"{seconds / len(limits.corners):.1f} s a corner", flush=True)
        sources = ", ".join([f"{args.netlists}/*.spice", *map(str, block_netlists.values())])

        # write one library for each corner
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in limits.corners:
            text = liberty.write(corner, list(found[corner.name].values()), sources,
                                 list(block_found.get(corner.name, {}).values()))
            target = out / f"{liberty.library_name(corner)}.lib"
            target.write_text(text)
            print(f"wrote {target}", flush=True)
    except (spec.SpecError, cells.CellError, kit.KitError, decks.DeckError, ngspice.SimulationError,
            measure.MeasureError, liberty.LibertyError, nwell_lvs.LvsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(specs) + len(block_specs)} cells at {len(limits.corners)} corners in "
          f"{time.monotonic() - start:.1f} s on {args.jobs or ngspice.workers()} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

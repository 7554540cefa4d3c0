# Characterisation of cells at the specification's corners

from __future__ import annotations

from pathlib import Path

from kuballast import kit
from kuballast.characterize import decks, function, grid, measure, ngspice
from kuballast.characterize.cells import CellSpec
from kuballast.spec import Corner


def sensitising_sides(cell: CellSpec, related: str, output: str) -> list[dict[str, int]]:
    """Side-input states in which the related input switches the output."""
    others = [pin for pin in cell.inputs if pin != related]
    node = cell.functions[output]
    return [side for side in function.states(others)
            if function.evaluate(node, {**side, related: 0}) != function.evaluate(node, {**side, related: 1})]


def plan(cell: CellSpec, corner: Corner, slews_ns, loads_pf):
    timing = []
    for output in cell.outputs:
        for related in cell.inputs:
            for side in sensitising_sides(cell, related, output):
                timing.append(decks.timing_job(cell, corner.name, related, output, side, slews_ns, loads_pf))
    return timing, decks.leakage_job(cell, corner.name)


def plan_runs(cells: list[CellSpec], corners: list[Corner], netlists: dict[str, Path], work: Path,
              models: kit.SpiceModels, init: str, slews_ns=grid.SLEWS_NS, loads_pf=grid.LOADS_PF):
    """One run for each arc and side state, and one for leakage, of every cell and corner."""
    work = Path(work)
    runs, plans = [], {}
    for corner in corners:
        for cell in cells:
            if cell.name not in netlists:
                raise decks.DeckError(f"no netlist given for {cell.name}")
            netlist = Path(netlists[cell.name])
            timing, leak = plan(cell, corner, slews_ns, loads_pf)
            plans[corner.name, cell.name] = (timing, leak)
            for job in timing:
                deck = decks.timing_deck(cell, job, corner, netlist, models)
                runs.append(ngspice.Run(job.name, work / job.name, deck, init, tuple(decks.timing_names(job))))
            deck = decks.leakage_deck(cell, leak, corner, netlist, models)
            runs.append(ngspice.Run(leak.name, work / leak.name, deck, init, tuple(decks.leakage_names(cell, leak))))
    return runs, plans


def assemble(cells: list[CellSpec], corners: list[Corner], plans, results: dict[str, ngspice.Result],
             slews_ns=grid.SLEWS_NS, loads_pf=grid.LOADS_PF) -> dict[str, dict[str, measure.CellTables]]:
    """Tables of every cell at every corner from the finished runs, keyed by corner and cell."""
    found: dict[str, dict[str, measure.CellTables]] = {}
    for corner in corners:
        for cell in cells:
            timing, leak = plans[corner.name, cell.name]
            tables = measure.CellTables(cell, corner.name, corner.vdd, corner.temp,
                                        tuple(slews_ns), tuple(loads_pf))
            tables.leakage_pw = measure.leakage(cell, leak, results[leak.name].values, corner.vdd, leak.name)
            measured = [(job, measure.edges(job, results[job.name].values, corner.vdd, tables.leakage_pw, job.name))
                        for job in timing]
            for output in cell.outputs:
                for related in cell.inputs:
                    mine = [(job, edge) for job, edge in measured if job.related == related and job.output == output]
                    if not mine:
                        continue
                    tables.arcs.append(measure.Arc(
                        related, output, measure.sense([job for job, _ in mine]),
                        measure.slowest([edge[True] for _, edge in mine]),
                        measure.slowest([edge[False] for _, edge in mine])))
            for pin in cell.inputs:
                tables.capacitance[pin] = measure.capacitance(pin, measured)
            found.setdefault(corner.name, {})[cell.name] = tables
    return found


def characterize(cells: list[CellSpec], corners: list[Corner], netlists: dict[str, Path], work: Path,
                 jobs: int | None = None, slews_ns=grid.SLEWS_NS, loads_pf=grid.LOADS_PF,
                 kit_name: str = kit.DEFAULT_KIT, report=print) -> dict[str, dict[str, measure.CellTables]]:
    """Tables of every cell at every corner, keyed by corner and cell."""
    models = kit.spice_models(kit_name)
    runs, plans = plan_runs(cells, corners, netlists, work, models, decks.spiceinit(models), slews_ns, loads_pf)
    report(f"running {len(runs)} ngspice decks on {jobs or ngspice.workers()} workers")
    results = ngspice.run_all(runs, jobs, report)
    return assemble(cells, corners, plans, results, slews_ns, loads_pf)

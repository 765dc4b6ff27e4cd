"""The mictra command."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from mictra import (charts, compare, crossings, draws, electrode, gmid, loadcheck, lookup, netlist, offset, opcheck,
                    points, record, sizes, sizing_kit, steps, tia)


def verdict(rows, check, sense):
    """Print how many rows passed and return the exit status."""
    failed = sum(1 for row in rows if not row.passed)
    print(f"{check}: {len(rows) - failed} of {len(rows)} {sense}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mictra")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("netlist", help="render the cell schematics of a chip")
    cells.add_argument("spec", help="spec file, such as specs/rf100k.toml")
    cells.add_argument("--out", help="folder for the netlists (default build/CHIP)")
    sizing = commands.add_parser("size", help="size the TIA of a chip and predict its figures")
    sizing.add_argument("spec", help="spec file, such as specs/rf100k.toml")
    sizing.add_argument("--out", help="sizing output (default build/CHIP/tia.json)")
    sizing.add_argument("--tables", default="build/gmid", help="folder of the tt, ss and ff gm/ID tables at 0, 27 and 60 C")
    sizing.add_argument("--optimum", help="the optimiser's end point from mictra optimise (default: optimise here)")
    search = commands.add_parser("optimise", help="run the TIA sizing's optimiser and store its end point")
    search.add_argument("spec", help="spec file, such as specs/rf100k.toml")
    search.add_argument("--out", help="end point (default build/CHIP/optimum.json)")
    search.add_argument("--tables", default="build/gmid", help="folder of the tt, ss and ff gm/ID tables at 0, 27 and 60 C")
    tables = commands.add_parser("gmid", help="simulate the gm/ID tables of the hv MOS devices")
    tables.add_argument("--corner", action="append", choices=gmid.CORNERS,
                        help="MOS corner, may be repeated (default all five)")
    tables.add_argument("--temp", type=float, default=gmid.TEMP_C, choices=gmid.TEMPERATURES_C,
                        help="temperature in C (default 27)")
    tables.add_argument("--out", default="build/gmid", help="folder for the tables and run folders")
    check = commands.add_parser("gmid-check", help="hold a gm/ID table to direct operating points")
    check.add_argument("--table", default="build/gmid/tt.npz")
    check.add_argument("--cases", default="tests/cases/gmid_op_points.toml")
    check.add_argument("--runs", default="build/gmid/check", help="folder for the ngspice runs")
    plots = commands.add_parser("charts", help="gm/ID charts of one corner as PNG")
    plots.add_argument("--table", default="build/gmid/tt.npz")
    plots.add_argument("--out", default="build/gmid")
    loads = commands.add_parser("electrode", help="fit both electrode loads, write their subcircuits and doc")
    loads.add_argument("--constants", default=str(electrode.CONSTANTS))
    loads.add_argument("--loads", default=str(electrode.LOADS), help="folder for the subcircuits")
    loads.add_argument("--doc", default=str(electrode.DOC))
    loads.add_argument("--figure", default=str(electrode.FIGURE))
    load_check = commands.add_parser("electrode-check", help="run the electrode subcircuits in ngspice")
    load_check.add_argument("--constants", default=str(electrode.CONSTANTS))
    load_check.add_argument("--loads", default=str(electrode.LOADS))
    load_check.add_argument("--runs", default=str(loadcheck.RUNS), help="folder for the ngspice runs")
    side = commands.add_parser("compare", help="predicted figures beside the schematic's simulated ones")
    side.add_argument("--sizes", default="build/rf100k/tia.json", help="the sizing's output")
    side.add_argument("--config", default="signoff/tia.toml")
    side.add_argument("--out", default="build/rf100k/compare", help="folder for the runs")
    side.add_argument("--pending", default=str(compare.PENDING), help="the list of known misses")
    side.add_argument("--workers", type=int, default=compare.WORKERS, help="cores for each signoff sim run")
    spots = commands.add_parser("points", help="the TIA's benches at points of our own")
    spots.add_argument("--points", default=str(points.POINTS))
    spots.add_argument("--build", default="build", help="folder holding each chip's tia.spice")
    spots.add_argument("--out", default="build/points", help="folder for the runs")
    vertices = commands.add_parser("crossings", help="every TIA bench at every vertex of the operating range")
    vertices.add_argument("--chip", default="rf100k")
    vertices.add_argument("--out", help="folder for the runs and the CSV (default build/crossings/CHIP)")
    vertices.add_argument("--doc", default="doc/crossings.md")
    vertices.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="vertices at once")
    mismatch = commands.add_parser("offset", help="the TIA's offset over mismatch samples at tt, held to its rows")
    mismatch.add_argument("--chip", default="rf100k")
    mismatch.add_argument("--out", help="folder for the runs (default build/mc400/CHIP)")
    mismatch.add_argument("--doc", default="doc/offset.md", help="document; its histogram goes beside it as PNG")
    mismatch.add_argument("--workers", type=int, default=offset.WORKERS, help="samples at once")
    mismatch.add_argument("--samples", type=int, default=offset.SAMPLES)
    mismatch.add_argument("--seed", type=int, default=offset.SEED, help="signoff's draw of samples")
    variants = commands.add_parser("draws", help="variants with one sized quantity scaled, run on every bench")
    variants.add_argument("sizes", help="sizing output, such as build/rf100k/tia.json")
    variants.add_argument("--out", help="folder for the variants and their runs (default build/draws/CHIP)")
    variants.add_argument("--config", default=draws.CONFIG)
    variants.add_argument("--cores", type=int, default=4, help="cores for signoff sim")
    moves = commands.add_parser("steps", help="the start-up bench on every one-step move of the sizing")
    moves.add_argument("--chip", default="rf100k")
    moves.add_argument("--sizes", help="sizing output (default build/CHIP/tia.json)")
    moves.add_argument("--out", help="folder for the variants and their runs (default build/steps/CHIP)")
    moves.add_argument("--doc", default="doc/steps.md")
    moves.add_argument("--config", default=steps.CONFIG)
    moves.add_argument("--workers", type=int, default=steps.WORKERS, help="designs at once, one core each")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            out = arguments.out or f"build/{record.load(arguments.spec)['chip']}"
            for path in netlist.render(arguments.spec, out):
                print(f"wrote {path}")
        elif arguments.command == "size":
            out = arguments.out or f"build/{record.load(arguments.spec)['chip']}/tia.json"
            found = sizes.read_optimum(arguments.optimum) if arguments.optimum else None
            result = sizes.write(arguments.spec, out, arguments.tables, found)
            print(sizes.summary(result))
            print(f"wrote {out}")
            for line in sizes.out_of_reach_lines(result):
                print(f"mictra size: {result['chip']}: {line}", file=sys.stderr)
        elif arguments.command == "optimise":
            out = Path(arguments.out or f"build/{record.load(arguments.spec)['chip']}/optimum.json")
            found, _ = tia.optimum(arguments.spec, arguments.tables)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
            print(f"{found['chip']}: {found['optimiser']['method']}, {found['optimiser']['evaluations']} evaluations")
            print(f"wrote {out}")
        elif arguments.command == "gmid":
            for corner in arguments.corner or gmid.CORNERS:
                print(f"wrote {gmid.build(corner, arguments.out, arguments.temp)}")
        elif arguments.command == "gmid-check":
            rows = opcheck.run(arguments.table, arguments.cases, arguments.runs)
            print(f"gm/ID table {arguments.table}")
            print(opcheck.report(rows))
            worst = opcheck.worst(rows)
            print(f"worst: {worst.point.device} {worst.point.region} {worst.quantity} "
                  f"{worst.error_pct:+.3f} % against {worst.limit_pct:g} %")
            return verdict(rows, "gm/ID table check", "passed")
        elif arguments.command == "compare":
            rows = compare.compare(arguments.sizes, arguments.config, arguments.out, arguments.pending,
                                   arguments.workers)
            line, status = compare.summary(rows)
            print(compare.report(rows))
            print(line)
            return status
        elif arguments.command == "points":
            print(points.report(points.run_all(points.load(arguments.points), arguments.build, arguments.out)))
        elif arguments.command == "crossings":
            out = arguments.out or f"build/crossings/{arguments.chip}"
            command = (f"mictra crossings --chip {arguments.chip} --out {out} --doc {arguments.doc} "
                       f"--workers {arguments.workers}")
            # Exit with 2 where a run can't be read, since 1 is kept for a miss.
            try:
                missed = crossings.check(arguments.chip, out, arguments.doc, arguments.workers, command)
            except crossings.CrossingsError as error:
                print(f"mictra: {error}", file=sys.stderr)
                return 2
            print(crossings.summary(missed))
            print(f"wrote {arguments.doc} and {out}/crossings.csv")
            return 1 if missed else 0
        elif arguments.command == "offset":
            out = arguments.out or f"build/mc400/{arguments.chip}"
            command = (f"mictra offset --chip {arguments.chip} --out {out} --doc {arguments.doc} "
                       f"--workers {arguments.workers}"
                       + (f" --samples {arguments.samples}" if arguments.samples != offset.SAMPLES else "")
                       + (f" --seed {arguments.seed}" if arguments.seed != offset.SEED else ""))
            missed, found, limits = offset.bench(arguments.chip, out, arguments.doc, arguments.workers, command,
                                                 arguments.samples, arguments.seed)
            print(offset.summary(missed, found, limits))
            print(f"wrote {arguments.doc}, {os.path.splitext(arguments.doc)[0]}.png and {out}/offset.csv")
            return 1 if any(missed.values()) else 0
        elif arguments.command == "draws":
            out = arguments.out or f"build/draws/{record.load(arguments.sizes)['chip']}"
            held_rows, results, failed = draws.run(arguments.sizes, out, arguments.config, arguments.cores)
            print(draws.report(held_rows, results, failed))
            if failed:
                raise draws.DrawsError(f"the runs of {', '.join(failed)} failed")
        elif arguments.command == "steps":
            sizing_output = arguments.sizes or f"build/{arguments.chip}/tia.json"
            out = arguments.out or f"build/steps/{arguments.chip}"
            command = (f"mictra steps --chip {arguments.chip} --out {out} --doc {arguments.doc} "
                       f"--workers {arguments.workers}" + (f" --sizes {arguments.sizes}" if arguments.sizes else "")
                       + (f" --config {arguments.config}" if arguments.config != steps.CONFIG else ""))
            # Exit with 2 where the runs can't be made or read, since 1 is kept for a run without a value or a miss.
            start = time.monotonic()
            try:
                empty, missed, unreachable = steps.check(sizing_output, out, arguments.doc, arguments.workers,
                                                         command, arguments.config,
                                                         progress=lambda line: print(line, flush=True))
            except (steps.StepsError, draws.DrawsError) as error:
                print(f"mictra: {error}", file=sys.stderr)
                return 2
            print(steps.summary(empty, missed, unreachable))
            print(f"wrote {arguments.doc} and {out}/steps.csv in {(time.monotonic() - start) / 60:.1f} minutes")
            return 1 if empty or any(missed.values()) else 0
        elif arguments.command == "charts":
            for path in charts.write(arguments.table, arguments.out):
                print(f"wrote {path}")
        elif arguments.command == "electrode":
            pt_black, gold, written = electrode.write(arguments.constants, arguments.loads, arguments.doc,
                                                      arguments.figure)
            print(electrode.report(pt_black, gold))
            for path in written:
                print(f"wrote {path}")
        elif arguments.command == "electrode-check":
            rows = loadcheck.run(arguments.loads, arguments.runs, arguments.constants)
            print(loadcheck.report(rows))
            return verdict(rows, "electrode load check", "passed")
    except (record.RecordError, gmid.GmidError, lookup.TableError, opcheck.CheckError, electrode.ElectrodeError,
            loadcheck.LoadCheckError, compare.CompareError, tia.SizingError, sizing_kit.KitError,
            tia.model.ModelError, points.PointsError, offset.OffsetError, draws.DrawsError) as error:
        print(f"mictra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

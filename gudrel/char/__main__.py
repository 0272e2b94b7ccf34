import argparse
import sys
from pathlib import Path

from gudrel.char import runner, spec, writer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gudrel.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", choices=sorted(spec.CORNERS), required=True)
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--inverter", default="build/extracted/sg13g2_inv_1.spice")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF, for their areas")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--settle-scale", type=float, default=1.0,
                        help="scales the time each step of a delay vector is given to settle")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--memory-limit-mb", type=float, default=spec.MEMORY_LIMIT_MB)
    arguments = parser.parse_args(argv)

    for name in arguments.cells:
        spec.cell(name)
        for path in (Path(arguments.extracted) / f"{name}.spice", Path(arguments.lef) / f"{name}.lef"):
            if not path.is_file():
                parser.error(f"{path} is missing")
    if not Path(arguments.inverter).is_file():
        parser.error(f"{arguments.inverter} is missing")

    jobs = runner.jobs_for(arguments.cells, arguments.corner, arguments.extracted, arguments.inverter,
                           arguments.work, arguments.settle_scale, arguments.ngspice)
    try:
        records, memory, seconds = runner.run(jobs, arguments.jobs)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner_name in arguments.corner:
            corner = spec.CORNERS[corner_name]
            cells = []
            for name in arguments.cells:
                cell = spec.cell(name)
                figures = runner.assemble(cell, corner_name, records)
                cells.append((cell, figures, writer.area(Path(arguments.lef) / f"{name}.lef")))
            path = out / f"{corner.library}.lib"
            path.write_text(writer.library(corner, cells))
            print(f"wrote {path}")
    except runner.CharacterisationError as error:
        print(f"characterisation failed:\n{error}", file=sys.stderr)
        return 1
    print(f"runs: {runner.run_count(records)} in {len(jobs)} groups on {arguments.jobs} workers, "
          f"{seconds:.0f} s, largest worker {memory:.0f} MB resident")
    if memory > arguments.memory_limit_mb:
        print(f"characterisation failed: a worker reached {memory:.0f} MB, over the limit of "
              f"{arguments.memory_limit_mb:g} MB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

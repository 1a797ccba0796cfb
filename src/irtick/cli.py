"""The irtick command: build, char, dctest, maxclock, block."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import cells, corners, paths

EXIT_USAGE = 2


class UsageError(ValueError):
    """Input the command refuses before it runs or writes anything."""


def _names(given: list[str]) -> list[str]:
    """The cells named (all when none), each once, in the order first given."""
    names = list(dict.fromkeys(given)) or sorted(cells.CELLS)
    for n in names:
        cells.get(n)          # raises UnknownCell before anything is written
    return names


def _joined_bias(argv: list[str]) -> list[str]:
    """`--bias V` as `--bias=V`: the word after --bias is its value even where it
    starts with '-' (argparse would take `-inf` for an option)."""
    out, it = [], iter(argv)
    for word in it:
        if word == "--bias":
            value = next(it, None)
            out.append(word if value is None else f"--bias={value}")
        else:
            out.append(word)
    return out


def _folder(path: Path) -> Path:
    """An --out folder: refused when a file (not a folder) is there already."""
    if path.exists() and not path.is_dir():
        raise UsageError(f"--out {path} is a file, not a folder")
    return path


def build(names: list[str], out: Path) -> list[Path]:
    """GDS, CDL, LEF and Verilog of each cell into `out`."""
    from .views import cdl, lef, verilog
    from .views.liberty import capture_window, reference_delays

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for n in names:
        gds = out / f"{n}.gds"
        cells.component(n).write_gds(str(gds))
        written += [gds, cdl.write(n, out / f"{n}.cdl"), lef.write(gds, n, out / f"{n}.lef")]
        lib = paths.committed_liberty(n, corners.CORNERS["tt"].lib_suffix)
        clocked = verilog.CLOCKED.get(cells.get(n).family)     # (clock, data, output) or None
        has_lib = lib.exists()
        delays = reference_delays(lib, n) if has_lib and (n in cells.LOGIC_CELLS or clocked) else None
        window = capture_window(lib, n, clocked[1], clocked[0]) if has_lib and clocked else None
        written.append(verilog.write(n, out / f"{n}.v", delays, window))
    return written


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="irtick", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write GDS, CDL, LEF and Verilog into build/")
    b.add_argument("cells", nargs="*")
    b.add_argument("--out", type=Path, default=paths.BUILD)
    c = sub.add_parser("char", help="characterise cells into Liberty, one file per corner")
    c.add_argument("cells", nargs="+")
    c.add_argument("--corner", default="tt,ss")
    c.add_argument("--out", type=Path, default=paths.BUILD / "char")
    c.add_argument("--bias", default=str(corners.NOMINAL_BIAS),
                   help=f"voltage on BIAS, {corners.accepted_bias_text()}; at a bias "
                        "other than the nominal one the files are named "
                        "<cell>_<corner>_bias<V>.lib")
    t = sub.add_parser("dctest", help="the DC test, mismatch and start-up of irt_rbias; "
                                      "writes its report into docs/irt_rbias.md and every "
                                      "mismatch run into docs/irt_rbias_mismatch.tsv")
    t.add_argument("--out", type=Path, default=paths.BUILD / "dctest")
    t.add_argument("--no-doc", action="store_true",
                   help="print the report instead of writing the doc and the mismatch runs")
    m = sub.add_parser("maxclock", help="the highest clock of irt_tdctap_1 and of the kit's tap "
                                         "after extraction; writes its section of docs/irt_tdctap_1.md")
    m.add_argument("--out", type=Path, default=paths.BUILD / "maxclock")
    m.add_argument("--corner", default="tt,ss")
    m.add_argument("--no-doc", action="store_true", help="print the section instead of writing the doc")
    m.add_argument("--tap-netlist", type=Path, default=None,
                   help="use this netlist of irt_tdctap_1 instead of extracting it (never "
                        "written into the doc)")
    m.add_argument("--check", action="store_true",
                   help="only the boundary check of the page's figures (no search; the doc "
                        "is not written): exit 1 when a row does not hold")
    k = sub.add_parser("block", help="place and route the test block with OpenROAD")
    k.add_argument("--out", type=Path, default=paths.BUILD / "block")
    args = ap.parse_args(_joined_bias(sys.argv[1:] if argv is None else argv))
    try:
        _folder(args.out)
        if args.cmd == "build":
            for p in build(_names(args.cells), args.out):
                print(p)
        elif args.cmd == "char":
            names = _names(args.cells)
            corner_list = corners.parse(args.corner)
            bias = corners.parse_bias(args.bias)
            from .char import liberty_run
            try:
                for p in liberty_run.characterise(names, corner_list, args.out, bias=bias):
                    print(p)
            except liberty_run.BiasNotApplied as e:
                print(f"irtick: {e}", file=sys.stderr)
                return EXIT_USAGE
        elif args.cmd == "dctest":
            from .proofs import dcreport, dctest, loopstab
            rep = dcreport.collect(args.out)
            text = dcreport.markdown(rep)
            if args.no_doc:
                print(text)
            else:
                dcreport.write_runs(rep.mismatch)
                dcreport.write_doc(text)
                print(dcreport.RUNS)
                print(dcreport.DOC)
            bad = (dctest.problems(rep.rows) + dctest.mismatch_problems(rep.mismatch)
                   + loopstab.problems(rep.stability))
            if bad:
                print("irtick dctest: " + "; ".join(bad), file=sys.stderr)
                return 1
        elif args.cmd == "maxclock":
            from .proofs import maxreport
            from .kit import MissingInput
            names = [c.name for c in corners.parse(args.corner)]
            if args.tap_netlist is not None and not args.tap_netlist.is_file():
                raise UsageError(f"--tap-netlist {args.tap_netlist} is not a file")
            if args.check:
                try:
                    found = maxreport.check(args.out, names, args.tap_netlist)
                except MissingInput as e:
                    print(f"irtick maxclock: {e}", file=sys.stderr)
                    return 1
                bad = [p for b in found for p in b.problems()]
                for b in found:
                    r = b.row
                    print(f"{r.corner} {maxreport.label(r.tap, r.bias_point)}: "
                          f"{r.shortest_ps:g} ps {'passes' if b.at_pass.passed else 'FAILS'}, "
                          f"{r.first_fail_ps:g} ps {'passes' if b.at_fail.passed else 'fails'}")
                for p in bad:
                    print(f"irtick maxclock: {p}", file=sys.stderr)
                return 1 if bad else 0
            try:
                rep = maxreport.collect(args.out, args.tap_netlist, names)
            except MissingInput as e:
                print(f"irtick maxclock: {e}", file=sys.stderr)
                return 1
            text = maxreport.markdown(rep)
            if args.no_doc or args.tap_netlist is not None:
                print(text)
            else:
                maxreport.write_doc(text)
                print(maxreport.DOC)
            for line in maxreport.short_of_aim(rep):
                print(f"irtick maxclock: aim not met: {line}", file=sys.stderr)
        elif args.cmd == "block":
            from .block import flow
            from .kit import MissingInput
            try:
                print(flow.run(args.out))
            except (flow.GateFailed, flow.FlowFailed, MissingInput) as e:
                print(f"irtick block: {e}", file=sys.stderr)
                return 1
    except (cells.UnknownCell, corners.UnknownCorner, corners.BiasOutOfRange, UsageError) as e:
        print(f"irtick: {e.args[0]}", file=sys.stderr)
        return EXIT_USAGE
    return 0


if __name__ == "__main__":
    sys.exit(main())

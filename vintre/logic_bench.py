"""The logic command bench: the RTL in Icarus under the RTL cases and the cases around the lane model."""

import argparse
import ast
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import lane_driver, spice, training

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
# each module with the top it runs on
MODULES = {"test_rtl": "vintre_logic", "test_lane": "lane_harness"}


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran."""


def results(path, module):
    """(case, passed, message) for each case of a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"the results of {module} can't be read: {error}") from None
    found = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a case of {module} has no name in {path}")
        failed = [child for child in case if child.tag in ("failure", "error")]
        skipped = [child for child in case if child.tag == "skipped"]
        message = "; ".join(" ".join((child.get("message") or child.text or child.tag).split())
                            for child in failed + skipped)
        found.append((f"{module}.{name}", not failed and not skipped, message))
    if not found:
        raise BenchError(f"{path} lists no case of {module}")
    return found


def declared(source):
    """The names of a module's functions decorated as cocotb tests."""
    found = []
    for node in ast.parse(source.read_text()).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    found.append(node.name)
    return found


def run_module(module, top, folder):
    from cocotb_tools.runner import get_runner

    source = BENCHES / f"{module}.py"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    sources = lane_driver.sources() if top == "lane_harness" else lane_driver.sources()[:-1]
    build = folder / f"sim_{top}"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build, build_args=["-g2012"],
                     timescale=("1ps", "1ps"), log_file=build / "build.log")
    except Exception as error:  # the runner raises its own kinds for a failed compile
        raise BenchError(f"the RTL did not build for {top}: {error}; see {build / 'build.log'}") from None
    output = folder / f"{module}.xml"
    output.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=BENCHES,
                    results_xml=str(output), timescale=("1ps", "1ps"), log_file=folder / f"{module}.log",
                    extra_env=training.SINGLE_THREAD)
    except Exception as error:
        if not output.is_file():
            raise BenchError(f"{module} did not run: {error}; see {folder / (module + '.log')}") from None
    found = results(output, module)
    missing = sorted(set(f"{module}.{name}" for name in declared(source)) - {name for name, _, _ in found})
    if missing:
        raise BenchError(f"the results of {module} lack {', '.join(missing)}; see {folder / (module + '.log')}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--module", action="append", choices=sorted(MODULES),
                        help="run only this module (repeatable); the bench runs both")
    args = parser.parse_args(argv)
    folder = Path(args.out or spice.setting("DIR", ROOT / "build" / "runs" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cases = []
    try:
        for module in args.module or MODULES:
            cases += run_module(module, MODULES[module], folder)
    except BenchError as error:
        print(f"logic bench failed: {error}")
        return 1

    for name, passed, message in cases:
        print(f"{'pass' if passed else 'FAIL'}  {name}" + (f": {message}" if message else ""))
    misses = [name for name, passed, _ in cases if not passed]
    if misses:
        print("missed: " + ", ".join(misses))
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

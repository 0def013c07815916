import sys
import xml.etree.ElementTree as tree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"


def main():
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "tm_ctrl.sv"],
        hdl_toplevel="tm_ctrl",
        build_dir=BUILD,
        build_args=["-g2012"],
        always=True,
    )
    results = runner.test(
        hdl_toplevel="tm_ctrl",
        test_module="test_tm_ctrl",
        test_dir=Path(__file__).parent,
        build_dir=BUILD,
        results_xml=BUILD / "results.xml",
    )
    cases = tree.parse(results).getroot().iter("testcase")
    total = 0
    failures = 0
    for case in cases:
        total += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failures += 1
            print(f"failed: {case.get('name')}")
    if total == 0:
        print("error: no test ran", file=sys.stderr)
        return 1
    print(f"tests = {total}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

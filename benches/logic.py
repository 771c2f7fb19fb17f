import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import modelrun  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


def main(argv=None):
    parser = argparse.ArgumentParser(description="control logic closed around the real-number model")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    figures = modelrun.run_cases(args.params, folder, args.case)
    for name, result in figures["results"].items():
        for check in result["checks"]:
            if not check["pass"]:
                print(f"failed: {name} {check['name']}: {check['detail']}")
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")


if __name__ == "__main__":
    try:
        main()
    except (modelrun.ModelError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import sta  # noqa: E402

CODE_PORTS = ("p[0]", "p[1]", "p[2]", "p[3]", "pext")


class BenchError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise BenchError(f"the flow wrote no {path.name}")
    return path.read_text()


def figures(work):
    """Every figure of the bench from the reports that flow/run.sh leaves in its work folder."""
    slow = sta.corner_report(read(work / "sta_slow.rpt"), "slow")
    fast = sta.corner_report(read(work / "sta_fast.rpt"), "fast")
    typical_corner, typical = sta.sections(read(work / "sta_typical.rpt"))
    if typical_corner != "typical":
        raise BenchError(f"sta_typical.rpt is of corner {typical_corner}")
    for name in ("divider_code", "half_cycle_setup", "half_cycle_hold", "checks"):
        if name not in slow["sections"] or name not in fast["sections"]:
            raise BenchError(f"a corner report has no {name} section")

    # An unconstrained endpoint or a port without a budget would drop paths from the slacks.
    for corner, report in (("slow", slow), ("fast", fast)):
        if report["sections"]["checks"].strip():
            raise BenchError(f"check_setup at {corner} reports "
                             f"{report['sections']['checks'].strip().splitlines()[0]}")
    for name in ("power", "area"):
        if name not in typical:
            raise BenchError(f"sta_typical.rpt has no {name} section")

    area, utilisation = sta.design_area(typical["area"])
    return {
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
        "derate_pct": sta.derate_pct(read(work / "final.sdc")),
        "route_violations": sta.route_violations(read(work / "detailed_route.log")),
        "p_settle_ns": sta.latest_arrival(slow["sections"]["divider_code"], CODE_PORTS),
        "half_cycle_setup_slack_slow_ns": sta.worst_slack(slow["sections"]["half_cycle_setup"]),
        "half_cycle_hold_slack_fast_ns": sta.worst_slack(fast["sections"]["half_cycle_hold"]),
        "power_mw": sta.total_power_mw(typical["power"]),
        "area_um2": area,
        "utilisation_pct": utilisation,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work = folder / "flow"
    done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh failed with exit code {done.returncode}: "
                         f"{done.stdout.strip().splitlines()[-1:]}")
    for name, value in figures(work).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sta.ReportError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tarcab.flow import FlowError, derate_pct, read_timing, route_violations, worst  # noqa: E402

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DESIGN = "ihp-sg13g2/tarcab_cal/base"


def run(command, log, **settings):
    result = subprocess.run(command, capture_output=True, text=True, **settings)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        flow_home = Path(os.environ["FLOW_HOME"])
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    except KeyError as error:
        print(f"flow: {error} is not set", file=sys.stderr)
        return 2
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))

    try:
        # STOCK FLOW
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
             f"WORK_HOME={folder}", f"TARCAB_ROOT={ROOT}", "NUM_CORES=1"],
            folder / "make.log", cwd=ROOT, env=environment)
        results = folder / "results" / DESIGN
        logs = folder / "logs" / DESIGN
        violations = route_violations((logs / "5_2_route.log").read_text(), (logs / "5_2_route.json").read_text())

        # TIMING
        by_corner = {}
        for corner, liberty in LIBERTY.items():
            settings = dict(environment, TIMING_LIBERTY=str(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / liberty),
                            TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                            TIMING_SDC=str(ROOT / "flow/tarcab_cal.sdc"))
            output = run(["openroad", "-exit", "-no_init", str(ROOT / "flow/timing.tcl")],
                         folder / f"timing_{corner}.log", cwd=folder, env=settings)
            by_corner[corner] = read_timing(output)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = worst(by_corner, "setup_slack_ns")
    hold, hold_corner = worst(by_corner, "hold_slack_ns")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate_pct(by_corner):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

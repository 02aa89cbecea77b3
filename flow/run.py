import os
import shutil
import subprocess
import sys
import time

import reports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
THREADS = 3


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW}/config.mk",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log = os.path.join(work, "make.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-40:]))
        fail(f"the flow stopped with status {result.returncode}, see {log}")


def run_report(name, liberty, results, work):
    environment = dict(os.environ)
    environment.update(
        REPORT_LIBERTY=os.path.join(LIBERTY, liberty),
        REPORT_ODB=os.path.join(results, "6_final.odb"),
        REPORT_SPEF=os.path.join(results, "6_final.spef"),
        REPORT_SDC=os.path.join(FLOW, "constraint.sdc"),
    )
    for key in ("REPORT_LIBERTY", "REPORT_ODB", "REPORT_SPEF"):
        if not os.path.isfile(environment[key]):
            fail(f"missing {environment[key]}")
    output = os.path.join(work, f"sta_{name}.rpt")
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), os.path.join(FLOW, "report.tcl")]
    with open(output, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    if result.returncode != 0:
        fail(f"openroad stopped with status {result.returncode}, see {output}")
    return reports.read(output)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)

    start = time.monotonic()
    run_flow(orfs)
    print(f"flow: finished in {time.monotonic() - start:.0f} s")

    results = os.path.join(orfs, "results/sky130hd/control/base")
    logs = os.path.join(orfs, "logs/sky130hd/control/base")
    flow_reports = os.path.join(orfs, "reports/sky130hd/control/base")
    for name in ("6_final.odb", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, name)):
            fail(f"the flow wrote no {name}")

    try:
        # violations left after routing and after the final antenna check
        route_log = reports.read(os.path.join(logs, "5_2_route.log"))
        reports.read(os.path.join(flow_reports, "drt_antennas.log"))
        route = reports.route_violations(reports.read(os.path.join(flow_reports, "5_route_drc.rpt")), route_log)
        antenna = reports.antenna_violations(route_log)

        setup, hold = {}, {}
        for corner, liberty in CORNERS.items():
            text = run_report(corner, liberty, results, work)
            setup[corner] = reports.worst_slack(text, "max")
            hold[corner] = reports.worst_slack(text, "min")
        power = reports.total_power(run_report("typical", TYPICAL, results, work))
    except reports.ReportError as error:
        fail(str(error))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {reports.worst(setup):.4f}")
    print(f"hold_slack_ns = {reports.worst(hold):.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + antenna}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()

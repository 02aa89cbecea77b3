import os
import shutil
import subprocess
import sys
import time

import reports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
THREADS = 3
BENCH = "activity_bench"
BENCH_SCOPE = "activity_bench/dut"
REGISTER_ANNOTATION = 0.9


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def liberty(name):
    return os.path.join(environment("PDK_ROOT"), CELL_LIBRARY, "lib", name)


def cell_models():
    return [os.path.join(environment("PDK_ROOT"), CELL_LIBRARY, "verilog", name)
            for name in ("primitives.v", "sky130_fd_sc_hd.v")]


def run_flow(work, target="finish"):
    flow_home = environment("FLOW_HOME")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW}/config.mk",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        target,
    ]
    log = os.path.join(work, f"make_{target}.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-40:]))
        fail(f"the flow stopped with status {result.returncode}, see {log}")


def run_logged(command, folder, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        fail(f"{os.path.basename(command[0])} stopped with status {result.returncode}, see {log}")
    return reports.read(log)


def run_activity(results, work):
    """Simulate the routed netlist with the kit's cell models and return its dump."""
    folder = os.path.join(work, "activity")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    netlist = os.path.join(results, "6_final.v")
    for path in [netlist] + cell_models():
        if not os.path.isfile(path):
            fail(f"missing {path}")
    for name in ("iverilog", "vvp"):
        if not shutil.which(name):
            fail(f"{name} is not on PATH")

    # the cell models need FUNCTIONAL, and UNIT_DELAY for their flip-flops
    run_logged(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", f"{BENCH}.vvp", "-s", BENCH,
                os.path.join(FLOW, f"{BENCH}.sv"), netlist] + cell_models(), folder, "build.log")
    dump = os.path.join(folder, "activity.vcd")
    text = run_logged(["vvp", "-n", f"{BENCH}.vvp", f"+vcd={dump}"], folder, "bench.log")
    failures = reports.activity_failures(text)
    if failures:
        fail(f"the activity bench found {failures} failures, see {os.path.join(folder, 'bench.log')}")

    if not os.path.isfile(dump) or os.path.getsize(dump) == 0:
        fail(f"the activity bench wrote no dump at {dump}")
    with open(dump) as handle:
        _, _, body = handle.read().partition("$enddefinitions")
    if not body or "\n#" not in body:
        fail(f"{dump} holds no value changes")
    return dump


def run_report(name, library, results, work, script="report.tcl", **extra):
    environment = dict(os.environ)
    environment.update(
        REPORT_LIBERTY=liberty(library),
        REPORT_ODB=os.path.join(results, "6_final.odb"),
        REPORT_SPEF=os.path.join(results, "6_final.spef"),
        REPORT_SDC=os.path.join(FLOW, "constraint.sdc"),
        **extra,
    )
    for key in ("REPORT_LIBERTY", "REPORT_ODB", "REPORT_SPEF"):
        if not os.path.isfile(environment[key]):
            fail(f"missing {environment[key]}")
    output = os.path.join(work, f"sta_{name}.rpt")
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), os.path.join(FLOW, script)]
    with open(output, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    if result.returncode != 0:
        fail(f"openroad stopped with status {result.returncode}, see {output}")
    return reports.read(output)


def main():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        environment(name)
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)

    start = time.monotonic()
    run_flow(orfs)
    print(f"flow: finished in {time.monotonic() - start:.0f} s")

    # the platform's KLayout deck on the final GDS
    run_flow(orfs, "drc")

    results = os.path.join(orfs, "results/sky130hd/control/base")
    logs = os.path.join(orfs, "logs/sky130hd/control/base")
    flow_reports = os.path.join(orfs, "reports/sky130hd/control/base")
    for name in ("6_final.odb", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, name)):
            fail(f"the flow wrote no {name}")

    try:
        # violations left after routing, at the final antenna check and in the final GDS
        route_log = reports.read(os.path.join(logs, "5_2_route.log"))
        reports.read(os.path.join(flow_reports, "drt_antennas.log"))
        route = reports.route_violations(reports.read(os.path.join(flow_reports, "5_route_drc.rpt")), route_log)
        antenna = reports.antenna_violations(route_log)
        drc = reports.drc_violations(reports.read(os.path.join(flow_reports, "6_drc.lyrdb")))

        setup, hold = {}, {}
        for corner, library in CORNERS.items():
            text = run_report(corner, library, results, work)
            setup[corner] = reports.worst_slack(text, "max")
            hold[corner] = reports.worst_slack(text, "min")

        dump = run_activity(results, work)
        text = run_report("power", TYPICAL, results, work, "power.tcl", REPORT_VCD=dump, REPORT_SCOPE=BENCH_SCOPE)
        pins, unannotated = reports.pin_annotation(text)
        annotated, registers = reports.register_annotation(text, REGISTER_ANNOTATION)
        power = reports.total_power(text)
        groups = reports.power_groups(text)
    except reports.ReportError as error:
        fail(str(error))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {reports.worst(setup):.4f}")
    print(f"hold_slack_ns = {reports.worst(hold):.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"violations = {route + antenna + drc}")
    print(f"annotated_pins = {pins}")
    print(f"unannotated_pins = {unannotated}")
    print(f"annotated_register_outputs = {annotated}")
    print(f"register_outputs = {registers}")
    print(f"power_uw = {power * 1e6:.3f}")
    for group, value in groups.items():
        print(f"power_{group}_uw = {value * 1e6:.3f}")
    print(f"flow: finished with reports in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
